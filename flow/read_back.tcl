# ==============================================================================
# read_back.tcl  Slacks and derate of the finished layout
# ==============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set out [open $::env(REPORTS_DIR)/read_back.txt w]

# ------------------------------------------------------------------------------
# Worst slack of each corner
# ------------------------------------------------------------------------------

foreach scene $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    foreach end [find_timing_paths -path_delay $delay -scenes $scene -group_path_count 1] {
      set slack [get_property $end slack]
      if { $worst eq "" || $slack < $worst } {
        set worst $slack
      }
    }
    if { $worst eq "" } {
      error "no $check path at corner $scene"
    }
    puts $out "slack $check $scene $worst"
  }
}

# ------------------------------------------------------------------------------
# Derate as applied
# ------------------------------------------------------------------------------

# A register-to-register arrival is derated over its whole length, clock
# included, so its ratio with and without the derate is the factor itself.
proc arrival { delay from to } {
  set ends [find_timing_paths -path_delay $delay -scenes slow -from $from -to $to]
  if { [llength $ends] != 1 } {
    error "no single $delay path from $from to $to"
  }
  set points [get_property [lindex $ends 0] points]
  return [get_property [lindex $points end] arrival]
}

set paths {}
foreach delay {max min} {
  set ends [find_timing_paths -path_delay $delay -scenes slow \
              -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  if { [llength $ends] == 0 } {
    error "no register-to-register $delay path"
  }
  set end [lindex $ends 0]
  lappend paths $delay [get_property [get_property $end startpoint] full_name] \
    [get_property [get_property $end endpoint] full_name]
}

set derated {}
foreach {delay from to} $paths {
  dict set derated $delay [arrival $delay [get_pins $from] [get_pins $to]]
}
unset_timing_derate
foreach {delay from to} $paths {
  set plain [arrival $delay [get_pins $from] [get_pins $to]]
  puts $out "derate $delay [expr {[dict get $derated $delay] / $plain}] $from $to"
}

close $out
