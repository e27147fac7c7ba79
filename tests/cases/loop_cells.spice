* Two-stage transconductor loop for the probe tests

.subckt stage in out
G1 0 out in 0 1m
* input load, which stays with the pin when net y is broken there
Rin in 0 20k
Cin in 0 0.5p
R1 out 0 100k
C1 out 0 1p
.ends stage

.subckt inverter in out
G1 out 0 in 0 1m
R1 out 0 10k
C1 out 0 2p
.ends inverter

.subckt loop top
Xforward y a stage
Xreturn a y inverter
Cy y 0 0.5p
Rtop top 0 1k
.ends loop
