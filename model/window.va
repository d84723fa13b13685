// ==============================================================================
// window.va  Window comparator with its ladder thresholds
// ==============================================================================

`include "disciplines.vams"

// hi is asserted above the upper threshold and lo below the lower one. Each
// threshold is a ladder tap, a fixed share of the supply, plus the static
// offset of its comparator referred to the electrode.
module window(elec, hi, lo, vdd, vss, dvdd);
    inout elec, hi, lo, vdd, vss, dvdd;
    electrical elec, hi, lo, vdd, vss, dvdd;

    parameter real ladder_high = 28.0 / 55.0 from (0:1);
    parameter real ladder_low  = 27.0 / 55.0 from (0:1);
    parameter real offset_high = 0.0;
    parameter real offset_low  = 0.0;

    // Input span of a full output swing, and the output resistance
    parameter real gain_width  = 1e-4 from (0:inf);
    parameter real r_out       = 1e3 from (0:inf);

    real threshold_high, threshold_low;

    analog begin
        threshold_high = ladder_high * V(vdd, vss) + offset_high;
        threshold_low  = ladder_low  * V(vdd, vss) + offset_low;

        I(hi, vss) <+ (V(hi, vss) - V(dvdd, vss) * 0.5
                       * (1.0 + tanh((V(elec, vss) - threshold_high) / gain_width))) / r_out;
        I(lo, vss) <+ (V(lo, vss) - V(dvdd, vss) * 0.5
                       * (1.0 + tanh((threshold_low - V(elec, vss)) / gain_width))) / r_out;
    end
endmodule
