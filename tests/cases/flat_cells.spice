* Flat CSA core in the form of an extracted netlist, devices renumbered

.subckt csa vdd vss in csa_out vfb pg
X0 vss in fold vss sg13_lv_nmos w=10u l=0.13u ng=25
+ ad=0 as=0 pd=0 ps=0
X1 fold pg vdd vdd sg13_lv_pmos w=9.575u l=0.8u ng=16
X2 vdd pg fold vdd sg13_lv_pmos w=9.575u l=0.8u ng=16
X3 csa_out g3 fold fold sg13_lv_pmos w=10u l=0.85u ng=25
X4 src4 g4 csa_out vss sg13_lv_nmos w=10u l=1u ng=40
X5 in vfb csa_out vss sg13_lv_nmos w=0.5u l=2u ng=1
M6 xn fa vss vss sg13_lv_nmos w = 5.5u l = 0.13u ng = 2
X7 csa_out in cap_cmim w=18.25u l=18.25u
X8 fold in vss vss sg13_lv_nmos w=10u l=0.13u
X9 fold pg vdd vdd sg13_lv_pmos w=7.5u l=0.5u
C0 in vss 40f
C1 fold vss 60f
.ends

.subckt shaper vdd vss vg bl
X0 ga vg tail vss sg13_lv_nmos w=10u l=0.5u ng=40
X1 gb bl tail vss sg13_lv_nmos w=10u l=0.5u ng=40
.ends
