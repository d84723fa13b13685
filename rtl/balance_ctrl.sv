// ==============================================================================
// balance_ctrl.sv  Biphasic sequencer and anodic balance trim
// ==============================================================================

`timescale 1ns / 1ps

module balance_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       stim_en,
    input  logic [5:0] cath_code,
    input  logic [2:0] trim_start,
    input  logic       hi,
    input  logic       lo,
    output logic [5:0] sink_bits,
    output logic       sink_on,
    output logic [5:0] source_bits,
    output logic [2:0] source_extra,
    output logic       source_on,
    output logic [6:0] anod_code
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------

  // The bits of each side are set one clock ahead of its on line, so every
  // unit already carries its current into the dump node when the phase starts.
  // The sink pre-phase is clock 0.
  localparam logic [5:0]        CATHODIC_FIRST = 6'd1;
  localparam logic [5:0]        CATHODIC_LAST  = 6'd10;
  localparam logic [5:0]        ANODIC_PRE     = 6'd12;
  localparam logic [5:0]        ANODIC_FIRST   = 6'd13;
  localparam logic [5:0]        ANODIC_LAST    = 6'd22;
  localparam logic [5:0]        CYCLE_LAST     = 6'd39;
  localparam logic signed [7:0] CODE_TOP       = 8'sd66;
  localparam logic signed [2:0] TRIM_MAX       = 3'sd3;
  localparam logic signed [2:0] TRIM_MIN       = -3'sd3;
  localparam logic signed [3:0] BACK_MAX       = 4'sd3;
  localparam logic signed [3:0] BACK_MIN       = -4'sd3;

  // ----------------------------------------------------------------------------
  // Reset and enable synchronisers
  // ----------------------------------------------------------------------------

  // rst_n clears every flop at once, asynchronously, and its release reaches
  // the state two clock edges later, on a clock edge, so no flop sees the
  // release inside its recovery window. stim_en may come from another clock
  // domain and passes two flops of its own. The first cycle therefore starts
  // at the third rising edge after rst_n and stim_en have both risen.
  logic [1:0] rst_sync;
  logic       rst_core_n;         // rst_n, released on a clock edge
  logic [1:0] stim_sync;
  logic       stim_run;           // stim_en, synchronised

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_sync  <= 2'b00;
      stim_sync <= 2'b00;
    end else begin
      rst_sync  <= {rst_sync[0], 1'b1};
      stim_sync <= {stim_sync[0], stim_en};
    end
  end

  assign rst_core_n = rst_sync[1];
  assign stim_run   = stim_sync[1];

  // ----------------------------------------------------------------------------
  // Comparator synchronisers
  // ----------------------------------------------------------------------------

  logic [1:0] hi_sync;
  logic [1:0] lo_sync;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      hi_sync <= 2'b00;
      lo_sync <= 2'b00;
    end else begin
      hi_sync <= {hi_sync[0], hi};
      lo_sync <= {lo_sync[0], lo};
    end
  end

  logic window_high;
  logic window_low;
  logic window_clear;

  assign window_high  = hi_sync[1] & ~lo_sync[1];
  assign window_low   = lo_sync[1] & ~hi_sync[1];
  assign window_clear = ~hi_sync[1] & ~lo_sync[1];

  // ----------------------------------------------------------------------------
  // Cycle counter
  // ----------------------------------------------------------------------------

  logic       running;
  logic [5:0] count;
  logic [5:0] cathodic;           // cath_code taken at the start of the cycle

  logic       cycle_end;
  logic       cycle_start;
  logic       next_running;
  logic [5:0] next_count;
  logic [5:0] next_cathodic;

  // stim_en is looked at only between cycles, so a started cycle always completes
  assign cycle_end   = running && (count == CYCLE_LAST);
  assign cycle_start = (!running || cycle_end) && stim_run;

  always_comb begin
    next_running  = running;
    next_count    = count + 6'd1;
    next_cathodic = cathodic;
    if (cycle_start) begin
      next_running  = 1'b1;
      next_count    = 6'd0;
      next_cathodic = cath_code;
    end else if (cycle_end || !running) begin
      next_running = 1'b0;
      next_count   = 6'd0;
    end
  end

  // ----------------------------------------------------------------------------
  // Balance trim
  // ----------------------------------------------------------------------------

  logic signed [2:0] trim_held;
  logic              trim_loaded;
  logic signed [3:0] excursion;   // net steps since the residual left the window

  logic signed [2:0] trim_read;
  logic signed [2:0] trim;
  logic signed [3:0] trim_wide;
  logic signed [3:0] trim_back;
  logic signed [2:0] trim_damped;
  logic signed [7:0] anodic_sum;
  logic signed [3:0] take_back;
  logic signed [2:0] next_trim;
  logic signed [3:0] next_excursion;

  // Until the first edge after the core leaves reset the trim reads straight
  // from trim_start, which keeps every flop a plain asynchronous-clear flop.
  // A trim of -4 (trim_start, or an upset of the register) reads as -3, so no
  // step can wrap round the 3-bit range.
  assign trim_read   = trim_loaded ? trim_held : $signed(trim_start);
  assign trim        = (trim_read < TRIM_MIN) ? TRIM_MIN : trim_read;
  assign anodic_sum  = $signed({2'b00, cathodic}) + trim;

  // Cathodic 63 with trim +3 gives 66 at most, so only the floor is clamped.
  assign anod_code   = anodic_sum[7] ? 7'd0 : anodic_sum[6:0];

  // half the excursion, rounded toward zero
  assign take_back   = (excursion + $signed({3'b000, excursion[3]})) >>> 1;
  assign trim_wide   = trim;
  assign trim_back   = trim_wide - take_back;
  assign trim_damped = (trim_back > BACK_MAX) ? TRIM_MAX
                     : (trim_back < BACK_MIN) ? TRIM_MIN : trim_back[2:0];

  always_comb begin
    next_trim      = trim;
    next_excursion = excursion;
    if (cycle_end && cathodic != 6'd0) begin
      if (window_low && trim < TRIM_MAX && anodic_sum < CODE_TOP) begin
        next_trim      = trim + 3'sd1;
        next_excursion = excursion + 4'sd1;
      end else if (window_high && trim > TRIM_MIN && anodic_sum > 8'sd0) begin
        next_trim      = trim - 3'sd1;
        next_excursion = excursion - 4'sd1;
      end else if (window_clear) begin
        next_trim      = trim_damped;
        next_excursion = 4'sd0;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // State registers
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      running     <= 1'b0;
      count       <= 6'd0;
      cathodic    <= 6'd0;
      trim_held   <= 3'sd0;
      trim_loaded <= 1'b0;
      excursion   <= 4'sd0;
    end else begin
      running     <= next_running;
      count       <= next_count;
      cathodic    <= next_cathodic;
      trim_held   <= next_trim;
      trim_loaded <= 1'b1;
      excursion   <= next_excursion;
    end
  end

  // ----------------------------------------------------------------------------
  // Phase outputs
  // ----------------------------------------------------------------------------

  logic cathodic_next;
  logic sink_bits_next;
  logic anodic_next;
  logic source_bits_next;

  // Outputs are registered so the level shifters never see a decode glitch.
  // The anodic code cannot change inside a cycle, so its present value serves.
  assign sink_bits_next   = next_running && (next_count <= CATHODIC_LAST) && (next_cathodic != 6'd0);
  assign cathodic_next    = sink_bits_next && (next_count >= CATHODIC_FIRST);
  assign source_bits_next = next_running && (next_count >= ANODIC_PRE) && (next_count <= ANODIC_LAST)
                            && (next_cathodic != 6'd0);
  assign anodic_next      = source_bits_next && (next_count >= ANODIC_FIRST);

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      sink_on      <= 1'b0;
      sink_bits    <= 6'd0;
      source_on    <= 1'b0;
      source_bits  <= 6'd0;
      source_extra <= 3'b000;
    end else begin
      sink_on      <= cathodic_next;
      sink_bits    <= sink_bits_next ? next_cathodic : 6'd0;
      source_on    <= anodic_next;
      source_bits  <= !source_bits_next ? 6'd0 : anod_code[6] ? 6'd63 : anod_code[5:0];
      source_extra <= !source_bits_next ? 3'b000
                      : {anod_code >= 7'd66, anod_code >= 7'd65, anod_code >= 7'd64};
    end
  end

endmodule
