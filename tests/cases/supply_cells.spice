* cells for the supply meter tests
.subckt amp in out vdd vss
R1 vdd out 10k
R2 out vss 10k
.ends amp

.subckt net a b
+ vss
C1 a b 1p
.ends net

.subckt ref vdd vss ref
R1 vdd ref 10k
R2 ref vss 10k
.ends ref
