// Ampvane block models
`include "constants.vams"
`include "disciplines.vams"

// Odd polynomial y = a1 x + a3 x^3 + a5 x^5, held at its edge value outside the fitted range
`define ODD_POLY(y, x, a1, a3, a5, x_max) \
    if (x > x_max) x = x_max; \
    if (x < -x_max) x = -x_max; \
    y = a1 * x + a3 * x * x * x + a5 * x * x * x * x * x;

// LNA at the trimmed tank code
module ampvane_lna(rf_p, rf_n, tank_p, tank_n);
    inout rf_p, rf_n, tank_p, tank_n;
    electrical rf_p, rf_n, tank_p, tank_n;

    parameter real r_in = 50.0 from (0:inf);
    parameter real a1 = 5.0;
    parameter real a3 = 0.0;
    parameter real a5 = 0.0;
    parameter real x_max = 1.0 from (0:inf);
    parameter real r_out = 1.0 from (0:inf);

    real x, y;

    analog begin
        // input match, per side
        I(rf_p) <+ V(rf_p) / r_in;
        I(rf_n) <+ V(rf_n) / r_in;

        x = V(rf_p, rf_n);
        `ODD_POLY(y, x, a1, a3, a5, x_max)

        I(tank_p) <+ (V(tank_p) - 0.5 * y) / r_out;
        I(tank_n) <+ (V(tank_n) + 0.5 * y) / r_out;
    end
endmodule

// Tank tap and buffer
module ampvane_buffer(tank_p, tank_n, gate_p, gate_n);
    inout tank_p, tank_n, gate_p, gate_n;
    electrical tank_p, tank_n, gate_p, gate_n;

    parameter real a1 = 0.5;
    parameter real a3 = 0.0;
    parameter real a5 = 0.0;
    parameter real x_max = 1.0 from (0:inf);
    parameter real r_out = 1.0 from (0:inf);

    real x, y;

    analog begin
        x = V(tank_p, tank_n);
        `ODD_POLY(y, x, a1, a3, a5, x_max)

        I(gate_p) <+ (V(gate_p) - 0.5 * y) / r_out;
        I(gate_n) <+ (V(gate_n) + 0.5 * y) / r_out;
    end
endmodule

// Mixer and IF load
module ampvane_mixer(gate_p, gate_n, lo_p, lo_n, if_p, if_n);
    inout gate_p, gate_n, lo_p, lo_n, if_p, if_n;
    electrical gate_p, gate_n, lo_p, lo_n, if_p, if_n;
    electrical commutated, filtered;

    // transconductor
    parameter real g1 = 0.035;
    parameter real g3 = 0.0;
    parameter real g5 = 0.0;
    parameter real gate_max = 1.0 from (0:inf);

    // LO termination per side, and the differential LO peak at the pins that s = 1 stands for
    parameter real r_lo = 100.0 from (0:inf);
    parameter real lo_amp = 0.596 from (0:inf);

    // conversion and IF poles
    parameter real r_conv = 300.0;
    parameter real f_pole = 2.0e9 from (0:inf);

    // IF compression
    parameter real b3 = 0.0;
    parameter real b5 = 0.0;
    parameter real if_max = 2.0 from (0:inf);

    parameter real v_cm = 0.7;
    parameter real r_out = 1.0 from (0:inf);

    real v_gate, i_gate, s, x, y;

    analog begin
        I(lo_p) <+ V(lo_p) / r_lo;
        I(lo_n) <+ V(lo_n) / r_lo;

        v_gate = V(gate_p, gate_n);
        `ODD_POLY(i_gate, v_gate, g1, g3, g5, gate_max)

        // Two IF poles on one-ohm internal nodes (x + tau dx/dt = input) remove the sum
        // frequency near 9.7 GHz before the quad and IF compression acts.
        s = V(lo_p, lo_n) / lo_amp;
        I(commutated) <+ V(commutated) + ddt(V(commutated)) / (`M_TWO_PI * f_pole) - r_conv * s * i_gate;
        I(filtered) <+ V(filtered) + ddt(V(filtered)) / (`M_TWO_PI * f_pole) - V(commutated);

        x = V(filtered);
        `ODD_POLY(y, x, 1.0, b3, b5, if_max)

        I(if_p) <+ (V(if_p) - v_cm - 0.5 * y) / r_out;
        I(if_n) <+ (V(if_n) - v_cm + 0.5 * y) / r_out;
    end
endmodule
