channel transfer from 1 to 150 fC
.include $ROOT/benches/fixture.inc
Vdd vdd 0 {vdd}

* Electron charge steps of 1, 2, 5, 10, 20, 50 and 75 fC through Ctest, 60 us
* apart, then 100 and 150 fC. The source returns to 1.0 V between groups at
* about 1 nA, under the 2.6 nA that Mf can carry. Ctest follows the cap
* corner, so the steps are scaled by s until they deliver the named charge.
.param s=1
Vcal calsrc 0 dc 1.0 ac 1 PWL(0 1.0
+ 20u 1.0 20.005u {1.0 - 0.005*s}
+ 80u {1.0 - 0.005*s} 80.005u {1.0 - 0.015*s}
+ 140u {1.0 - 0.015*s} 140.005u {1.0 - 0.04*s}
+ 200u {1.0 - 0.04*s} 200.005u {1.0 - 0.09*s}
+ 260u {1.0 - 0.09*s} 260.005u {1.0 - 0.19*s}
+ 320u {1.0 - 0.19*s} 320.005u {1.0 - 0.44*s}
+ 380u {1.0 - 0.44*s} 380.005u {1.0 - 0.815*s}
+ 440u {1.0 - 0.815*s} 610u 1.0
+ 640u 1.0 640.005u {1.0 - 0.5*s}
+ 700u {1.0 - 0.5*s} 800u 1.0
+ 830u 1.0 830.005u {1.0 - 0.75*s})

.control
* stop unless the operating point is a working channel, because a failed
* one turns silently into a transient one
op
if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02
  echo "operating point is not a working channel"
  quit 1
end

* Ctest as simulated at this corner, from its admittance into the virtual
* ground at 1 kHz, and the step scale that delivers 1 fC per 5 mV
ac lin 1 1k 1k
let ctest = abs(imag(i(vcal))) / (2 * pi * 1e3)
print ctest > channel_ctest.txt
let s = 1e-15 / (0.005 * ctest)
print s
alterparam s = $&s
reset

* Tighten the error control so that the 1 fC pulses, a few millivolts on a
* 0.4 V level, are integrated as closely as the large ones, and let the step
* grow between pulses
option reltol=1e-5 trtol=1
save v(calsrc) v(out) v(xchan.csa_out) v(bl)
tran 1n 890u 0 50n
* stop unless the transient starts from the same working channel, because a
* failed transient operating point falls back to a start from zero
if abs(v(out)[0] - v(bl)[0]) > 0.02
  echo "transient does not start from a working channel"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(calsrc) v(out) v(xchan.csa_out)
.endc
.end
