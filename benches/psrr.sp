supply rejection at out against bl
.include $ROOT/benches/fixture.inc
Vcal calsrc 0 dc 0.9

* 10 mV supply step with a 1 ns edge at 5 us, and the small signal for .ac
.param vstep=0.01
Vdd vdd 0 dc {vdd} ac 1 PWL(0 {vdd} 5u {vdd} 5.001u {vdd + vstep})

.control
* stop unless the operating point is a working channel, because a failed
* one turns silently into a transient one
op
if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02
  echo "operating point is not a working channel"
  quit 1
end

* small-signal transfer from vdd to out - bl and to bl
ac dec 10 10 1g
let out_bl_db = db(v(out) - v(bl))
let bl_db = db(v(bl))
set wr_singlescale
set wr_vecnames
wrdata psrr_ac.dat out_bl_db bl_db

* step response of out - bl, with the error control tightened for a few
* millivolts on a 0.45 V level
option reltol=1e-5 trtol=1
save v(vdd) v(out) v(bl)
tran 1n 20u 0 10n
* stop unless the transient starts from the same working channel, because a
* failed transient operating point falls back to a start from zero
if abs(v(out)[0] - v(bl)[0]) > 0.02
  echo "transient does not start from a working channel"
  quit 1
end
let out_bl = v(out) - v(bl)
wrdata psrr_step.dat v(vdd) out_bl v(bl)
.endc
.end
