* Leaf blocks of the channel

* signoff drops the copies of the cells that it supplies, so a
* configuration that lists only the drawn core simulates its extracted
* netlist inside the schematic channel
.include $ROOT/build/csa.spice
.include $ROOT/build/csa_ref.spice
.include $ROOT/build/pz.spice
.include $ROOT/build/shaper.spice
.include $ROOT/build/baseline.spice
.include $ROOT/build/bias.spice
