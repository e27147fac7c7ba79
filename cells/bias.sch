v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror tree} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} 180 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} 320 -60 0 0 {name=p3 lab=ibias}
C {iopin.sym} 460 -60 0 0 {name=p4 lab=ib_csa_n}
C {iopin.sym} 600 -60 0 0 {name=p5 lab=ib_csa_p}
C {iopin.sym} 740 -60 0 0 {name=p6 lab=ib_sh}
C {iopin.sym} 880 -60 0 0 {name=p7 lab=ib_bl}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MN0C
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 90 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 150 2 0 {name=l3 sig_type=std_logic lab=n0}
C {lab_pin.sym} 120 120 2 0 {name=l4 sig_type=std_logic lab=vss}
T {cascode diode, gate of every NMOS cascode} 210 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=MN0
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 90 2 0 {name=l5 sig_type=std_logic lab=n0}
C {lab_pin.sym} 600 120 0 0 {name=l6 sig_type=std_logic lab=n0}
C {lab_pin.sym} 640 150 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 120 2 0 {name=l8 sig_type=std_logic lab=vss}
T {input diode 10 uA, stacked outputs: long NMOS lose 10 % over 0.3 V of Vds} 730 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 120 0 0 {name=RFN
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1140 90 3 0 {name=l9 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1140 150 1 0 {name=l10 sig_type=std_logic lab=n0f}
T {100 kOhm, filters the NMOS gate line} 1250 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 120 0 0 {name=CFN
l=2u
w=110u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 90 2 0 {name=lCFNd sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 120 0 0 {name=lCFNg sig_type=std_logic lab=n0f}
C {lab_pin.sym} 1680 150 2 0 {name=lCFNs sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 120 2 0 {name=lCFNb sig_type=std_logic lab=vss}
T {2 pF NMOS gate in inversion at 0.22 to 0.34 V, 1.8 to 2.0 pF, corner near 800 kHz} 1770 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 120 0 0 {name=MN1
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 90 2 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2160 120 0 0 {name=l14 sig_type=std_logic lab=n0f}
C {lab_pin.sym} 2200 150 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 120 2 0 {name=l16 sig_type=std_logic lab=vss}
T {10 uA into the PMOS diode} 2290 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 120 0 0 {name=MN1C
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 90 2 0 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2680 120 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2720 150 2 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2720 120 2 0 {name=l20 sig_type=std_logic lab=vss}
T {cascode, holds MN1 at the diode's Vds} 2810 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 380 0 0 {name=MN2
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 350 2 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 80 380 0 0 {name=l22 sig_type=std_logic lab=n0f}
C {lab_pin.sym} 120 410 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 380 2 0 {name=l24 sig_type=std_logic lab=vss}
T {10 uA from the CSA's PMOS diode} 210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 380 0 0 {name=MN2C
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 350 2 0 {name=l25 sig_type=std_logic lab=ib_csa_p}
C {lab_pin.sym} 600 380 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 410 2 0 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 640 380 2 0 {name=l28 sig_type=std_logic lab=vss}
T {cascode, 0.5 % down to 0.4 V at the pin} 730 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 380 0 0 {name=MP0
l=4u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 410 2 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1120 380 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1160 350 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 380 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS diode 10 uA, L 4 um: outputs move 1 % over 0.45 V of Vsd; four fingers for a low Vsg, so MN1C stays saturated at slow} 1250 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 380 0 0 {name=RFP
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1660 350 3 0 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1660 410 1 0 {name=l34 sig_type=std_logic lab=pbf}
T {100 kOhm, filters the PMOS gate line} 1770 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 380 0 0 {name=CFP
l=2u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 350 2 0 {name=lCFPd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 380 0 0 {name=lCFPg sig_type=std_logic lab=pbf}
C {lab_pin.sym} 2200 410 2 0 {name=lCFPs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 380 2 0 {name=lCFPb sig_type=std_logic lab=vdd}
T {2 pF PMOS gate to vdd in inversion at 0.42 to 0.55 V, 2.0 to 2.1 pF, gate follows supply steps} 2290 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 380 0 0 {name=MP1
l=4u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 410 2 0 {name=l37 sig_type=std_logic lab=ib_csa_n}
C {lab_pin.sym} 2680 380 0 0 {name=l38 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 2720 350 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 380 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {10 uA into the CSA's NMOS diode, copy of MP0} 2810 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MP2
l=4u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 670 2 0 {name=l41 sig_type=std_logic lab=ib_sh}
C {lab_pin.sym} 80 640 0 0 {name=l42 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 120 610 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 640 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {10 uA into the shaper's NMOS diode, copy of MP0} 210 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 640 0 0 {name=MP3
l=4u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 670 2 0 {name=l45 sig_type=std_logic lab=ib_bl}
C {lab_pin.sym} 600 640 0 0 {name=l46 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 640 610 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 640 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {10 uA into the baseline's NMOS diode, copy of MP0} 730 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 640 0 0 {name=CW_ibias
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1140 610 3 0 {name=l49 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1140 670 1 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 640 0 0 {name=CW_n0
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1660 610 3 0 {name=l51 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1660 670 1 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 640 0 0 {name=CW_n0f
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 2180 610 3 0 {name=l53 sig_type=std_logic lab=n0f}
C {lab_pin.sym} 2180 670 1 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 640 0 0 {name=CW_pb
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2700 610 3 0 {name=l55 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2700 670 1 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=CW_pbf
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 100 870 3 0 {name=l57 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 100 930 1 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 900 0 0 {name=CW_ib_csa_n
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 620 870 3 0 {name=l59 sig_type=std_logic lab=ib_csa_n}
C {lab_pin.sym} 620 930 1 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 900 0 0 {name=CW_ib_csa_p
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 1140 870 3 0 {name=l61 sig_type=std_logic lab=ib_csa_p}
C {lab_pin.sym} 1140 930 1 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 900 0 0 {name=CW_ib_sh
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 1660 870 3 0 {name=l63 sig_type=std_logic lab=ib_sh}
C {lab_pin.sym} 1660 930 1 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 900 0 0 {name=CW_ib_bl
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 2180 870 3 0 {name=l65 sig_type=std_logic lab=ib_bl}
C {lab_pin.sym} 2180 930 1 0 {name=l66 sig_type=std_logic lab=vss}
T {wire estimate: pad run to the input diode} 1200 680 0 0 0.2 0.2 {}
T {wire estimate: NMOS gate line} 1720 680 0 0 0.2 0.2 {}
T {wire estimate: filtered NMOS gate line} 2240 680 0 0 0.2 0.2 {}
T {wire estimate: PMOS gate line} 2760 680 0 0 0.2 0.2 {}
T {wire estimate: filtered PMOS gate line} 160 940 0 0 0.2 0.2 {}
T {wire estimate: output run to the csa} 680 940 0 0 0.2 0.2 {}
T {wire estimate: output run to the csa} 1200 940 0 0 0.2 0.2 {}
T {wire estimate: output run to the shaper} 1720 940 0 0 0.2 0.2 {}
T {wire estimate: output run to the baseline} 2240 940 0 0 0.2 0.2 {}
