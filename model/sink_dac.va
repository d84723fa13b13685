// ==============================================================================
// sink_dac.va  Sink DAC with its regulated cascode
// ==============================================================================

`include "disciplines.vams"

module sink_dac(out, vss, dvdd, drive, b0, b1, b2, b3, b4, b5);
    inout out, vss, dvdd, drive, b0, b1, b2, b3, b4, b5;
    electrical out, vss, dvdd, drive, b0, b1, b2, b3, b4, b5;
    electrical hold0, hold1, hold2, hold3, hold4, hold5;

    // Bit currents at v_nominal
    parameter real i_bit0     = 2e-6;
    parameter real i_bit1     = 4e-6;
    parameter real i_bit2     = 8e-6;
    parameter real i_bit3     = 16e-6;
    parameter real i_bit4     = 32e-6;
    parameter real i_bit5     = 64e-6;

    // Output conductance of the regulated cascode, as a share of the current a volt
    parameter real compliance = 0.0;
    parameter real v_nominal  = 1.65;

    // Input thresholds at half of dvdd, over a width in volts
    parameter real logic_width = 0.02 from (0:inf);

    // The logic clears the bits with on at a phase end, so each bit is held
    // for half of t_hold and then ramps down over t_hold. The share from the
    // op-amp ends the phase well before.
    parameter real t_hold      = 200e-9 from (0:inf);
    parameter real c_state     = 1e-12 from (0:inf);
    parameter real softness    = 0.01 from (0:0.1);
    parameter real rounding    = 0.002 from (0:0.1);

    real level, code_current;

    analog function real logic_level;
        input v, threshold, span;
        real v, threshold, span;
        logic_level = 0.5 * (1.0 + tanh((v - threshold) / span));
    endfunction

    analog function real soft_ramp;
        input u, w;
        real u, w;
        if (u > 0.0)
            soft_ramp = u + w * ln(1.0 + exp(-u / w));
        else
            soft_ramp = w * ln(1.0 + exp(u / w));
    endfunction

    analog function real held;
        input u, w;
        real u, w;
        held = soft_ramp(u, w) - soft_ramp(u - 1.0, w);
    endfunction

    analog begin
        level = 0.5 * V(dvdd, vss);

        // Held bits
        I(hold0, vss) <+ c_state * ddt(V(hold0, vss));
        I(hold0, vss) <+ -c_state * tanh((2.0 * logic_level(V(b0, vss), level, logic_width) - 0.5
                                     - V(hold0, vss)) / softness) / t_hold;
        I(hold1, vss) <+ c_state * ddt(V(hold1, vss));
        I(hold1, vss) <+ -c_state * tanh((2.0 * logic_level(V(b1, vss), level, logic_width) - 0.5
                                     - V(hold1, vss)) / softness) / t_hold;
        I(hold2, vss) <+ c_state * ddt(V(hold2, vss));
        I(hold2, vss) <+ -c_state * tanh((2.0 * logic_level(V(b2, vss), level, logic_width) - 0.5
                                     - V(hold2, vss)) / softness) / t_hold;
        I(hold3, vss) <+ c_state * ddt(V(hold3, vss));
        I(hold3, vss) <+ -c_state * tanh((2.0 * logic_level(V(b3, vss), level, logic_width) - 0.5
                                     - V(hold3, vss)) / softness) / t_hold;
        I(hold4, vss) <+ c_state * ddt(V(hold4, vss));
        I(hold4, vss) <+ -c_state * tanh((2.0 * logic_level(V(b4, vss), level, logic_width) - 0.5
                                     - V(hold4, vss)) / softness) / t_hold;
        I(hold5, vss) <+ c_state * ddt(V(hold5, vss));
        I(hold5, vss) <+ -c_state * tanh((2.0 * logic_level(V(b5, vss), level, logic_width) - 0.5
                                     - V(hold5, vss)) / softness) / t_hold;

        code_current = i_bit0 * held(V(hold0, vss), rounding)
                     + i_bit1 * held(V(hold1, vss), rounding)
                     + i_bit2 * held(V(hold2, vss), rounding)
                     + i_bit3 * held(V(hold3, vss), rounding)
                     + i_bit4 * held(V(hold4, vss), rounding)
                     + i_bit5 * held(V(hold5, vss), rounding);

        I(out, vss) <+ V(drive, vss) * code_current
                       * (1.0 + compliance * (V(out, vss) - v_nominal));
    end
endmodule
