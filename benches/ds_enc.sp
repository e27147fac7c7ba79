equivalent noise charge against detector capacitance
.include $ROOT/benches/fixture.inc
Vdd vdd 0 {vdd}

* 1 fC of electrons at 2.1 us for the peak per electron, after 2 us of
* baseline
Vcal calsrc 0 dc 0.9 ac 1 PWL(0 0.9 2.1u 0.9 2.105u 0.895)

.control
let index = 0
foreach detector 2p 3p 5p 7p 10p 15p
  alterparam cdet = $detector
  reset
  let index = index + 1
  set point = "$&index"

  * stop unless the operating point is a working channel, because a failed
  * one turns silently into a transient one
  op
  if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02
    echo "operating point is not a working channel at cdet $detector"
    quit 1
  end

  * detector and Ctest as simulated
  ac lin 1 1k 1k
  let cdet = @cdet[capacitance]
  let ctest = abs(imag(i(vcal))) / (2 * pi * 1e3)
  print cdet ctest > enc_capacitors_{$point}.txt

  * noise of out - bl, integrated to well past the shaper OTA's unity-gain
  * frequency
  noise v(out,bl) vcal dec 20 100 5g
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata enc_noise_{$point}.dat onoise_spectrum

  * peak of the test charge, with the error control tightened for a pulse
  * of about 1 mV on a 0.4 V level
  option reltol=1e-5 trtol=1
  tran 1n 4.2u 0 2n
  wrdata enc_pulse_{$point}.dat v(calsrc) v(out)
  destroy all
end
.endc
.end
