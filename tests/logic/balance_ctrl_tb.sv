// ==============================================================================
// balance_ctrl_tb.sv  Self-checking testbench of the balance logic
// ==============================================================================

`timescale 1ns / 1ps

module balance_ctrl_tb;

  // ----------------------------------------------------------------------------
  // Timing and limits
  // ----------------------------------------------------------------------------

  localparam realtime HALF_PERIOD   = 2500.0;
  localparam realtime COMPARE_DELAY = 1234.0;
  localparam realtime INPUT_DELAY   = 1000.0;
  localparam int      CYCLE         = 40;
  localparam real     RESIDUAL_MAX  = 50.0;
  localparam int      MESSAGE_LIMIT = 30;

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  // Clock 0 is the sink pre-phase and ANODIC_PRE the source pre-phase.

  localparam int CATHODIC_FIRST = 1;
  localparam int CATHODIC_LAST  = 10;
  localparam int ANODIC_PRE     = 12;
  localparam int ANODIC_FIRST   = 13;
  localparam int ANODIC_LAST    = 22;
  localparam int PHASE_CLOCKS   = 10;

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------

  logic       clk        = 1'b0;
  logic       rst_n      = 1'b0;
  logic       stim_en    = 1'b0;
  logic [5:0] cath_code  = 6'd0;
  logic [2:0] trim_start = 3'd0;
  logic       hi         = 1'b0;
  logic       lo         = 1'b0;
  logic [5:0] sink_bits;
  logic       sink_on;
  logic [5:0] source_bits;
  logic [2:0] source_extra;
  logic       source_on;
  logic [6:0] anod_code;

  balance_ctrl dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Bookkeeping
  // ----------------------------------------------------------------------------

  int    failures       = 0;
  int    checks         = 0;
  int    messages       = 0;
  string case_name      = "";
  int    case_failures  = 0;
  int    cases_passed   = 0;
  int    cases_failed   = 0;
  int    seed           = 7919;

  // the message is formatted only when the check fails
  `define CHECK(condition, message) \
    do begin checks++; if (!(condition)) fail(message); end while (1'b0)

  task automatic fail(input string what);
    failures++;
    if (messages < MESSAGE_LIMIT)
      $display("  check failed in %s at %0t: %s", case_name, $time, what);
    messages++;
  endtask

  function automatic int draw(input int range);
    return int'($unsigned($random(seed)) % range);
  endfunction

  // ----------------------------------------------------------------------------
  // Electrode model
  // ----------------------------------------------------------------------------
  // The residual in mV moves by one tenth of the code each clock of a phase, so
  // one LSB of imbalance moves it 1 mV a cycle. drift, in mV a cycle, is spread
  // evenly over the clocks.

  real gain_anodic     = 0.0;
  real gain_cathodic   = 0.0;
  real drift           = 0.0;
  real window          = 30.0;
  real offset_hi       = 0.0;
  real offset_lo       = 0.0;
  bit  random_window   = 1'b0;
  real residual        = 0.0;
  bit  comparator_held = 1'b0;

  function automatic int extra_units(input logic [2:0] extra);
    return int'(extra[0]) + int'(extra[1]) + int'(extra[2]);
  endfunction

  always @(negedge clk) begin
    if (sink_on === 1'b1)
      residual -= real'(sink_bits) * (1.0 + gain_cathodic) / 10.0;
    if (source_on === 1'b1)
      residual += real'(int'(source_bits) + extra_units(source_extra)) * (1.0 + gain_anodic) / 10.0;
    residual += drift / real'(CYCLE);
  end

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------

  bit       ref_running   = 1'b0;
  int       ref_count     = 0;
  int       ref_cath      = 0;
  int       ref_trim      = 0;
  bit       ref_loaded    = 1'b0;
  int       ref_excursion = 0;
  bit [1:0] ref_rst_sync  = 2'b00;
  bit [1:0] ref_stim_sync = 2'b00;
  bit [1:0] ref_hi_sync   = 2'b00;
  bit [1:0] ref_lo_sync   = 2'b00;

  function automatic int start_trim(input logic [2:0] code);
    int value;
    value = $signed(code);
    return (value < -3) ? -3 : value;
  endfunction

  function automatic int clamp_code(input int value);
    return (value < 0) ? 0 : (value > 66) ? 66 : value;
  endfunction

  always @(negedge rst_n) begin
    ref_running   = 1'b0;
    ref_count     = 0;
    ref_cath      = 0;
    ref_excursion = 0;
    ref_rst_sync  = 2'b00;
    ref_stim_sync = 2'b00;
    ref_hi_sync   = 2'b00;
    ref_lo_sync   = 2'b00;
    ref_loaded    = 1'b0;
    ref_trim      = start_trim(trim_start);
  end

  always @(trim_start) if (!ref_loaded) ref_trim = start_trim(trim_start);

  task automatic core_edge(input bit run);
    bit high, low;
    int sum;

    ref_loaded  = 1'b1;
    high        = ref_hi_sync[1];
    low         = ref_lo_sync[1];
    ref_hi_sync = {ref_hi_sync[0], hi};
    ref_lo_sync = {ref_lo_sync[0], lo};

    if (ref_running && ref_count == CYCLE - 1 && ref_cath != 0) begin
      sum = ref_cath + ref_trim;
      if (low && !high && ref_trim < 3 && sum < 66) begin
        ref_trim++;
        ref_excursion++;
      end else if (high && !low && ref_trim > -3 && sum > 0) begin
        ref_trim--;
        ref_excursion--;
      end else if (!high && !low) begin
        ref_trim -= ref_excursion / 2;
        ref_excursion = 0;
      end
    end

    if (!ref_running || ref_count == CYCLE - 1) begin
      ref_running = run;
      ref_count   = 0;
      if (run) ref_cath = cath_code;
    end else begin
      ref_count++;
    end
  endtask

  // The core leaves reset on the second edge after the release of rst_n, and
  // each edge acts on stim_en as it was two edges before.
  always @(posedge clk) if (rst_n) begin
    bit released, run;

    released      = ref_rst_sync[1];
    run           = ref_stim_sync[1];
    ref_rst_sync  = {ref_rst_sync[0], 1'b1};
    ref_stim_sync = {ref_stim_sync[0], stim_en};
    if (released) core_edge(run);
  end

  // ----------------------------------------------------------------------------
  // Output checks, every clock
  // ----------------------------------------------------------------------------

  bit       previous_sink         = 1'b0;
  bit       previous_source       = 1'b0;
  bit [5:0] previous_sink_bits    = 6'd0;
  bit [8:0] previous_source_level = 9'd0;
  int       sink_length           = 0;
  int       source_length         = 0;
  int       since_cathodic        = 99;
  int       sink_clocks           = 0;
  int       source_clocks         = 0;

  always @(negedge rst_n) begin
    previous_sink         = 1'b0;
    previous_source       = 1'b0;
    previous_sink_bits    = 6'd0;
    previous_source_level = 9'd0;
    sink_length           = 0;
    source_length         = 0;
    since_cathodic        = 99;
  end

  always @(negedge clk) begin
    bit expect_sink_bits, expect_sink, expect_source_bits, expect_source;
    bit sink_set, source_set;
    int expect_anod;
    logic [8:0] source_level;

    expect_sink_bits   = ref_running && ref_count <= CATHODIC_LAST && ref_cath != 0;
    expect_sink        = expect_sink_bits && ref_count >= CATHODIC_FIRST;
    expect_source_bits = ref_running && ref_count >= ANODIC_PRE && ref_count <= ANODIC_LAST && ref_cath != 0;
    expect_source      = expect_source_bits && ref_count >= ANODIC_FIRST;
    expect_anod        = clamp_code(ref_cath + ref_trim);

    `CHECK((^{sink_bits, sink_on, source_bits, source_extra, source_on, anod_code}) !== 1'bx,
          "an output is unknown");
    `CHECK(sink_on === expect_sink, $sformatf("sink_on %b, expected %b", sink_on, expect_sink));
    `CHECK(source_on === expect_source, $sformatf("source_on %b, expected %b", source_on, expect_source));
    `CHECK(sink_bits === (expect_sink_bits ? 6'(ref_cath) : 6'd0),
          $sformatf("sink_bits %0d with sink_on %b at clock %0d", sink_bits, sink_on, ref_count));
    `CHECK(int'(anod_code) === expect_anod,
          $sformatf("anod_code %0d, expected %0d (cathodic %0d, trim %0d)", anod_code, expect_anod,
                    ref_cath, ref_trim));
    `CHECK(anod_code <= 7'd66, $sformatf("anod_code %0d above 66", anod_code));
    if (ref_cath >= 3)
      `CHECK(int'(anod_code) - ref_cath >= -3 && int'(anod_code) - ref_cath <= 3,
            $sformatf("anod_code %0d more than 3 from cathodic %0d", anod_code, ref_cath));

    if (expect_source_bits) begin
      `CHECK(source_bits === ((expect_anod > 63) ? 6'd63 : 6'(expect_anod)),
            $sformatf("source_bits %0d for anodic code %0d", source_bits, expect_anod));
      `CHECK(source_extra === ((expect_anod >= 66) ? 3'b111 : (expect_anod == 65) ? 3'b011
                              : (expect_anod == 64) ? 3'b001 : 3'b000),
            $sformatf("source_extra %b for anodic code %0d", source_extra, expect_anod));
    end else begin
      `CHECK(source_bits === 6'd0 && source_extra === 3'b000,
            $sformatf("source_bits %0d, source_extra %b outside the anodic phase and its pre-phase",
                      source_bits, source_extra));
    end

    // phase shape, independent of the reference model
    source_level = {source_extra, source_bits};
    sink_set     = (sink_bits !== 6'd0) || (sink_on === 1'b1);
    source_set   = (source_level !== 9'd0) || (source_on === 1'b1);
    `CHECK(!(sink_set && source_set), "sink and source driven in the same clock");

    // sink side
    if (sink_on === 1'b1) begin
      if (!previous_sink)
        `CHECK(sink_bits !== 6'd0 && sink_bits === previous_sink_bits,
              $sformatf("sink_on rose with sink_bits %0d after %0d in the clock before", sink_bits,
                        previous_sink_bits));
      else
        `CHECK(sink_bits === previous_sink_bits, "sink_bits changed inside the cathodic phase");
      sink_length++;
      sink_clocks++;
      since_cathodic = 0;
    end else begin
      if (previous_sink) begin
        `CHECK(sink_length == PHASE_CLOCKS, $sformatf("cathodic phase of %0d clocks", sink_length));
        `CHECK(sink_bits === 6'd0, $sformatf("sink_bits %0d left on after sink_on fell", sink_bits));
      end else if (previous_sink_bits != 6'd0) begin
        `CHECK(1'b0, "sink pre-phase not followed by sink_on");
      end
      sink_length = 0;
      since_cathodic++;
    end

    // source side, whose pre-phase shows no bits at anodic code 0
    if (source_on === 1'b1) begin
      if (!previous_source) begin
        `CHECK(since_cathodic == 3, "anodic phase without its cathodic phase");
        `CHECK(source_level === previous_source_level,
              $sformatf("source_on rose with source code %0d after %0d in the clock before",
                        source_level, previous_source_level));
      end else begin
        `CHECK(source_level === previous_source_level, "source code changed inside the anodic phase");
      end
      source_length++;
      source_clocks++;
    end else begin
      if (previous_source) begin
        `CHECK(source_length == PHASE_CLOCKS, $sformatf("anodic phase of %0d clocks", source_length));
        `CHECK(source_level === 9'd0, "source bits left on after source_on fell");
      end else if (previous_source_level != 9'd0) begin
        `CHECK(1'b0, "source pre-phase not followed by source_on");
      end
      if (source_level !== 9'd0)
        `CHECK(since_cathodic == 2,
              $sformatf("source pre-phase %0d clocks after the cathodic phase", since_cathodic));
      source_length = 0;
    end

    previous_sink         = (sink_on === 1'b1);
    previous_source       = (source_on === 1'b1);
    previous_sink_bits    = sink_bits;
    previous_source_level = source_level;
  end

  // Any output set while the idle watch is armed fails at once, between clock
  // edges as well, to catch a bit that would dump current from the supply.
  bit idle_watch = 1'b0;

  always @(sink_bits, sink_on, source_bits, source_extra, source_on, anod_code, idle_watch)
    if (idle_watch)
      `CHECK({sink_bits, sink_on, source_bits, source_extra, source_on, anod_code} === '0,
            $sformatf("outputs %b in idle", {sink_bits, sink_on, source_bits, source_extra, source_on,
                                             anod_code}));

  // ----------------------------------------------------------------------------
  // Window comparator
  // ----------------------------------------------------------------------------
  // hi and lo change in the middle of the idle phase, off the clock edges. While
  // the counter idles they follow the residual every clock. A case that drives
  // hi and lo itself sets comparator_held.

  bit  bound_active  = 1'b0;
  bit  settled       = 1'b0;
  bit  lo_seen       = 1'b0;
  real worst         = 0.0;
  int  cycles_seen   = 0;
  bit [6:0] trim_seen = 7'b0;

  always @(posedge clk) begin
    bit cycle_sample;
    #1;
    cycle_sample = ref_running && ref_count == 30;
    if (rst_n && !comparator_held && (cycle_sample || !ref_running)) begin
      #(COMPARE_DELAY - 1.0);
      if (random_window) begin
        hi = draw(2);
        lo = draw(2);
      end else begin
        hi = residual > window + offset_hi;
        lo = residual < -window - offset_lo;
      end
      if (cycle_sample && !random_window) begin
        cycles_seen++;
        if (lo) lo_seen = 1'b1;
        if (!hi && !lo) settled = 1'b1;
        if (settled && (residual > worst || -residual > worst))
          worst = (residual > 0.0) ? residual : -residual;
        if (bound_active && settled)
          `CHECK(residual <= RESIDUAL_MAX && residual >= -RESIDUAL_MAX,
                $sformatf("residual %.1f mV outside 50 mV", residual));
        trim_seen[ref_trim + 3] = 1'b1;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Sequencing helpers
  // ----------------------------------------------------------------------------

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = failures;
    messages      = 0;
    bound_active  = 1'b0;
    settled       = 1'b0;
    lo_seen       = 1'b0;
    worst         = 0.0;
    cycles_seen   = 0;
    trim_seen     = 7'b0;
  endtask

  task automatic end_case(input string figures);
    if (failures == case_failures) begin
      cases_passed++;
      $display("PASS  %-34s %s", case_name, figures);
    end else begin
      cases_failed++;
      $display("FAIL  %-34s %s, %0d failed checks", case_name, figures, failures - case_failures);
    end
  endtask

  // middle of the clock after the next rising edge
  task automatic next_clock();
    @(posedge clk);
    #(INPUT_DELAY);
  endtask

  // offset ns into clock k of a running cycle, at least 1 ns
  task automatic inside_clock(input int k, input realtime offset);
    do begin
      @(posedge clk);
      #1;
    end while (!(ref_running && ref_count == k));
    #(offset - 1.0);
  endtask

  // middle of clock k of a running cycle
  task automatic at_clock(input int k);
    inside_clock(k, INPUT_DELAY);
  endtask

  // ends after the comparator has been presented, so a new code waits a cycle
  task automatic run_cycles(input int count);
    repeat (count) at_clock(31);
  endtask

  task automatic apply_reset(input int trim);
    @(negedge clk);
    #700;
    rst_n      = 1'b0;
    trim_start = 3'(trim);
    #3000;
    rst_n = 1'b1;
  endtask

  task automatic start(input int code, input int trim, input real residual_start);
    stim_en   = 1'b0;
    apply_reset(trim);
    hi        = 1'b0;
    lo        = 1'b0;
    residual  = residual_start;
    cath_code = 6'(code);
    next_clock();
    stim_en = 1'b1;
  endtask

  task automatic electrode(input real anodic, input real cathodic, input real drift_per_cycle,
                           input real half_window, input real high_offset, input real low_offset);
    gain_anodic     = anodic;
    gain_cathodic   = cathodic;
    drift           = drift_per_cycle;
    window          = half_window;
    offset_hi       = high_offset;
    offset_lo       = low_offset;
    random_window   = 1'b0;
    comparator_held = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Amplitude steps
  // ----------------------------------------------------------------------------

  task automatic amplitude_step(input int first, input int second, input int trim, input real start_mv,
                                input real gain, input int lead, input int follow);
    begin_case($sformatf("step_%0d_%0d_trim%+0d_%+0.0fmV_%+0.1f%%_%0d", first, second, trim, start_mv,
                         100.0 * gain, lead + follow));
    electrode(gain, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(first, trim, start_mv);
    bound_active = 1'b1;
    run_cycles(lead);
    cath_code = 6'(second);
    run_cycles(follow);
    `CHECK(settled, "residual never came back into the window");
    stim_en = 1'b0;
    end_case($sformatf("worst %.1f mV", worst));
  endtask

  // ----------------------------------------------------------------------------
  // Enable and reset
  // ----------------------------------------------------------------------------

  task automatic stim_en_fall(input int k);
    int anod_frozen;
    int sink_before, source_before;

    begin_case($sformatf("stim_en_fall_clock_%0d", k));
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(40, 0, 0.0);
    run_cycles(3);
    at_clock(0);
    sink_before   = sink_clocks;
    source_before = source_clocks;
    if (k > 0) at_clock(k);
    stim_en  = 1'b0;
    residual = residual + 60.0;

    // the started cycle runs out, then nothing until stim_en returns
    at_clock(CYCLE - 1);
    next_clock();
    anod_frozen = anod_code;
    `CHECK(!ref_running, "counter still running after stim_en fell");
    repeat (6 * CYCLE) begin
      next_clock();
      `CHECK(int'(anod_code) == anod_frozen, "trim moved while stim_en was low");
    end
    `CHECK(hi === 1'b1, "comparator high was not presented while idle");
    `CHECK(sink_clocks - sink_before == 10, $sformatf("%0d cathodic clocks after the abort",
                                                    sink_clocks - sink_before));
    `CHECK(source_clocks - source_before == 10, $sformatf("%0d anodic clocks after the abort",
                                                        source_clocks - source_before));

    // restart begins with the sink pre-phase
    stim_en = 1'b1;
    at_clock(0);
    `CHECK(sink_bits === 6'd40 && sink_on === 1'b0, "restart did not begin with the sink pre-phase");
    at_clock(CATHODIC_FIRST);
    `CHECK(sink_on === 1'b1, "cathodic phase did not follow the pre-phase");
    run_cycles(2);
    stim_en = 1'b0;
    end_case($sformatf("anodic code held at %0d", anod_frozen));
  endtask

  task automatic stim_en_glitch();
    int sink_before;

    begin_case("stim_en_low_inside_a_cycle");
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(25, 1, 0.0);
    run_cycles(2);
    at_clock(15);
    sink_before = sink_clocks;
    stim_en     = 1'b0;
    at_clock(25);
    stim_en = 1'b1;
    at_clock(CYCLE - 1);
    next_clock();
    `CHECK(sink_bits === 6'd25 && sink_on === 1'b0, "next cycle did not follow without a gap");
    run_cycles(2);
    `CHECK(sink_clocks - sink_before == 20, "a cycle was dropped");
    stim_en = 1'b0;
    end_case("cycles continued");
  endtask

  task automatic reset_in_phase(input int k, input int trim_after);
    begin_case($sformatf("reset_clock_%0d_trim%+0d", k, trim_after));
    electrode(0.0, 0.0, 2.5, 30.0, 0.0, 0.0);
    start(40, 2, 0.0);
    run_cycles(30);
    at_clock(k);
    `CHECK(sink_bits === ((k <= CATHODIC_LAST) ? 6'd40 : 6'd0)
          && sink_on === (k >= CATHODIC_FIRST && k <= CATHODIC_LAST)
          && source_bits === ((k >= ANODIC_PRE && k <= ANODIC_LAST) ? anod_code[5:0] : 6'd0)
          && source_on === (k >= ANODIC_FIRST && k <= ANODIC_LAST),
          $sformatf("clock %0d drove the wrong outputs before the reset", k));
    #317;
    rst_n      = 1'b0;
    trim_start = 3'(trim_after);
    #1;
    `CHECK({sink_on, sink_bits, source_on, source_bits, source_extra} === '0,
          "outputs not off at once in reset");
    `CHECK(int'(anod_code) == clamp_code(start_trim(3'(trim_after))),
          $sformatf("anod_code %0d in reset", anod_code));
    #(3.0 * HALF_PERIOD);
    `CHECK({sink_on, sink_bits, source_on, source_bits, source_extra} === '0, "a phase was driven in reset");
    stim_en = 1'b0;
    #(2.0 * HALF_PERIOD);
    rst_n = 1'b1;

    // idle after reset, then the trim must come from trim_start
    repeat (2 * CYCLE) begin
      next_clock();
      `CHECK({sink_on, sink_bits, source_on, source_bits, source_extra} === '0,
            "a phase started while stim_en was low");
    end
    drift     = 0.0;
    residual  = 0.0;
    cath_code = 6'd40;
    stim_en   = 1'b1;
    at_clock(12);
    `CHECK(int'(anod_code) == 40 + start_trim(3'(trim_after)),
          $sformatf("anod_code %0d after reset", anod_code));
    run_cycles(2);
    stim_en = 1'b0;
    end_case($sformatf("anodic code %0d after reset", 40 + start_trim(3'(trim_after))));
  endtask

  task automatic idle_after_reset();
    begin_case("idle_after_reset_code_63");
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    stim_en   = 1'b0;
    cath_code = 6'd63;
    residual  = 0.0;
    apply_reset(0);
    idle_watch = 1'b1;
    repeat (4 * CYCLE) next_clock();
    idle_watch = 1'b0;
    `CHECK(!ref_running, "counter left idle with stim_en low");
    end_case($sformatf("no output bit set in %0d clocks", 4 * CYCLE));
  endtask

  // ----------------------------------------------------------------------------
  // Reset and enable synchronisers
  // ----------------------------------------------------------------------------

  function automatic bit phase_outputs_off();
    return {sink_on, sink_bits, source_on, source_bits, source_extra} === '0;
  endfunction

  task automatic check_phase_clocks(input int sink_before, input int source_before,
                                    input int expected, input string span);
    `CHECK(sink_clocks - sink_before == expected && source_clocks - source_before == expected,
          $sformatf("%0d cathodic and %0d anodic clocks %s", sink_clocks - sink_before,
                    source_clocks - source_before, span));
  endtask

  // Called between two rising edges, just after the input change. The edges
  // are counted here, not taken from the reference model, because the model's
  // own timing is under test. An armed idle watch ends 1 ns before the third
  // edge.
  task automatic start_at_third_edge(input int code, input string cause);
    for (int edge_index = 1; edge_index <= 2; edge_index++) begin
      next_clock();
      `CHECK(phase_outputs_off(), $sformatf("phase output set at rising edge %0d after %s", edge_index,
                                            cause));
    end
    #(2.0 * HALF_PERIOD - INPUT_DELAY - 1.0);
    idle_watch = 1'b0;

    next_clock();
    `CHECK(sink_bits === 6'(code) && sink_on === 1'b0 && source_bits === 6'd0 && source_on === 1'b0,
          $sformatf("no sink pre-phase at the third rising edge after %s", cause));
    `CHECK(ref_running && ref_count == 0, "reference model out of step with the third rising edge");
    next_clock();
    `CHECK(sink_bits === 6'(code) && sink_on === 1'b1, "cathodic phase did not follow the pre-phase");
  endtask

  task automatic release_with_enable(input realtime after_edge);
    int sink_before;

    begin_case($sformatf("release_%0.0fns_after_edge", after_edge));
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    @(posedge clk);
    #(INPUT_DELAY);
    rst_n      = 1'b0;
    trim_start = 3'd0;
    stim_en    = 1'b1;
    cath_code  = 6'd40;
    hi         = 1'b0;
    lo         = 1'b0;
    residual   = 0.0;
    #1;
    idle_watch = 1'b1;

    @(posedge clk);
    #(after_edge);
    rst_n = 1'b1;
    start_at_third_edge(40, "the release of rst_n");
    sink_before = sink_clocks;
    run_cycles(2);
    `CHECK(sink_clocks - sink_before == 20, $sformatf("%0d cathodic clocks in two cycles",
                                                    sink_clocks - sink_before));
    stim_en = 1'b0;
    end_case("sink pre-phase at the third rising edge");
  endtask

  task automatic enable_after_reset(input int idle_clocks);
    begin_case($sformatf("stim_en_%0d_clocks_after_release", idle_clocks));
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    stim_en   = 1'b0;
    cath_code = 6'd40;
    residual  = 0.0;
    apply_reset(0);
    idle_watch = 1'b1;
    repeat (idle_clocks) @(posedge clk);
    #2000;
    stim_en = 1'b1;
    start_at_third_edge(40, "the rise of stim_en");
    run_cycles(1);
    stim_en = 1'b0;
    end_case("sink pre-phase at the third rising edge");
  endtask

  // stim_en is low for 3.8 us inside clock k, so no edge samples it low.
  task automatic stim_en_dip(input int k);
    int edges;
    int sink_before, source_before;

    begin_case($sformatf("stim_en_dip_inside_clock_%0d", k));
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(40, 0, 0.0);
    run_cycles(2);
    at_clock(k);
    stim_en = 1'b0;
    #3800;
    stim_en = 1'b1;

    // next sink pre-phase, counted in rising edges
    edges = 0;
    do begin
      next_clock();
      edges++;
    end while (!(sink_bits === 6'd40 && sink_on === 1'b0) && edges < 2 * CYCLE);
    `CHECK(edges == CYCLE - k, $sformatf("next cycle %0d edges after clock %0d", edges, k));

    sink_before   = sink_clocks;
    source_before = source_clocks;
    run_cycles(2);
    check_phase_clocks(sink_before, source_before, 20, "in two cycles");
    stim_en = 1'b0;
    end_case("train unchanged");
  endtask

  // stim_en rises lead ns before a rising edge and the pulse covers that edge
  // only.
  task automatic stim_en_pulse(input realtime lead, input realtime width);
    int sink_before, source_before;

    begin_case($sformatf("stim_en_pulse_%0.0fns", width));
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    stim_en   = 1'b0;
    cath_code = 6'd40;
    residual  = 0.0;
    apply_reset(0);
    repeat (2 * CYCLE) next_clock();
    sink_before   = sink_clocks;
    source_before = source_clocks;

    idle_watch = 1'b1;
    #(2.0 * HALF_PERIOD - INPUT_DELAY - lead);
    stim_en = 1'b1;
    fork
      begin
        #(width);
        stim_en = 1'b0;
      end
    join_none
    start_at_third_edge(40, "the rise of stim_en");

    // the cycle runs out, then nothing for three cycles
    repeat (CYCLE - 1) next_clock();
    repeat (3 * CYCLE) begin
      `CHECK(phase_outputs_off(), "a phase driven after the pulse cycle");
      next_clock();
    end
    `CHECK(!ref_running, "counter still running after the pulse cycle");
    check_phase_clocks(sink_before, source_before, 10, "from one pulse");
    end_case("one cycle");
  endtask

  // stim_en stays high through the reset, so the train restarts by itself.
  task automatic reset_restart(input int k, input int trim_after);
    int expect_anod;

    begin_case($sformatf("reset_clock_%0d_restart_trim%+0d", k, trim_after));
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(40, -2, 0.0);
    run_cycles(2);
    at_clock(k);
    `CHECK(sink_on === 1'b1 || source_on === 1'b1, $sformatf("no phase driven at clock %0d", k));
    #317;
    rst_n      = 1'b0;
    trim_start = 3'(trim_after);
    #1;
    `CHECK(phase_outputs_off(), "outputs not off at once in reset");
    `CHECK(int'(anod_code) == clamp_code(start_trim(3'(trim_after))),
          $sformatf("anod_code %0d in reset", anod_code));
    @(posedge clk);
    #(INPUT_DELAY);
    `CHECK(phase_outputs_off(), "a phase was driven in reset");

    // release 2 us after a rising edge
    @(posedge clk);
    #2000;
    rst_n = 1'b1;
    start_at_third_edge(40, "the release of rst_n");
    expect_anod = 40 + start_trim(3'(trim_after));
    at_clock(ANODIC_PRE);
    `CHECK(int'(anod_code) == expect_anod && source_bits === 6'(expect_anod),
          $sformatf("anodic code %0d, source_bits %0d after reset", anod_code, source_bits));
    run_cycles(2);
    stim_en = 1'b0;
    end_case($sformatf("anodic code %0d after reset", expect_anod));
  endtask

  // ----------------------------------------------------------------------------
  // Synchroniser latency
  // ----------------------------------------------------------------------------

  // One comparator line changes offset ns into clock k and then holds. The
  // update at a cycle end reads the lines as sampled at the edge that begins
  // clock 38, so only a change before that edge counts in the same cycle. A
  // falling line is first held through two cycle ends, which leaves a trim and
  // an excursion count of two steps.
  task automatic window_change(input bit high_side, input bit rise, input int k, input realtime offset);
    int direction, held, first, second;
    bit counts;

    begin_case($sformatf("%s_%s_clock_%0d_+%0.0fns", high_side ? "hi" : "lo", rise ? "rise" : "fall", k,
                         offset));
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    comparator_held = 1'b1;
    start(40, 0, 0.0);
    direction = high_side ? -1 : 1;
    counts    = (k < CYCLE - 2);

    // state before the change
    at_clock(5);
    if (high_side) hi = !rise;
    else           lo = !rise;
    repeat (2) at_clock(5);
    held = rise ? 40 : 40 + 2 * direction;
    `CHECK(int'(anod_code) == held, $sformatf("anodic code %0d before the change", anod_code));

    if (rise) begin
      first  = counts ? 40 + direction : 40;
      second = counts ? 40 + 2 * direction : 40 + direction;
    end else begin
      first  = counts ? 40 + direction : 40 + 3 * direction;
      second = counts ? 40 + direction : 40 + 2 * direction;
    end

    inside_clock(k, offset);
    if (high_side) hi = rise;
    else           lo = rise;

    // next two cycle ends, counted in rising edges
    repeat (CYCLE - k) @(posedge clk);
    #(INPUT_DELAY);
    `CHECK(sink_bits === 6'd40 && sink_on === 1'b0, "no sink pre-phase after the cycle end");
    `CHECK(int'(anod_code) == first,
          $sformatf("anodic code %0d after the first cycle end, expected %0d", anod_code, first));
    repeat (CYCLE) @(posedge clk);
    #(INPUT_DELAY);
    `CHECK(int'(anod_code) == second,
          $sformatf("anodic code %0d after the second cycle end, expected %0d", anod_code, second));

    // A reset ends the case, so a wrong trim is not carried into the next one.
    stim_en = 1'b0;
    apply_reset(0);
    end_case($sformatf("anodic code %0d, then %0d", first, second));
  endtask

  // trim_start moves from -2 to +3 offset ns after a given rising edge that
  // follows the release of rst_n. The trim is stored at the third of these
  // edges, on which the first cycle also starts, so only a change before it
  // counts.
  task automatic trim_start_change(input int edge_index, input realtime offset);
    int stored;

    begin_case($sformatf("trim_start_edge_%0d_+%0.0fns", edge_index, offset));
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    comparator_held = 1'b1;
    @(posedge clk);
    #(INPUT_DELAY);
    rst_n      = 1'b0;
    trim_start = 3'(-2);
    stim_en    = 1'b1;
    cath_code  = 6'd40;
    hi         = 1'b0;
    lo         = 1'b0;
    residual   = 0.0;
    stored     = (edge_index < 3) ? 3 : -2;

    @(posedge clk);
    #2000;
    rst_n = 1'b1;
    fork
      begin
        repeat (edge_index) @(posedge clk);
        #(offset);
        trim_start = 3'(3);
      end
    join_none

    // third rising edge after the release
    repeat (3) @(posedge clk);
    #(INPUT_DELAY);
    `CHECK(sink_bits === 6'd40 && sink_on === 1'b0, "no sink pre-phase at the third rising edge");
    `CHECK(int'(anod_code) == 40 + stored,
          $sformatf("anodic code %0d in the first clock, expected %0d", anod_code, 40 + stored));
    at_clock(ANODIC_PRE);
    `CHECK(int'(anod_code) == 40 + stored && source_bits === 6'(40 + stored),
          $sformatf("anodic code %0d, source_bits %0d, expected %0d", anod_code, source_bits, 40 + stored));
    run_cycles(1);
    stim_en = 1'b0;
    apply_reset(0);
    end_case($sformatf("anodic code %0d", 40 + stored));
  endtask

  // ----------------------------------------------------------------------------
  // Locked loop and lo assertion
  // ----------------------------------------------------------------------------

  task automatic locked();
    begin_case("locked_62_trim+1_60_cycles");
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(62, 1, 0.0);
    bound_active = 1'b1;
    run_cycles(60);
    `CHECK(cycles_seen == 60, $sformatf("%0d cycles seen", cycles_seen));
    stim_en = 1'b0;
    end_case($sformatf("worst %.1f mV", worst));
  endtask

  task automatic low_start();
    begin_case("trim-3_at_62_raises");
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(62, -3, 0.0);
    bound_active = 1'b1;
    run_cycles(60);
    `CHECK(lo_seen, "lo was never asserted");
    `CHECK(int'(anod_code) >= 62, $sformatf("anodic code only %0d after 60 cycles", anod_code));
    stim_en = 1'b0;
    end_case($sformatf("worst %.1f mV, anodic code %0d", worst, anod_code));
  endtask

  // ----------------------------------------------------------------------------
  // Damping after an amplitude change
  // ----------------------------------------------------------------------------

  task automatic damping(input real high_offset, input real low_offset);
    int low_holds[4] = '{23, 32, 146, 196};

    begin_case($sformatf("damping_offset_%+0.0f_%+0.0f", high_offset, low_offset));
    electrode(-0.039, 0.0, 0.0, 32.7, high_offset, low_offset);
    start(63, 0, 0.0);
    bound_active = 1'b1;
    run_cycles(300);
    trim_seen = 7'b0;
    run_cycles(100);
    `CHECK(trim_seen == 7'b1100000,
          "settled trim does not alternate between +2 and +3");
    foreach (low_holds[i]) begin
      cath_code = 6'd3;
      run_cycles(low_holds[i]);
      cath_code = 6'd63;
      run_cycles(300);
    end
    stim_en = 1'b0;
    end_case($sformatf("worst %.1f mV", worst));
  endtask

  // ----------------------------------------------------------------------------
  // Code 0, clamps and the balance-only units
  // ----------------------------------------------------------------------------

  task automatic code_zero();
    int sink_before, source_before, anod_before;

    begin_case("code_0_holds_trim");
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(0, 2, 50.0);
    run_cycles(1);
    sink_before   = sink_clocks;
    source_before = source_clocks;
    anod_before   = anod_code;
    run_cycles(10);
    `CHECK(hi === 1'b1, "hi not asserted during the code 0 run");
    `CHECK(sink_clocks == sink_before && source_clocks == source_before, "a phase fired at code 0");
    `CHECK(int'(anod_code) == anod_before, "trim moved at code 0");
    cath_code = 6'd20;
    run_cycles(2);
    `CHECK(int'(anod_code) < 22, "trim did not move once the code left 0");
    stim_en = 1'b0;
    end_case("no phase, trim held");
  endtask

  task automatic clamp_low();
    begin_case("clamp_at_0_stops_trim");
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(2, -2, 50.0);
    run_cycles(6);
    `CHECK(hi === 1'b1, "hi not asserted with the code clamped");
    cath_code = 6'd10;
    residual  = 0.0;
    run_cycles(2);
    `CHECK(int'(anod_code) == 8, $sformatf("anodic code %0d, trim left -2", anod_code));
    stim_en = 1'b0;
    end_case("trim held at -2");
  endtask

  task automatic clamp_top();
    bit [2:0] extra_seen;

    begin_case("balance_units_64_to_66");
    electrode(-0.03, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(63, 1, -40.0);
    extra_seen = 3'b000;
    repeat (12) begin
      at_clock(15);
      `CHECK(source_bits === 6'd63, $sformatf("source_bits %0d at anodic code %0d", source_bits, anod_code));
      case (anod_code)
        7'd64:   begin `CHECK(source_extra === 3'b001, "code 64"); extra_seen[0] = 1'b1; end
        7'd65:   begin `CHECK(source_extra === 3'b011, "code 65"); extra_seen[1] = 1'b1; end
        7'd66:   begin `CHECK(source_extra === 3'b111, "code 66"); extra_seen[2] = 1'b1; end
        default: `CHECK(1'b0, $sformatf("anodic code %0d outside 64 to 66", anod_code));
      endcase
    end
    `CHECK(extra_seen == 3'b111, "codes 64 to 66 were not all reached");
    `CHECK(int'(anod_code) == 66, "trim did not stop at 66");
    stim_en = 1'b0;
    end_case("64, 65 and 66 reached");
  endtask

  task automatic start_limit();
    begin_case("trim_start_-4_loads_-3");
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(30, -4, 0.0);
    at_clock(12);
    `CHECK(int'(anod_code) == 27, $sformatf("anodic code %0d", anod_code));
    `CHECK(source_bits === 6'd27, $sformatf("source_bits %0d", source_bits));
    stim_en = 1'b0;
    end_case("anodic code 27 at cathodic 30");
  endtask

  // The register is forced to -4 in the middle of a clock, as an upset would
  // leave it, and hi then asks for a step down at every cycle end.
  task automatic held_trim_floor();
    begin_case("held_trim_-4_reads_-3");
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(30, 0, 0.0);
    run_cycles(1);
    at_clock(5);
    force dut.trim_held = -3'sd4;
    #1;
    release dut.trim_held;
    ref_trim = -3;
    residual = 45.0;
    #1;
    `CHECK(int'(anod_code) == 27, $sformatf("anodic code %0d with the trim held at -4", anod_code));
    run_cycles(3);
    `CHECK(hi === 1'b1, "hi not asserted with the residual above the window");
    `CHECK(int'(anod_code) == 27, $sformatf("anodic code %0d after three steps down", anod_code));
    stim_en = 1'b0;
    end_case("anodic code 27 at cathodic 30");
  endtask

  // ----------------------------------------------------------------------------
  // Random sequences against the reference model
  // ----------------------------------------------------------------------------

  task automatic random_run(input int clocks);
    begin_case("random_fixed_seed");
    electrode(0.0, 0.0, 0.0, 30.0, 0.0, 0.0);
    start(33, 0, 0.0);
    repeat (clocks) begin
      next_clock();
      if (draw(60) == 0) cath_code = 6'(draw(64));
      if (draw(100) == 0) stim_en = ~stim_en;
      if (draw(400) == 0) begin
        gain_anodic   = (real'(draw(81)) - 40.0) / 1000.0;
        drift         = real'(draw(9)) - 4.0;
        random_window = (draw(3) == 0);
      end
      if (draw(1500) == 0) begin
        #417;
        rst_n      = 1'b0;
        trim_start = 3'(draw(8));
        #(2.0 * HALF_PERIOD);
        rst_n = 1'b1;
      end
    end
    random_window = 1'b0;
    stim_en       = 1'b0;
    end_case($sformatf("%0d clocks", clocks));
  endtask

  // ----------------------------------------------------------------------------
  // Case list
  // ----------------------------------------------------------------------------

  initial begin
    static int steps[4][2] = '{'{30, 40}, '{62, 54}, '{62, 20}, '{20, 62}};
    static int trims[2]    = '{-3, 3};
    static real starts[2]  = '{63.0, -63.0};
    static real gains[2]   = '{-0.015, 0.015};

    // late comparator changes, offset into the clock
    static int  change_clocks[3]  = '{37, 38, 39};
    static real change_offsets[3] = '{4900.0, 100.0, 4900.0};

    $timeformat(-6, 1, " us", 0);

    foreach (steps[s]) foreach (trims[t]) foreach (starts[r]) foreach (gains[g]) begin
      amplitude_step(steps[s][0], steps[s][1], trims[t], starts[r], gains[g], 30, 30);
      amplitude_step(steps[s][0], steps[s][1], trims[t], starts[r], gains[g], 100, 200);
    end

    stim_en_fall(0);
    stim_en_fall(5);
    stim_en_fall(10);
    stim_en_fall(11);
    stim_en_fall(15);
    stim_en_fall(30);
    stim_en_glitch();
    reset_in_phase(0, 1);
    reset_in_phase(5, -1);
    reset_in_phase(12, -2);
    reset_in_phase(16, 3);
    reset_in_phase(3, -4);
    idle_after_reset();
    release_with_enable(100.0);
    release_with_enable(1200.0);
    release_with_enable(4900.0);
    enable_after_reset(1);
    enable_after_reset(2);
    enable_after_reset(80);
    stim_en_dip(0);
    stim_en_dip(20);
    stim_en_dip(37);
    stim_en_dip(38);
    stim_en_dip(39);
    stim_en_pulse(4000.0, 5000.0);
    stim_en_pulse(200.0, 400.0);
    reset_restart(5, 3);
    reset_restart(16, -1);

    foreach (change_clocks[c]) begin
      window_change(1'b1, 1'b1, change_clocks[c], change_offsets[c]);
      window_change(1'b1, 1'b0, change_clocks[c], change_offsets[c]);
      window_change(1'b0, 1'b1, change_clocks[c], change_offsets[c]);
      window_change(1'b0, 1'b0, change_clocks[c], change_offsets[c]);
    end
    trim_start_change(1, 1000.0);
    trim_start_change(2, 1000.0);
    trim_start_change(2, 4900.0);
    trim_start_change(3, 100.0);

    locked();
    low_start();

    damping(0.0, 0.0);
    damping(3.0, 3.0);
    damping(3.0, -3.0);
    damping(-3.0, 3.0);

    code_zero();
    clamp_low();
    clamp_top();
    start_limit();
    held_trim_floor();

    random_run(40000);

    $display("cases passed %0d, failed %0d, checks %0d", cases_passed, cases_failed, checks);
    $display("VERDICT failures %0d", failures);
    $finish;
  end

endmodule
