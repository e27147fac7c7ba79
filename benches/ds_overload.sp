recovery from ten times full scale
.include $ROOT/benches/fixture.inc
Vdd vdd 0 {vdd}

* 1 pC of electrons at 80 us, a 0.5 V fall through 2 pF from 50 Ohm. The
* detector is cut to 3 pF for this bench, so the input still sees 5 pF.
Vinj injsrc 0 dc 1.1 PWL(0 1.1 80u 1.1 80.005u 0.6)
Rinj injsrc inj 50
Cinj inj in 2p

* 10 fC through Ctest at 5 us, before the overload, and again at follow,
* scaled by s until Ctest delivers the named charge at this corner. The
* source stays down after each step, because a return faster than Mf can
* carry would itself disturb the channel. The overload comes late enough
* for csa_out to have settled after the first pulse at every corner.
.param s=1 follow=480u
Vcal calsrc 0 dc 0.9 ac 1 PWL(0 0.9 5u 0.9 5.005u {0.9 - 0.05*s}
+ {follow} {0.9 - 0.05*s} {follow + 5n} {0.9 - 0.1*s})

.control
alterparam cdet = 3p
reset

* stop unless the operating point is a working channel, because a failed
* one turns silently into a transient one
op
if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02
  echo "operating point is not a working channel"
  quit 1
end

* Ctest as simulated at this corner, from its admittance into the virtual
* ground at 1 kHz, and the step scale that delivers 10 fC per 50 mV
ac lin 1 1k 1k
let ctest = abs(imag(i(vcal))) / (2 * pi * 1e3)
let cdet = @cdet[capacitance]
let cinj = @cinj[capacitance]
print ctest cdet cinj > overload_capacitors.txt
let s = 1e-15 / (0.005 * ctest)
alterparam s = $&s
reset

* overload, then 10 fC once the channel has recovered
option reltol=1e-5 trtol=1
save v(calsrc) v(injsrc) v(out) v(xchan.csa_out)
tran 2n 500u 0 100n
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(calsrc) v(injsrc) v(out) v(xchan.csa_out)

* 10 fC 50 us after the overload, while csa_out is still on its way back
alterparam follow = 130u
reset
option reltol=1e-5 trtol=1
tran 2n 140u 0 100n
wrdata overload_early.dat v(calsrc) v(injsrc) v(out) v(xchan.csa_out)
.endc
.end
