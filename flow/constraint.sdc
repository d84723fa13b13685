# ==============================================================================
# constraint.sdc  Timing constraints of the balance logic
# ==============================================================================

current_design balance_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 5000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

# A tenth of a percent above the 5 % asked for, because the arrivals that show
# the derate carry single-precision rounding of about 1e-6.
set_timing_derate -early 0.949
set_timing_derate -late  1.051

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set quasi_static [get_ports {rst_n stim_en cath_code[*] trim_start[*]}]
set comparator   [get_ports {hi lo}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each output drives 100 fF of wire to the channel, as in the co-simulation
# benches. The Liberty unit is pF.
set_load 0.100 [all_outputs]

# The codes, the enable and the reset release change between edges and hold for
# many clocks. A fifth of a period is allowed late, and no credit is taken at
# hold.
set_input_delay -clock clk -max [expr {$period / 5}] $quasi_static
set_input_delay -clock clk -min 0.0                  $quasi_static

# hi and lo are asynchronous and enter only the first synchroniser stage, so
# their wire is bounded and never checked for hold.
set_input_delay -clock clk 0.0 $comparator
set_max_delay 10.0 -ignore_clock_latency -from $comparator
set_false_path -hold -from $comparator

# The level shifters and DAC switches must see settled bits well inside the
# pre-phase clock.
set_output_delay -clock clk -max [expr {$period / 5}] [all_outputs]
set_output_delay -clock clk -min 0.0                  [all_outputs]
