equivalent noise charge at 5 pF
.include $ROOT/benches/leaves.inc
.include $ROOT/benches/fixture.inc
Vdd vdd 0 {vdd}

* 1 fC of electrons at 5 us for the peak per electron
Vcal calsrc 0 dc 0.9 ac 1 PWL(0 0.9 5u 0.9 5.005u 0.895)

.control
* stop unless the operating point is a working channel, because a failed
* one turns silently into a transient one
op
if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02
  echo "operating point is not a working channel"
  quit 1
end

* detector and Ctest as simulated, Ctest from its admittance into the
* virtual ground at 1 kHz
ac lin 1 1k 1k
let cdet = @cdet[capacitance]
let ctest = abs(imag(i(vcal))) / (2 * pi * 1e3)
print cdet ctest > enc_capacitors.txt

* The next stage takes out against bl, so the noise is that of out - bl,
* integrated to well past the shaper OTA's unity-gain frequency
noise v(out,bl) vcal dec 20 100 5g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata enc_noise.dat onoise_spectrum

* peak of the test charge, with the error control tightened for a pulse of
* about 1 mV on a 0.4 V level
option reltol=1e-5 trtol=1
tran 1n 8u 0 2n
* stop unless the transient starts from the same working channel, because a
* failed transient operating point falls back to a start from zero
if abs(v(out)[0] - v(bl)[0]) > 0.02
  echo "transient does not start from a working channel"
  quit 1
end
wrdata enc_pulse.dat v(calsrc) v(out)
.endc
.end
