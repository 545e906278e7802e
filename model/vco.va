// =============================================================================
// vco.va    behavioural regulated ring oscillator
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module vco(vctrl, out);
    input vctrl;
    output out;
    electrical vctrl, out;
    electrical vreg, phase;

    // tuning curve f0*exp(kappa*(vreg - v0)) / step**band
    parameter real f0     = 1.0e9   from (0:inf);
    parameter real v0     = 1.075;
    parameter real kappa  = 2.5     from (0:inf);
    parameter real step   = 1.12    from (0:inf);
    parameter real band   = 0       from [0:7];
    parameter real f_reg  = 50e6    from (0:inf);
    parameter real vhigh  = 1.8;
    parameter real sharp  = 20      from (0:inf);

    real frequency;

    analog begin
        // regulator pole, vreg follows vctrl
        I(vreg) <+ V(vreg) - V(vctrl);
        I(vreg) <+ ddt(V(vreg)) / (`M_TWO_PI * f_reg);

        // phase in cycles, held on a unit capacitor
        frequency = f0 * exp(kappa * (V(vreg) - v0)) / pow(step, band);
        I(phase) <+ ddt(V(phase));
        I(phase) <+ -frequency;

        // rising edge at every whole cycle
        V(out) <+ 0.5 * vhigh * (1 + tanh(sharp * sin(`M_TWO_PI * V(phase))));
    end
endmodule

// =============================================================================
// vco_banded: one tuning curve a band, band code on three logic inputs
// =============================================================================

// log f is quadratic in vreg about v0 in each band, so a fit through the three
// measured preset levels is exact. vreg is clamped to [v_low, v_high] in the
// curve, where the caller keeps it rising.
module vco_banded(vctrl, b0, b1, b2, out, rate);
    input vctrl, b0, b1, b2;
    output out, rate;
    electrical vctrl, b0, b1, b2, out, rate;
    electrical vreg, phase;

    parameter real v0      = 1.075;
    parameter real v_low   = 0.5;
    parameter real v_high  = 1.6;
    parameter real f_reg   = 50e6    from (0:inf);
    parameter real vhigh   = 1.8;
    parameter real sharp   = 20      from (0:inf);
    parameter real f0_0 = 1e9 from (0:inf);  parameter real kappa_0 = 2.5;  parameter real curve_0 = 0;
    parameter real f0_1 = 1e9 from (0:inf);  parameter real kappa_1 = 2.5;  parameter real curve_1 = 0;
    parameter real f0_2 = 1e9 from (0:inf);  parameter real kappa_2 = 2.5;  parameter real curve_2 = 0;
    parameter real f0_3 = 1e9 from (0:inf);  parameter real kappa_3 = 2.5;  parameter real curve_3 = 0;
    parameter real f0_4 = 1e9 from (0:inf);  parameter real kappa_4 = 2.5;  parameter real curve_4 = 0;
    parameter real f0_5 = 1e9 from (0:inf);  parameter real kappa_5 = 2.5;  parameter real curve_5 = 0;
    parameter real f0_6 = 1e9 from (0:inf);  parameter real kappa_6 = 2.5;  parameter real curve_6 = 0;
    parameter real f0_7 = 1e9 from (0:inf);  parameter real kappa_7 = 2.5;  parameter real curve_7 = 0;

    real code, f0, kappa, curve, dv, frequency;

    analog begin
        I(vreg) <+ V(vreg) - V(vctrl);
        I(vreg) <+ ddt(V(vreg)) / (`M_TWO_PI * f_reg);

        code = (V(b0) > vhigh / 2 ? 1 : 0) + (V(b1) > vhigh / 2 ? 2 : 0) + (V(b2) > vhigh / 2 ? 4 : 0);
        case (code)
            0: begin f0 = f0_0; kappa = kappa_0; curve = curve_0; end
            1: begin f0 = f0_1; kappa = kappa_1; curve = curve_1; end
            2: begin f0 = f0_2; kappa = kappa_2; curve = curve_2; end
            3: begin f0 = f0_3; kappa = kappa_3; curve = curve_3; end
            4: begin f0 = f0_4; kappa = kappa_4; curve = curve_4; end
            5: begin f0 = f0_5; kappa = kappa_5; curve = curve_5; end
            6: begin f0 = f0_6; kappa = kappa_6; curve = curve_6; end
            default: begin f0 = f0_7; kappa = kappa_7; curve = curve_7; end
        endcase

        dv = min(max(V(vreg), v_low), v_high) - v0;
        frequency = f0 * exp(kappa * dv + curve * dv * dv);
        I(phase) <+ ddt(V(phase));
        I(phase) <+ -frequency;

        V(out) <+ 0.5 * vhigh * (1 + tanh(sharp * sin(`M_TWO_PI * V(phase))));
        V(rate) <+ frequency * 1e-9;
    end
endmodule
