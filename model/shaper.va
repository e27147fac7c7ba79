// Sarpik CR-RC shaper, behavioural

`include "disciplines.vams"
`include "constants.vams"

module sarpik_shaper(in, ref, out);
    inout in, ref, out;
    electrical in, ref, out;
    electrical rc, lag;

    // R0 into the virtual ground, and the feedback Rsh || Csh
    parameter real r0 = 15e3 from (0:inf);
    parameter real rsh = 22e3 from (0:inf);
    parameter real tau_rc = 60e-9 from (0:inf);

    // lag of the OTA's finite loop gain
    parameter real tau_lag = 5e-9 from (0:inf);

    // output floor
    parameter real out_floor = 0.2;
    parameter real corner = 0.01 from (0:inf);

    real lo, z;

    // ln(1 + exp(u)) without overflow
    analog function real softplus;
        input u;
        real u;
        softplus = max(u, 0) + ln(1 + exp(-abs(u)));
    endfunction

    analog begin
        // input current into the virtual ground
        I(in, ref) <+ V(in, ref) / r0;

        // feedback: tau_rc d(rc)/dt + rc = -rsh i
        I(rc) <+ V(rc) + rsh * V(in, ref) / r0;
        I(rc) <+ ddt(tau_rc * V(rc));

        // lag: tau_lag d(lag)/dt + lag = rc
        I(lag) <+ V(lag) - V(rc);
        I(lag) <+ ddt(tau_lag * V(lag));

        // output, soft above the floor
        lo = out_floor - V(ref);
        z = lo + corner * softplus((V(lag) - lo) / corner);
        V(out) <+ V(ref) + z;
    end
endmodule
