// r2r_dac8 behavioural model
//
// Written by hand. A structural R-2R ladder: seven rungs of R and eight legs of 2R, the 2R
// termination from node a0 to VREFL, each leg switched to VREFH or VREFL through its bit's switch
// resistance, and the ladder's capacitance lumped at its nodes. The unit resistance carries the
// first and second temperature coefficients of res_high_po about tnom. No mismatch, no glitch, no
// supply current of the drivers. The defaults are the tt values at 27 C and 3.3 V from the extracted
// block (python -m lusgen.views.model_params), and doc/model.md gives them at other corners.

`include "disciplines.vams"
`include "constants.vams"

module r2r_dac8(D0, D1, D2, D3, D4, D5, D6, D7, VREFH, VREFL, OUT, VDD, VSS);
    inout D0, D1, D2, D3, D4, D5, D6, D7, VREFH, VREFL, OUT, VDD, VSS;
    electrical D0, D1, D2, D3, D4, D5, D6, D7, VREFH, VREFL, OUT, VDD, VSS;

    // ladder nodes a0 to a6 (OUT is a7) and the switch end of each leg
    electrical a0, a1, a2, a3, a4, a5, a6;
    electrical p0, p1, p2, p3, p4, p5, p6, p7, pt;

    // unit resistance at tnom and its temperature coefficients (res_high_po)
    parameter real r_unit = 56790 from (0:inf);
    parameter real tnom = 30;
    parameter real tc1 = 0.514e-3;
    parameter real tc2 = 0.122e-5;

    // switch resistance of each bit to VREFH and to VREFL, and of the termination's gate
    parameter real ron_h0 = 4694 from (0:inf);
    parameter real ron_l0 = 4379 from (0:inf);
    parameter real ron_h1 = 2331 from (0:inf);
    parameter real ron_l1 = 2197 from (0:inf);
    parameter real ron_h2 = 1125 from (0:inf);
    parameter real ron_l2 = 1086 from (0:inf);
    parameter real ron_h3 = 550.8 from (0:inf);
    parameter real ron_l3 = 535.3 from (0:inf);
    parameter real ron_h4 = 275.4 from (0:inf);
    parameter real ron_l4 = 263.7 from (0:inf);
    parameter real ron_h5 = 137.7 from (0:inf);
    parameter real ron_l5 = 131.9 from (0:inf);
    parameter real ron_h6 = 68.85 from (0:inf);
    parameter real ron_l6 = 65.93 from (0:inf);
    parameter real ron_h7 = 34.43 from (0:inf);
    parameter real ron_l7 = 32.95 from (0:inf);
    parameter real ron_t = 4379 from (0:inf);

    // capacitance of each ladder node and of each leg's switch end to VSS
    parameter real c_node = 96.93e-15 from [0:inf);
    parameter real c_leg = 97.12e-15 from [0:inf);

    // data input to leg: delay and edge of the break-before-make driver
    parameter real t_delay = 1.3e-9 from [0:inf);
    parameter real t_edge = 1e-9 from (0:inf);

    real r, dt, half;
    real s0, s1, s2, s3, s4, s5, s6, s7;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        r = r_unit * (1 + tc1 * dt + tc2 * dt * dt);
        half = V(VDD, VSS) / 2;

        // bits, high above half of VDD
        s0 = transition(V(D0, VSS) > half ? 1.0 : 0.0, t_delay, t_edge);
        s1 = transition(V(D1, VSS) > half ? 1.0 : 0.0, t_delay, t_edge);
        s2 = transition(V(D2, VSS) > half ? 1.0 : 0.0, t_delay, t_edge);
        s3 = transition(V(D3, VSS) > half ? 1.0 : 0.0, t_delay, t_edge);
        s4 = transition(V(D4, VSS) > half ? 1.0 : 0.0, t_delay, t_edge);
        s5 = transition(V(D5, VSS) > half ? 1.0 : 0.0, t_delay, t_edge);
        s6 = transition(V(D6, VSS) > half ? 1.0 : 0.0, t_delay, t_edge);
        s7 = transition(V(D7, VSS) > half ? 1.0 : 0.0, t_delay, t_edge);

        // rungs
        I(a0, a1) <+ V(a0, a1) / r;
        I(a1, a2) <+ V(a1, a2) / r;
        I(a2, a3) <+ V(a2, a3) / r;
        I(a3, a4) <+ V(a3, a4) / r;
        I(a4, a5) <+ V(a4, a5) / r;
        I(a5, a6) <+ V(a5, a6) / r;
        I(a6, OUT) <+ V(a6, OUT) / r;

        // legs and termination
        I(p0, a0) <+ V(p0, a0) / (2 * r);
        I(p1, a1) <+ V(p1, a1) / (2 * r);
        I(p2, a2) <+ V(p2, a2) / (2 * r);
        I(p3, a3) <+ V(p3, a3) / (2 * r);
        I(p4, a4) <+ V(p4, a4) / (2 * r);
        I(p5, a5) <+ V(p5, a5) / (2 * r);
        I(p6, a6) <+ V(p6, a6) / (2 * r);
        I(p7, OUT) <+ V(p7, OUT) / (2 * r);
        I(pt, a0) <+ V(pt, a0) / (2 * r);
        I(pt, VREFL) <+ V(pt, VREFL) / ron_t;

        // switches
        I(p0, VREFH) <+ V(p0, VREFH) * s0 / ron_h0;
        I(p0, VREFL) <+ V(p0, VREFL) * (1 - s0) / ron_l0;
        I(p1, VREFH) <+ V(p1, VREFH) * s1 / ron_h1;
        I(p1, VREFL) <+ V(p1, VREFL) * (1 - s1) / ron_l1;
        I(p2, VREFH) <+ V(p2, VREFH) * s2 / ron_h2;
        I(p2, VREFL) <+ V(p2, VREFL) * (1 - s2) / ron_l2;
        I(p3, VREFH) <+ V(p3, VREFH) * s3 / ron_h3;
        I(p3, VREFL) <+ V(p3, VREFL) * (1 - s3) / ron_l3;
        I(p4, VREFH) <+ V(p4, VREFH) * s4 / ron_h4;
        I(p4, VREFL) <+ V(p4, VREFL) * (1 - s4) / ron_l4;
        I(p5, VREFH) <+ V(p5, VREFH) * s5 / ron_h5;
        I(p5, VREFL) <+ V(p5, VREFL) * (1 - s5) / ron_l5;
        I(p6, VREFH) <+ V(p6, VREFH) * s6 / ron_h6;
        I(p6, VREFL) <+ V(p6, VREFL) * (1 - s6) / ron_l6;
        I(p7, VREFH) <+ V(p7, VREFH) * s7 / ron_h7;
        I(p7, VREFL) <+ V(p7, VREFL) * (1 - s7) / ron_l7;

        // lumped capacitance
        I(a0, VSS) <+ c_node * ddt(V(a0, VSS));
        I(a1, VSS) <+ c_node * ddt(V(a1, VSS));
        I(a2, VSS) <+ c_node * ddt(V(a2, VSS));
        I(a3, VSS) <+ c_node * ddt(V(a3, VSS));
        I(a4, VSS) <+ c_node * ddt(V(a4, VSS));
        I(a5, VSS) <+ c_node * ddt(V(a5, VSS));
        I(a6, VSS) <+ c_node * ddt(V(a6, VSS));
        I(OUT, VSS) <+ c_node * ddt(V(OUT, VSS));
        I(p0, VSS) <+ c_leg * ddt(V(p0, VSS));
        I(p1, VSS) <+ c_leg * ddt(V(p1, VSS));
        I(p2, VSS) <+ c_leg * ddt(V(p2, VSS));
        I(p3, VSS) <+ c_leg * ddt(V(p3, VSS));
        I(p4, VSS) <+ c_leg * ddt(V(p4, VSS));
        I(p5, VSS) <+ c_leg * ddt(V(p5, VSS));
        I(p6, VSS) <+ c_leg * ddt(V(p6, VSS));
        I(p7, VSS) <+ c_leg * ddt(V(p7, VSS));
        I(pt, VSS) <+ c_leg * ddt(V(pt, VSS));
    end
endmodule
