// ==============================================================================
// cascode_amp.va  Regulated-cascode op-amp as it shapes a phase
// ==============================================================================

`include "disciplines.vams"

// drive is the share of the DAC current that reaches the electrode, 0 to 1.
// An internal state slews from 0 to 1 in t_ramp + |t_delay| after each edge
// of on, and rests a margin beyond either end. The current follows t_ramp of
// that swing, so a phase starts late by t_delay when it is positive and ends
// late by -t_delay when it is negative. A phase therefore carries the charge
// of a clean pulse shortened by t_delay, and both edges are ramps of t_ramp.
module cascode_amp(on, drive, vss, dvdd);
    inout on, drive, vss, dvdd;
    electrical on, drive, vss, dvdd;
    electrical state;

    parameter real t_delay     = 0.0;
    parameter real t_ramp      = 50e-9 from (0:inf);
    parameter real logic_width = 0.02 from (0:inf);

    // Rest of the state beyond its swing, and the rounding of its corners
    parameter real margin      = 0.05 from (0:0.5);
    parameter real softness    = 0.01 from (0:0.1);

    // Rounding of the current's corners, as a share of its ramp
    parameter real rounding    = 0.002 from (0:0.1);

    // Capacitance of the state node, which only scales its currents
    parameter real c_state     = 1e-12 from (0:inf);

    real enable, t_slew, x_low, x_high, position, share;

    analog function real soft_ramp;
        input u, w;
        real u, w;
        if (u > 0.0)
            soft_ramp = u + w * ln(1.0 + exp(-u / w));
        else
            soft_ramp = w * ln(1.0 + exp(u / w));
    endfunction

    analog begin
        enable = 0.5 * (1.0 + tanh((V(on, vss) - 0.5 * V(dvdd, vss)) / logic_width));

        // Swing of the state, and the part of it that the current follows
        if (t_delay > 0.0) begin
            t_slew = t_ramp + t_delay;
            x_low  = t_delay / t_slew;
        end else begin
            t_slew = t_ramp - t_delay;
            x_low  = 0.0;
        end
        x_high = x_low + t_ramp / t_slew;

        // Slew-limited state
        I(state, vss) <+ c_state * ddt(V(state, vss));
        I(state, vss) <+ -c_state * tanh((enable * (1.0 + 2.0 * margin) - margin
                                          - V(state, vss)) / softness) / t_slew;

        // Share of the current
        position = (V(state, vss) - x_low) / (x_high - x_low);
        share    = soft_ramp(position, rounding) - soft_ramp(position - 1.0, rounding);
        V(drive, vss) <+ share;
    end
endmodule
