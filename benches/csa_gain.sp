csa open-loop gain in the closed channel

.include $ROOT/benches/leaves.inc
.include $ROOT/benches/fixture.inc
Vdd vdd 0 {vdd}
Vcal calsrc 0 dc 0.9 ac 1

.control
* stop unless the operating point is a working channel, because a failed
* one turns silently into a transient one
op
if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02
  echo "operating point is not a working channel"
  quit 1
end
print v(in) v(xchan.csa_out) v(bl) v(xchan.vfb)

* gain of csa_out against its own input node at 10 Hz
ac lin 1 10 10
let gain_db = db(mag(v(xchan.csa_out) / v(in)))
print gain_db
.endc
.end
