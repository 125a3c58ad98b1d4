// hortune transconductor model

`include "constants.vams"
`include "disciplines.vams"

module hortune_gm(inp, inn, out, vss);
    inout inp, inn, out, vss;
    electrical inp, inn, out, vss;
    electrical mirror;

    // small-signal and large-signal transfer
    parameter real gm = 45e-6 from (0:inf);
    parameter real isat = 10e-6 from (0:inf);
    parameter real pole = 15e6 from (0:inf);

    // output conductance, zero current at vref
    parameter real ro = 2e6 from (0:inf);
    parameter real vref = 0.82;

    // capacitances to vss
    parameter real cinp = 0 from [0:inf);
    parameter real cinn = 0 from [0:inf);
    parameter real cout = 0 from [0:inf);

    // output current noise (A^2/Hz, and A^2 at 1 Hz)
    parameter real white = 0 from [0:inf);
    parameter real flicker = 0 from [0:inf);
    parameter real flicker_exp = 1 from (0:2];

    real current;

    analog begin
        current = isat * tanh(gm * V(inp, inn) / isat);

        // direct half into the output
        I(out, vss) <+ -0.5 * current;

        // mirrored half through the pole at the internal node, scaled by gm to hold volts
        I(mirror, vss) <+ gm * V(mirror, vss) - 0.5 * current;
        I(mirror, vss) <+ gm / (`M_TWO_PI * pole) * ddt(V(mirror, vss));
        I(out, vss) <+ -gm * V(mirror, vss);

        // output conductance
        I(out, vss) <+ (V(out, vss) - vref) / ro;

        // capacitances
        I(inp, vss) <+ cinp * ddt(V(inp, vss));
        I(inn, vss) <+ cinn * ddt(V(inn, vss));
        I(out, vss) <+ cout * ddt(V(out, vss));

        // output current noise
        I(out, vss) <+ white_noise(white, "white");
        I(out, vss) <+ flicker_noise(flicker, flicker_exp, "flicker");
    end
endmodule
