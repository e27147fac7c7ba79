// Sarpik pole-zero network, behavioural

`include "disciplines.vams"
`include "constants.vams"

module sarpik_pz(a, b, ref);
    inout a, b, ref;
    electrical a, b, ref;

    parameter real c0 = 4e-12 from (0:inf);
    parameter integer copies = 8 from [1:inf);

    // Rpz: copies of the feedback MOS, so the law of sarpik_csa
    parameter real isat = 2.6e-9 from (0:inf);
    parameter real ut = 0.026 from (0:inf);
    parameter real ut_rev = 0.026 from (0:inf);

    real v, source;

    analog begin
        I(a, b) <+ ddt(c0 * V(a, b));

        // source b against its rest level ref, as for Mf
        v = V(a, b);
        source = exp(min(V(ref, b) / $vt, 40));
        if (v >= 0)
            I(a, b) <+ source * copies * isat * (1 - exp(-v / ut));
        else
            I(a, b) <+ source * copies * isat * ut_rev / ut * (1 - exp(min(-v / ut_rev, 40)));
    end
endmodule
