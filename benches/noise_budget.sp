noise budget of out - bl at 5 pF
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

* Integrate every generator over the band of the enc bench. KLU must stay
* off, because it breaks .noise.
noise v(out,bl) vcal dec 20 100 5g 1
setplot noise2
print all > noise_budget_totals.txt
.endc
.end
