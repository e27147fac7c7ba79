// Sarpik pole-zero network, behavioural

`include "disciplines.vams"
`include "constants.vams"

module sarpik_pz(a, b);
    inout a, b;
    electrical a, b;

    parameter real c0 = 4e-12 from (0:inf);
    parameter integer copies = 8 from [1:inf);

    // Rpz: copies of the feedback MOS, so the law of sarpik_csa
    parameter real isat = 2.6e-9 from (0:inf);
    parameter real ut = 0.026 from (0:inf);
    parameter real ut_rev = 0.026 from (0:inf);

    real v;

    analog begin
        I(a, b) <+ ddt(c0 * V(a, b));

        v = V(a, b);
        if (v >= 0)
            I(a, b) <+ copies * isat * (1 - exp(-v / ut));
        else
            I(a, b) <+ copies * isat * ut_rev / ut * (1 - exp(min(-v / ut_rev, 40)));
    end
endmodule
