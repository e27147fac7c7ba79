// Sarpik CSA, behavioural

`include "disciplines.vams"
`include "constants.vams"

module sarpik_csa(in, out, ref);
    inout in, out, ref;
    electrical in, out, ref;

    // amplifier: gm into rout || cout, so that its load sets its gain as
    // in the folded cascode
    parameter real gm = 15e-3 from (0:inf);
    parameter real rout = 1e6 from (0:inf);
    parameter real cout = 1e-12 from (0:inf);

    // output swing
    parameter real out_floor = 0.3;
    parameter real out_ceiling = 0.8;
    parameter real corner = 0.01 from (0:inf);
    parameter real gclamp = 1.0 from (0:inf);

    // feedback capacitor
    parameter real cf = 0.5e-12 from (0:inf);

    // feedback MOS in weak inversion
    parameter real isat = 2.6e-9 from (0:inf);
    parameter real ut = 0.026 from (0:inf);
    parameter real ut_rev = 0.026 from (0:inf);

    real v, source;

    // ln(1 + exp(u)) without overflow
    analog function real softplus;
        input u;
        real u;
        softplus = max(u, 0) + ln(1 + exp(-abs(u)));
    endfunction

    analog begin
        // transconductance and the dominant pole rout cout
        I(ref, out) <+ gm * V(ref, in);
        I(out, ref) <+ V(out, ref) / rout;
        I(out, ref) <+ ddt(cout * V(out, ref));

        // swing: a soft clamp that takes the current beyond floor and ceiling
        I(out, ref) <+ gclamp * corner * (softplus((V(out) - out_ceiling) / corner)
                                          - softplus((out_floor - V(out)) / corner));

        // feedback capacitor
        I(out, in) <+ ddt(cf * V(out, in));

        // Mf: I_sat (1 - exp(-V/Ut)) in the signal direction, and the fitted
        // law with the same slope at zero the other way. Its gate is held, so
        // the current grows as exp(-dVs/(kT/q)) when its source, in, falls
        // below rest (ref).
        v = V(out, in);
        source = exp(min(V(ref, in) / $vt, 40));
        if (v >= 0)
            I(out, in) <+ source * isat * (1 - exp(-v / ut));
        else
            I(out, in) <+ source * isat * ut_rev / ut * (1 - exp(min(-v / ut_rev, 40)));
    end
endmodule
