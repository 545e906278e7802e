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
