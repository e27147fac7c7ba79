v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Baseline and vfb reference} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} 40 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} 180 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} 320 -60 0 0 {name=p3 lab=bl}
C {iopin.sym} 460 -60 0 0 {name=p4 lab=vfb}
C {iopin.sym} 600 -60 0 0 {name=p5 lab=ibn}
C {iopin.sym} 740 -60 0 0 {name=p6 lab=vc1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MN0C
l=2u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 90 2 0 {name=l1 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 120 150 2 0 {name=l3 sig_type=std_logic lab=nr}
C {lab_pin.sym} 120 120 2 0 {name=l4 sig_type=std_logic lab=vss}
T {cascode diode, sets the common cascode gate; the size of the output cascodes, so that MN0 sits at their Vds} 210 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=MN0
l=2u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 90 2 0 {name=l5 sig_type=std_logic lab=nr}
C {lab_pin.sym} 600 120 0 0 {name=l6 sig_type=std_logic lab=n0}
C {lab_pin.sym} 640 150 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 120 2 0 {name=l8 sig_type=std_logic lab=vss}
T {input 10 uA at W/L 20, below 0.15 V of Vdsat at 85 C; its gate is RNB's drop under ibn, so its Vds is the outputs' near 0.18 V} 730 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 120 0 0 {name=MN1
l=2u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 90 2 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 120 0 0 {name=l10 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1160 150 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 120 2 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA through the Vx resistor, copy of MN0} 1250 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 120 0 0 {name=MN1C
l=2u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 90 2 0 {name=l13 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1640 120 0 0 {name=l14 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1680 150 2 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1680 120 2 0 {name=l16 sig_type=std_logic lab=vss}
T {cascode at W/L 40, 0.13 V of Vdsat at 85 C: MN1 and MN1C fit under vgc at slow} 1770 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 120 0 0 {name=MN2
l=2u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 90 2 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2160 120 0 0 {name=l18 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2200 150 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 120 2 0 {name=l20 sig_type=std_logic lab=vss}
T {10 uA for the PMOS source reference, copy of MN0} 2290 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 120 0 0 {name=MN2C
l=2u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 90 2 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2680 120 0 0 {name=l22 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2720 150 2 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2720 120 2 0 {name=l24 sig_type=std_logic lab=vss}
T {cascode, 1 % mirror error here is 1.3 % of replica current} 2810 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 380 0 0 {name=MN3
l=2u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 350 2 0 {name=l25 sig_type=std_logic lab=n3}
C {lab_pin.sym} 80 380 0 0 {name=l26 sig_type=std_logic lab=n0}
C {lab_pin.sym} 120 410 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 380 2 0 {name=l28 sig_type=std_logic lab=vss}
T {10 uA cascode share, the replica carries 50 - 10 uA; copy of MN0} 210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 380 0 0 {name=MN3C
l=2u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 350 2 0 {name=l29 sig_type=std_logic lab=vg}
C {lab_pin.sym} 600 380 0 0 {name=l30 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 640 410 2 0 {name=l31 sig_type=std_logic lab=n3}
C {lab_pin.sym} 640 380 2 0 {name=l32 sig_type=std_logic lab=vss}
T {cascode at W/L 40: MN3 and MN3C fit under vg = 0.33 V at fast} 730 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 380 0 0 {name=MN5
l=2u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 350 2 0 {name=l33 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1120 380 0 0 {name=l34 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1160 410 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 380 2 0 {name=l36 sig_type=std_logic lab=vss}
T {two fingers of MN0, 5 uA into the I_rep mirror} 1250 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 380 0 0 {name=MN5C
l=2u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 350 2 0 {name=l37 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 1640 380 0 0 {name=l38 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1680 410 2 0 {name=l39 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1680 380 2 0 {name=l40 sig_type=std_logic lab=vss}
T {four fingers of MN0C, same density} 1770 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 380 0 0 {name=MTA
l=2u
w=8.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 350 2 0 {name=l41 sig_type=std_logic lab=taila}
C {lab_pin.sym} 2160 380 0 0 {name=l42 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2200 410 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 380 2 0 {name=l44 sig_type=std_logic lab=vss}
T {tail 2 uA by ratio, 1.2 uA at typical in 2.2 um fingers; weak inversion, 0.2 V of Vds at fast} 2290 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 380 0 0 {name=MTB
l=2u
w=4.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 350 2 0 {name=l45 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 2680 380 0 0 {name=l46 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2720 410 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 380 2 0 {name=l48 sig_type=std_logic lab=vss}
T {tail 1 uA, half of MTA: less current noise into CL} 2810 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 640 0 0 {name=RX
w=1u
l=76.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 610 3 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 670 1 0 {name=l50 sig_type=std_logic lab=vx}
T {20 kOhm like the CSA, vx = vdd - 0.2 V} 210 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 640 0 0 {name=MPX
l=1u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 670 2 0 {name=l51 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 600 640 0 0 {name=l52 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 640 610 2 0 {name=l53 sig_type=std_logic lab=vx}
C {lab_pin.sym} 640 640 2 0 {name=l54 sig_type=std_logic lab=vdd}
T {level shift, matches MPC so that vd sits at vx; 30 um lifts vgc for MN1C} 730 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 640 0 0 {name=MPREF
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 670 2 0 {name=l55 sig_type=std_logic lab=na}
C {lab_pin.sym} 1120 640 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 610 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 640 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {source unit 10 uA, Vsd 0.15 V like its outputs} 1250 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 640 0 0 {name=MPCR
l=1u
w=34u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 670 2 0 {name=l59 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1640 640 0 0 {name=l60 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1680 610 2 0 {name=l61 sig_type=std_logic lab=na}
C {lab_pin.sym} 1680 640 2 0 {name=l62 sig_type=std_logic lab=vdd}
T {holds MPREF drain near vx; 34 um against 30 um of MPX puts na a few mV under vx, so MPREF and MPCR both clear Vdsat at fast} 1770 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 640 0 0 {name=MPS1
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 670 2 0 {name=l63 sig_type=std_logic lab=vd}
C {lab_pin.sym} 2160 640 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2200 610 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 640 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {source unit, 5 x 10 uA, Vsd 0.15 V matched to MPREF} 2290 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 640 0 0 {name=MPS2
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 670 2 0 {name=l67 sig_type=std_logic lab=vd}
C {lab_pin.sym} 2680 640 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 610 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 640 2 0 {name=l70 sig_type=std_logic lab=vdd}
T {source unit, 5 x 10 uA, Vsd 0.15 V matched to MPREF} 2810 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MPS3
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 930 2 0 {name=l71 sig_type=std_logic lab=vd}
C {lab_pin.sym} 80 900 0 0 {name=l72 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 870 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 900 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {source unit, 5 x 10 uA, Vsd 0.15 V matched to MPREF} 210 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 900 0 0 {name=MPS4
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 930 2 0 {name=l75 sig_type=std_logic lab=vd}
C {lab_pin.sym} 600 900 0 0 {name=l76 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 870 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 900 2 0 {name=l78 sig_type=std_logic lab=vdd}
T {source unit, 5 x 10 uA, Vsd 0.15 V matched to MPREF} 730 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 900 0 0 {name=MPS5
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 930 2 0 {name=l79 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1120 900 0 0 {name=l80 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 870 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 900 2 0 {name=l82 sig_type=std_logic lab=vdd}
T {source unit, 5 x 10 uA, Vsd 0.15 V matched to MPREF} 1250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 900 0 0 {name=MPC
l=1u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 930 2 0 {name=l83 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1640 900 0 0 {name=l84 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1680 870 2 0 {name=l85 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1680 900 2 0 {name=l86 sig_type=std_logic lab=vdd}
T {cascode at 10 uA, holds vd at vx within a few mV; matches MPX} 1770 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 900 0 0 {name=MR
l=0.13u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 870 2 0 {name=l87 sig_type=std_logic lab=dr}
C {lab_pin.sym} 2160 900 0 0 {name=l88 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 2200 930 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 900 2 0 {name=l90 sig_type=std_logic lab=vss}
T {7 um at 40 uA, M1's current density, drain at d1's level under MRC} 2290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 900 0 0 {name=CC
l=2u
w=240u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 870 2 0 {name=lCCd sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 900 0 0 {name=lCCg sig_type=std_logic lab=vg}
C {lab_pin.sym} 2720 930 2 0 {name=lCCs sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 900 2 0 {name=lCCb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1010 0 0 {name=CCB
l=2u
w=240u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 980 2 0 {name=lCCBd sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1010 0 0 {name=lCCBg sig_type=std_logic lab=vg}
C {lab_pin.sym} 2720 1040 2 0 {name=lCCBs sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1010 2 0 {name=lCCBb sig_type=std_logic lab=vss}
T {10 pF in two NMOS gates of 5.0 to 5.3 pF, in inversion at vg of 0.33 to 0.55 V; dominant pole: replica loop 70 deg at 8 MHz} 2810 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1160 0 0 {name=MA1
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1130 2 0 {name=l93 sig_type=std_logic lab=nma}
C {lab_pin.sym} 80 1160 0 0 {name=l94 sig_type=std_logic lab=vg}
C {lab_pin.sym} 120 1190 2 0 {name=l95 sig_type=std_logic lab=taila}
C {lab_pin.sym} 120 1160 2 0 {name=l96 sig_type=std_logic lab=vss}
T {L 2 um for low Vth, two 4 um fingers of the bl follower input; the low Vgs keeps MTA saturated at fast} 210 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1160 0 0 {name=MA2
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 1130 2 0 {name=l97 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 600 1160 0 0 {name=l98 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 640 1190 2 0 {name=l99 sig_type=std_logic lab=taila}
C {lab_pin.sym} 640 1160 2 0 {name=l100 sig_type=std_logic lab=vss}
T {inverting input, matches MA1} 730 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1160 0 0 {name=MA3
l=2u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1190 2 0 {name=l101 sig_type=std_logic lab=nma}
C {lab_pin.sym} 1120 1160 0 0 {name=l102 sig_type=std_logic lab=nma}
C {lab_pin.sym} 1160 1130 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1160 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {mirror load, two fingers of MB3} 1250 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1160 0 0 {name=MA4
l=2u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 1190 2 0 {name=l105 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 1640 1160 0 0 {name=l106 sig_type=std_logic lab=nma}
C {lab_pin.sym} 1680 1130 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1160 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {matches MA3} 1770 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2180 1160 0 0 {name=RF
w=0.5u
l=192u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2180 1130 3 0 {name=l109 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2180 1190 1 0 {name=l110 sig_type=std_logic lab=vgf}
T {100 kOhm, filter corner near 300 kHz} 2290 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1160 0 0 {name=CF
l=2u
w=270u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 1130 2 0 {name=lCFd sig_type=std_logic lab=vgf}
C {lab_pin.sym} 2680 1160 0 0 {name=lCFg sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1190 2 0 {name=lCFs sig_type=std_logic lab=vgf}
C {lab_pin.sym} 2720 1160 2 0 {name=lCFb sig_type=std_logic lab=vgf}
T {5 pF PMOS, gate on vss and source, drain and well on vgf, 4.9 to 5.8 pF in inversion; its 1.3 nA of gate current at fast, a third of an NMOS gate, drops 0.1 mV on RF} 2810 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1420 0 0 {name=MB1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1390 2 0 {name=l113 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 80 1420 0 0 {name=l114 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 120 1450 2 0 {name=l115 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 120 1420 2 0 {name=l116 sig_type=std_logic lab=vss}
T {half of MA1 at the same density, so systematic offsets cancel} 210 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1420 0 0 {name=MB2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 1390 2 0 {name=l117 sig_type=std_logic lab=bl}
C {lab_pin.sym} 600 1420 0 0 {name=l118 sig_type=std_logic lab=bl}
C {lab_pin.sym} 640 1450 2 0 {name=l119 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 640 1420 2 0 {name=l120 sig_type=std_logic lab=vss}
T {matches MB1} 730 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1420 0 0 {name=MB3
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1450 2 0 {name=l121 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1120 1420 0 0 {name=l122 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1160 1390 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1420 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {mirror load, half of MA3} 1250 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1420 0 0 {name=MB4
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 1450 2 0 {name=l125 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1640 1420 0 0 {name=l126 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1680 1390 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1420 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {matches MB3} 1770 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1420 0 0 {name=CL
l=0.5u
w=960u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 1390 2 0 {name=lCLd sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1420 0 0 {name=lCLg sig_type=std_logic lab=bl}
C {lab_pin.sym} 2200 1450 2 0 {name=lCLs sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1420 2 0 {name=lCLb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1530 0 0 {name=CLB
l=0.5u
w=960u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 1500 2 0 {name=lCLBd sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1530 0 0 {name=lCLBg sig_type=std_logic lab=bl}
C {lab_pin.sym} 2200 1560 2 0 {name=lCLBs sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1530 2 0 {name=lCLBb sig_type=std_logic lab=vss}
T {10 pF in two NMOS gates of 4.9 to 5.2 pF, follower dominant pole and noise limit. L of 0.5 um keeps the induced gate noise of the channel off bl, and 7.5 nA of gate current at fast moves bl by about 1 mV} 2290 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1420 0 0 {name=MPD
l=4u
w=60u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 1450 2 0 {name=l131 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2680 1420 0 0 {name=l132 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2720 1390 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1420 2 0 {name=l134 sig_type=std_logic lab=vdd}
T {I_rep mirror diode, 5 uA in thirty 2 um fingers} 2810 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1680 0 0 {name=MPO1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1710 2 0 {name=l135 sig_type=std_logic lab=so1}
C {lab_pin.sym} 80 1680 0 0 {name=l136 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 120 1650 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1680 2 0 {name=l138 sig_type=std_logic lab=vdd}
T {series unit of MPD, eight in series give 1/240: 20.8 nA} 210 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1680 0 0 {name=MPO2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 1710 2 0 {name=l139 sig_type=std_logic lab=so2}
C {lab_pin.sym} 600 1680 0 0 {name=l140 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 640 1650 2 0 {name=l141 sig_type=std_logic lab=so1}
C {lab_pin.sym} 640 1680 2 0 {name=l142 sig_type=std_logic lab=vdd}
T {series unit of MPD, eight in series give 1/240: 20.8 nA} 730 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1680 0 0 {name=MPO3
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1710 2 0 {name=l143 sig_type=std_logic lab=so3}
C {lab_pin.sym} 1120 1680 0 0 {name=l144 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 1160 1650 2 0 {name=l145 sig_type=std_logic lab=so2}
C {lab_pin.sym} 1160 1680 2 0 {name=l146 sig_type=std_logic lab=vdd}
T {series unit of MPD, eight in series give 1/240: 20.8 nA} 1250 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1680 0 0 {name=MPO4
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 1710 2 0 {name=l147 sig_type=std_logic lab=so4}
C {lab_pin.sym} 1640 1680 0 0 {name=l148 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 1680 1650 2 0 {name=l149 sig_type=std_logic lab=so3}
C {lab_pin.sym} 1680 1680 2 0 {name=l150 sig_type=std_logic lab=vdd}
T {series unit of MPD, eight in series give 1/240: 20.8 nA} 1770 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1680 0 0 {name=MPO5
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 1710 2 0 {name=l151 sig_type=std_logic lab=so5}
C {lab_pin.sym} 2160 1680 0 0 {name=l152 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2200 1650 2 0 {name=l153 sig_type=std_logic lab=so4}
C {lab_pin.sym} 2200 1680 2 0 {name=l154 sig_type=std_logic lab=vdd}
T {series unit of MPD, eight in series give 1/240: 20.8 nA} 2290 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1680 0 0 {name=MPO6
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 1710 2 0 {name=l155 sig_type=std_logic lab=so6}
C {lab_pin.sym} 2680 1680 0 0 {name=l156 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2720 1650 2 0 {name=l157 sig_type=std_logic lab=so5}
C {lab_pin.sym} 2720 1680 2 0 {name=l158 sig_type=std_logic lab=vdd}
T {series unit of MPD, eight in series give 1/240: 20.8 nA} 2810 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1940 0 0 {name=MPO7
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1970 2 0 {name=l159 sig_type=std_logic lab=so7}
C {lab_pin.sym} 80 1940 0 0 {name=l160 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 120 1910 2 0 {name=l161 sig_type=std_logic lab=so6}
C {lab_pin.sym} 120 1940 2 0 {name=l162 sig_type=std_logic lab=vdd}
T {series unit of MPD, eight in series give 1/240: 20.8 nA} 210 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1940 0 0 {name=MPO8
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 1970 2 0 {name=l163 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 600 1940 0 0 {name=l164 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 640 1910 2 0 {name=l165 sig_type=std_logic lab=so7}
C {lab_pin.sym} 640 1940 2 0 {name=l166 sig_type=std_logic lab=vdd}
T {series unit of MPD, eight in series give 1/240: 20.8 nA} 730 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1940 0 0 {name=MPE1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1970 2 0 {name=l167 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1120 1940 0 0 {name=l168 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 1160 1910 2 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1940 2 0 {name=l170 sig_type=std_logic lab=vdd}
T {four in series, 2 x I_rep into vgr: the A follower runs at twice the bl follower's current} 1250 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1940 0 0 {name=MPE2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 1970 2 0 {name=l171 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 1640 1940 0 0 {name=l172 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 1680 1910 2 0 {name=l173 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1680 1940 2 0 {name=l174 sig_type=std_logic lab=vdd}
T {four in series, 2 x I_rep into vgr: the A follower runs at twice the bl follower's current} 1770 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1940 0 0 {name=MPE3
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 1970 2 0 {name=l175 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 2160 1940 0 0 {name=l176 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2200 1910 2 0 {name=l177 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 2200 1940 2 0 {name=l178 sig_type=std_logic lab=vdd}
T {four in series, 2 x I_rep into vgr: the A follower runs at twice the bl follower's current} 2290 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1940 0 0 {name=MPE4
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 1970 2 0 {name=l179 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 2680 1940 0 0 {name=l180 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2720 1910 2 0 {name=l181 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 2720 1940 2 0 {name=l182 sig_type=std_logic lab=vdd}
T {four in series, 2 x I_rep into vgr: the A follower runs at twice the bl follower's current} 2810 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2200 0 0 {name=MV1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 2170 2 0 {name=l183 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 80 2200 0 0 {name=l184 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 120 2230 2 0 {name=l185 sig_type=std_logic lab=bl}
C {lab_pin.sym} 120 2200 2 0 {name=l186 sig_type=std_logic lab=vss}
T {exactly the Mf device} 210 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2200 0 0 {name=MV2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 2170 2 0 {name=l187 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 600 2200 0 0 {name=l188 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 640 2230 2 0 {name=l189 sig_type=std_logic lab=bl}
C {lab_pin.sym} 640 2200 2 0 {name=l190 sig_type=std_logic lab=vss}
T {exactly the Mf device} 730 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2200 0 0 {name=MV3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 2170 2 0 {name=l191 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1120 2200 0 0 {name=l192 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1160 2230 2 0 {name=l193 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1160 2200 2 0 {name=l194 sig_type=std_logic lab=vss}
T {exactly the Mf device} 1250 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 2200 0 0 {name=MV4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 2170 2 0 {name=l195 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1640 2200 0 0 {name=l196 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1680 2230 2 0 {name=l197 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1680 2200 2 0 {name=l198 sig_type=std_logic lab=vss}
T {exactly the Mf device} 1770 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 2200 0 0 {name=MV5
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 2170 2 0 {name=l199 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2160 2200 0 0 {name=l200 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2200 2230 2 0 {name=l201 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2200 2200 2 0 {name=l202 sig_type=std_logic lab=vss}
T {exactly the Mf device} 2290 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2200 0 0 {name=MV6
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 2170 2 0 {name=l203 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2680 2200 0 0 {name=l204 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 2720 2230 2 0 {name=l205 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2720 2200 2 0 {name=l206 sig_type=std_logic lab=vss}
T {exactly the Mf device} 2810 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2460 0 0 {name=MV7
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 2430 2 0 {name=l207 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 80 2460 0 0 {name=l208 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 120 2490 2 0 {name=l209 sig_type=std_logic lab=bl}
C {lab_pin.sym} 120 2460 2 0 {name=l210 sig_type=std_logic lab=vss}
T {exactly the Mf device} 210 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2460 0 0 {name=MV8
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 2430 2 0 {name=l211 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 600 2460 0 0 {name=l212 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 640 2490 2 0 {name=l213 sig_type=std_logic lab=bl}
C {lab_pin.sym} 640 2460 2 0 {name=l214 sig_type=std_logic lab=vss}
T {exactly the Mf device} 730 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2460 0 0 {name=CV
l=4u
w=100u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 2430 2 0 {name=lCVs sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1120 2460 0 0 {name=lCVg sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 2490 2 0 {name=lCVd sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1160 2460 2 0 {name=lCVb sig_type=std_logic lab=vfb}
T {1 pF, filters vfb, 1.6 us with the replica diodes: thick-oxide PMOS with the gate on vss and source, drain and well on vfb, 0.77 to 1.41 pF over the corners; a thin gate would leak as much as the replica diodes carry} 1250 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1660 2460 0 0 {name=CW_vg
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1660 2430 3 0 {name=l217 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1660 2490 1 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 2460 0 0 {name=CW_vgr
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2180 2430 3 0 {name=l219 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 2180 2490 1 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 2460 0 0 {name=CW_vd
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 2700 2430 3 0 {name=l221 sig_type=std_logic lab=vd}
C {lab_pin.sym} 2700 2490 1 0 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 2720 0 0 {name=CW_vgf
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 100 2690 3 0 {name=l223 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 100 2750 1 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 2720 0 0 {name=CW_bl
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 620 2690 3 0 {name=l225 sig_type=std_logic lab=bl}
C {lab_pin.sym} 620 2750 1 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 2720 0 0 {name=CW_vfb
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1140 2690 3 0 {name=l227 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1140 2750 1 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 2720 0 0 {name=CW_vbp
model=cparasitic
C=15f
spiceprefix=X
}
C {lab_pin.sym} 1660 2690 3 0 {name=l229 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1660 2750 1 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 2720 0 0 {name=CW_vgc
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 2180 2690 3 0 {name=l231 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 2180 2750 1 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 2720 0 0 {name=CW_ibn
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 2700 2690 3 0 {name=l233 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2700 2750 1 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 2980 0 0 {name=CW_n0
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 100 2950 3 0 {name=l235 sig_type=std_logic lab=n0}
C {lab_pin.sym} 100 3010 1 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 2980 0 0 {name=CW_nma
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 620 2950 3 0 {name=l237 sig_type=std_logic lab=nma}
C {lab_pin.sym} 620 3010 1 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 2980 0 0 {name=CW_nmb
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1140 2950 3 0 {name=l239 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1140 3010 1 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 2980 0 0 {name=CW_taila
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1660 2950 3 0 {name=l241 sig_type=std_logic lab=taila}
C {lab_pin.sym} 1660 3010 1 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 2980 0 0 {name=CW_tailb
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2180 2950 3 0 {name=l243 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 2180 3010 1 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 2980 0 0 {name=CW_vx
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2700 2950 3 0 {name=l245 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2700 3010 1 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 3240 0 0 {name=CW_na
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 100 3210 3 0 {name=l247 sig_type=std_logic lab=na}
C {lab_pin.sym} 100 3270 1 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 3240 0 0 {name=CW_nrep
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 620 3210 3 0 {name=l249 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 620 3270 1 0 {name=l250 sig_type=std_logic lab=vss}
T {wire estimate: replica loop node to the follower} 1720 2500 0 0 0.2 0.2 {}
T {wire estimate: replica gate line} 2240 2500 0 0 0.2 0.2 {}
T {wire estimate: replica drain} 2760 2500 0 0 0.2 0.2 {}
T {wire estimate: filtered reference to the follower} 160 2760 0 0 0.2 0.2 {}
T {wire estimate: bl run to the port and the shaper} 680 2760 0 0 0.2 0.2 {}
T {wire estimate: vfb run to the csa and pz} 1200 2760 0 0 0.2 0.2 {}
T {wire estimate: PMOS bias line} 1720 2760 0 0 0.2 0.2 {}
T {wire estimate: cascode gate line} 2240 2760 0 0 0.2 0.2 {}
T {wire estimate: bias input from the top level} 2760 2760 0 0 0.2 0.2 {}
T {wire estimate: NMOS bias line} 160 3020 0 0 0.2 0.2 {}
T {wire estimate: short local net} 680 3020 0 0 0.2 0.2 {}
T {wire estimate: short local net} 1200 3020 0 0 0.2 0.2 {}
T {wire estimate: short local net} 1720 3020 0 0 0.2 0.2 {}
T {wire estimate: short local net} 2240 3020 0 0 0.2 0.2 {}
T {wire estimate: Vx copy} 2760 3020 0 0 0.2 0.2 {}
T {wire estimate: short local net} 160 3280 0 0 0.2 0.2 {}
T {wire estimate: I_rep feed to the Mf replicas} 680 3280 0 0 0.2 0.2 {}
T {second 5 pF gate of CC} 2760 1050 0 0 0.2 0.2 {}
T {second 5 pF gate of CL} 2240 1570 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 100 3560 0 0 {name=RNB
w=0.5u
l=268u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 3530 3 0 {name=l301 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 100 3590 1 0 {name=l302 sig_type=std_logic lab=n0}
T {139 kOhm at the 1.2 uA of MNF: the gate line sits 0.17 V under ibn, which sets MN0's Vds} 210 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3560 0 0 {name=MNF
l=2u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 3530 2 0 {name=l303 sig_type=std_logic lab=n0}
C {lab_pin.sym} 600 3560 0 0 {name=l304 sig_type=std_logic lab=n0}
C {lab_pin.sym} 640 3590 2 0 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 3560 2 0 {name=l306 sig_type=std_logic lab=vss}
T {sink of RNB, 6 um so that its current matches MPF within 0.07 uA at every corner} 730 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3560 0 0 {name=MPF
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 3530 2 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 3560 0 0 {name=l308 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 3590 2 0 {name=l309 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1160 3560 2 0 {name=l310 sig_type=std_logic lab=vdd}
T {1.2 uA into ibn from the vbp line, returns to MN0 the current that MNF draws} 1250 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 3560 0 0 {name=MRC
l=0.13u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 3530 2 0 {name=lmrc1 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1640 3560 0 0 {name=lmrc2 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 1680 3590 2 0 {name=lmrc3 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1680 3560 2 0 {name=lmrc4 sig_type=std_logic lab=vss}
T {cascode of MR on vc1, an M1C finger at its density: MR's drain sits at d1's level} 1770 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2180 3560 0 0 {name=CW_dr
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2180 3530 3 0 {name=lmrc5 sig_type=std_logic lab=dr}
C {lab_pin.sym} 2180 3590 1 0 {name=lmrc6 sig_type=std_logic lab=vss}
T {wire estimate: short local net} 2240 3600 0 0 0.2 0.2 {}
