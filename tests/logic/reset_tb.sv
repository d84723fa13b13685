// ==============================================================================
// reset_tb.sv  Unknown outputs of the balance logic after reset
// ==============================================================================

`timescale 1ns / 1ps

module reset_tb;

  // ----------------------------------------------------------------------------
  // Timing and counts
  // ----------------------------------------------------------------------------

  localparam realtime HALF_PERIOD  = 2500.0;
  localparam realtime INPUT_DELAY  = 1000.0;
  localparam int      CYCLE        = 40;
  localparam int      UNKNOWN_CLKS = 3;
  localparam int      RANDOM_CLKS  = 3;
  localparam int      CYCLES       = 8;
  localparam int      ROUNDS       = 6;
  localparam int      OUTPUT_BITS  = 24;

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------

  logic       clk        = 1'bx;
  logic       rst_n      = 1'bx;
  logic       stim_en    = 1'bx;
  logic [5:0] cath_code  = 6'bx;
  logic [2:0] trim_start = 3'bx;
  logic       hi         = 1'bx;
  logic       lo         = 1'bx;
  logic [5:0] sink_bits;
  logic       sink_on;
  logic [5:0] source_bits;
  logic [2:0] source_extra;
  logic       source_on;
  logic [6:0] anod_code;

  balance_ctrl dut (.*);

  // ----------------------------------------------------------------------------
  // Unknown output bits
  // ----------------------------------------------------------------------------

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  int                     samples      = 0;
  int                     seed         = 4099;

  assign outputs = {sink_bits, sink_on, source_bits, source_extra, source_on, anod_code};

  task automatic sample();
    samples++;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        unknown_seen[bit_index] = 1'b1;
  endtask

  function automatic int draw(input int range);
    return int'($unsigned($random(seed)) % range);
  endfunction

  // ----------------------------------------------------------------------------
  // Legal random inputs
  // ----------------------------------------------------------------------------

  // The window comparator never asserts hi and lo together.
  task automatic random_comparator();
    case (draw(3))
      0:       begin hi = 1'b0; lo = 1'b0; end
      1:       begin hi = 1'b1; lo = 1'b0; end
      default: begin hi = 1'b0; lo = 1'b1; end
    endcase
  endtask

  task automatic random_inputs();
    stim_en    = 1'(draw(2));
    cath_code  = 6'(draw(64));
    trim_start = 3'(draw(8));
    random_comparator();
  endtask

  // ----------------------------------------------------------------------------
  // One reset round
  // ----------------------------------------------------------------------------

  // Every input except the clock and rst_n goes unknown inside the reset, then
  // random. The outputs are sampled from the first clock after rst_n is
  // asserted onwards.
  task automatic round();
    @(negedge clk);
    #700;
    rst_n      = 1'b0;
    stim_en    = 1'bx;
    cath_code  = 6'bx;
    trim_start = 3'bx;
    hi         = 1'bx;
    lo         = 1'bx;
    repeat (UNKNOWN_CLKS) @(posedge clk);

    #(INPUT_DELAY);
    random_inputs();
    repeat (RANDOM_CLKS) begin
      @(negedge clk);
      sample();
    end

    // release
    #700;
    rst_n = 1'b1;
    @(posedge clk);
    #(INPUT_DELAY);
    stim_en = 1'b1;

    repeat (CYCLES * CYCLE) begin
      @(posedge clk);
      #(INPUT_DELAY);
      if (draw(CYCLE) == 0) cath_code = 6'(draw(64));
      random_comparator();
      @(negedge clk);
      sample();
    end
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  // The clock and rst_n start unknown too, so the first round begins from a
  // state that no reset has touched.
  initial begin
    #(3.0 * HALF_PERIOD);
    clk = 1'b0;
    forever #(HALF_PERIOD) clk = ~clk;
  end

  initial begin
    repeat (ROUNDS) round();
    $display("samples %0d, unknown output bits %b", samples, unknown_seen);
    $display("VERDICT unknown %0d samples %0d", $countones(unknown_seen), samples);
    $finish;
  end

endmodule
