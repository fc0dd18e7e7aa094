// booquad loop model

`include "constants.vams"
`include "disciplines.vams"

module booquad(inp, inn, bp_p, bp_n, lp_p, lp_n, vcm);
    inout inp, inn, bp_p, bp_n, lp_p, lp_n, vcm;
    electrical inp, inn, bp_p, bp_n, lp_p, lp_n, vcm;

    // gm1, gm3 and gm4, differential output current over differential input
    parameter real gm = 200e-6 from (0:inf);
    parameter real a3 = 0.0;
    // output conductance of one transconductor output, per side
    parameter real go = 0.5e-6 from (0:inf);
    parameter real gm2 = 283e-6 from [0:inf);
    // capacitance per side of node 1 and node 2
    parameter real c1 = 32e-12 from (0:inf);
    parameter real c2 = 32e-12 from (0:inf);
    // input-referred noise of one gm cell, differential, and its flicker corner
    parameter real noise_white = 0.0 from [0:inf);
    parameter real noise_corner = 0.0 from [0:inf);

    real vin, v1, v2, i1, i2, i3, i4, power;

    analog begin
        vin = V(inp, inn);
        v1 = V(bp_p, bp_n);
        v2 = V(lp_p, lp_n);

        // transconductors, third order at each input
        i1 = gm * (vin - a3 * vin * vin * vin);
        i3 = gm * (v1 - a3 * v1 * v1 * v1);
        i4 = gm * (v2 - a3 * v2 * v2 * v2);
        i2 = gm2 * v1;

        // node 1: gm1 in, gm2 and gm4 back, three outputs
        I(vcm, bp_p) <+ 0.5 * (i1 - i2 - i4);
        I(vcm, bp_n) <+ -0.5 * (i1 - i2 - i4);
        I(bp_p, vcm) <+ 3.0 * go * V(bp_p, vcm) + c1 * ddt(V(bp_p, vcm));
        I(bp_n, vcm) <+ 3.0 * go * V(bp_n, vcm) + c1 * ddt(V(bp_n, vcm));

        // node 2: gm3 in, one output
        I(vcm, lp_p) <+ 0.5 * i3;
        I(vcm, lp_n) <+ -0.5 * i3;
        I(lp_p, vcm) <+ go * V(lp_p, vcm) + c2 * ddt(V(lp_p, vcm));
        I(lp_n, vcm) <+ go * V(lp_n, vcm) + c2 * ddt(V(lp_n, vcm));

        // noise of gm1 and gm4 into node 1, gm3 into node 2
        // A current i between the two sides moves the differential node by 2i, so each
        // source carries a quarter of gm^2 times the input density.
        power = 0.25 * gm * gm * noise_white * noise_white;
        I(bp_p, bp_n) <+ white_noise(power, "gm1") + flicker_noise(power * noise_corner, 1.0, "gm1");
        I(bp_p, bp_n) <+ white_noise(power, "gm4") + flicker_noise(power * noise_corner, 1.0, "gm4");
        I(lp_p, lp_n) <+ white_noise(power, "gm3") + flicker_noise(power * noise_corner, 1.0, "gm3");
    end
endmodule
