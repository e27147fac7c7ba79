v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain-boosted folded-cascode CSA core} 0 -300 0 0 0.8 0.8 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=in}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=csa_out}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=vfb}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=ibn}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=pa}
C {iopin.sym} 840 -180 0 0 {name=p8 lab=pgr}
C {iopin.sym} 960 -180 0 0 {name=p9 lab=pg}
C {iopin.sym} 1080 -180 0 0 {name=p10 lab=na}
C {iopin.sym} 1200 -180 0 0 {name=p11 lab=ngr}
C {iopin.sym} 1320 -180 0 0 {name=p12 lab=ng5}
C {iopin.sym} 1440 -180 0 0 {name=p13 lab=vxf}
C {iopin.sym} 1560 -180 0 0 {name=p14 lab=vyf}
C {iopin.sym} 1680 -180 0 0 {name=p15 lab=lgp}
C {iopin.sym} 1800 -180 0 0 {name=p16 lab=vc1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 w=175u l=0.13u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 120 130 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input device: 1.0 mA at 5.7 uA/um, 26 fingers for vss at both ends; its Vgs lifts csa_out so M4 and M5 stay saturated at fast} 160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=M2_1 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 130 0 1 {name=l6 sig_type=std_logic lab=fold}
C {lab_pin.sym} 500 100 0 0 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {one of 11 slices: 1.1 mA at Vsd 0.2 V, L 0.8 for low gds at fold} 580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=M2_2 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 130 0 1 {name=l10 sig_type=std_logic lab=fold}
C {lab_pin.sym} 920 100 0 0 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 960 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {M2 slice} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=M2_3 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 130 0 1 {name=l14 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1340 100 0 0 {name=l15 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1380 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {M2 slice} 1420 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=M2_4 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 130 0 1 {name=l18 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1760 100 0 0 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1800 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {M2 slice} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=M2_5 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 130 0 1 {name=l22 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2180 100 0 0 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2220 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {M2 slice} 2260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=M2_6 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 390 0 1 {name=l26 sig_type=std_logic lab=fold}
C {lab_pin.sym} 80 360 0 0 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {M2 slice} 160 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=M2_7 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 390 0 1 {name=l30 sig_type=std_logic lab=fold}
C {lab_pin.sym} 500 360 0 0 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 360 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {M2 slice} 580 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 360 0 0 {name=M2_8 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 330 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 390 0 1 {name=l34 sig_type=std_logic lab=fold}
C {lab_pin.sym} 920 360 0 0 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 960 360 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {M2 slice} 1000 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 360 0 0 {name=M2_9 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 330 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 390 0 1 {name=l38 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1340 360 0 0 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1380 360 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {M2 slice} 1420 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 360 0 0 {name=M2_10 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 330 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 390 0 1 {name=l42 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1760 360 0 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1800 360 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {M2 slice} 1840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 360 0 0 {name=M2_11 w=153.2u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 390 0 1 {name=l46 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2180 360 0 0 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2220 360 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {M2 slice} 2260 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 620 0 0 {name=M3 w=250u l=0.85u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 590 0 1 {name=l49 sig_type=std_logic lab=fold}
C {lab_pin.sym} 120 650 0 1 {name=l50 sig_type=std_logic lab=csa_out}
C {lab_pin.sym} 80 620 0 0 {name=l51 sig_type=std_logic lab=g3}
C {lab_pin.sym} 120 620 0 1 {name=l52 sig_type=std_logic lab=fold}
T {wide, weak inversion, own well: low Vsg leaves MBN a Vdsat, L 0.85 trades ro for booster speed} 160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 620 0 0 {name=M4 w=400u l=1u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 590 0 1 {name=l53 sig_type=std_logic lab=csa_out}
C {lab_pin.sym} 540 650 0 1 {name=l54 sig_type=std_logic lab=src4}
C {lab_pin.sym} 500 620 0 0 {name=l55 sig_type=std_logic lab=g4}
C {lab_pin.sym} 540 620 0 1 {name=l56 sig_type=std_logic lab=vss}
T {long and wide: Vth near 0.2 V, weak inversion, low Vdsat at fast} 580 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 620 0 0 {name=M5 w=72u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 590 0 1 {name=l57 sig_type=std_logic lab=src4}
C {lab_pin.sym} 960 650 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 620 0 0 {name=l59 sig_type=std_logic lab=ng5}
C {lab_pin.sym} 960 620 0 1 {name=l60 sig_type=std_logic lab=vss}
T {0.1 mA at Vds 0.15 V, weak inversion} 1000 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 620 0 0 {name=Mf w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 590 0 1 {name=l61 sig_type=std_logic lab=csa_out}
C {lab_pin.sym} 1380 650 0 1 {name=l62 sig_type=std_logic lab=in}
C {lab_pin.sym} 1340 620 0 0 {name=l63 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1380 620 0 1 {name=l64 sig_type=std_logic lab=vss}
T {fixed feedback device, subthreshold, Rf near 10 MOhm} 1420 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1780 620 0 0 {name=Cf model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1780 590 0 1 {name=l65 sig_type=std_logic lab=csa_out}
C {lab_pin.sym} 1780 650 0 1 {name=l66 sig_type=std_logic lab=in}
T {0.5 pF feedback, 100 fC gives 0.2 V} 1840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 620 0 0 {name=Ccomp model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 590 0 1 {name=l67 sig_type=std_logic lab=csa_out}
C {lab_pin.sym} 2200 650 0 1 {name=l68 sig_type=std_logic lab=vss}
T {0.4 pF: more puts the crossover on the booster doublet and costs phase} 2260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MBN w=4.2u l=0.13u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 1 {name=l69 sig_type=std_logic lab=g3}
C {lab_pin.sym} 120 910 0 1 {name=l70 sig_type=std_logic lab=xn}
C {lab_pin.sym} 80 880 0 0 {name=l71 sig_type=std_logic lab=fold}
C {lab_pin.sym} 120 880 0 1 {name=l72 sig_type=std_logic lab=vss}
T {0.3 um fingers keep Vth near 0.5 V, so Vgs clears Vsg(M3) by a Vdsat; 14 of them at 90 uA for noise} 160 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=MLBN w=135u l=0.8u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l73 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 540 910 0 1 {name=l74 sig_type=std_logic lab=g3}
C {lab_pin.sym} 500 880 0 0 {name=l75 sig_type=std_logic lab=lgp}
C {lab_pin.sym} 540 880 0 1 {name=l76 sig_type=std_logic lab=sbn}
T {90 uA load, 9 copies of M2R degenerated by RSBN for a low noise current} 580 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 880 0 0 {name=MFN w=4.2u l=0.13u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 850 0 1 {name=l77 sig_type=std_logic lab=fa}
C {lab_pin.sym} 960 910 0 1 {name=l78 sig_type=std_logic lab=xn}
C {lab_pin.sym} 920 880 0 0 {name=l79 sig_type=std_logic lab=vxf}
C {lab_pin.sym} 960 880 0 1 {name=l80 sig_type=std_logic lab=vss}
T {matched to MBN, so fold sits at Vx} 1000 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 880 0 0 {name=MLFN w=187.5u l=0.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 850 0 1 {name=l81 sig_type=std_logic lab=sfn}
C {lab_pin.sym} 1380 910 0 1 {name=l82 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1340 880 0 0 {name=l83 sig_type=std_logic lab=lgp}
C {lab_pin.sym} 1380 880 0 1 {name=l84 sig_type=std_logic lab=sfn}
T {125 uA feed, degenerated by RSFN: 17 uA of it goes on through MLS, so MFN stays a little stronger than MBN and fold within 15 mV of Vx} 1420 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 880 0 0 {name=MFBN w=80u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 850 0 1 {name=l85 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1800 910 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 880 0 0 {name=l87 sig_type=std_logic lab=fg}
C {lab_pin.sym} 1800 880 0 1 {name=l88 sig_type=std_logic lab=vss}
T {sinks both branches; long and wide for a Vgs that leaves MLS its Vdsat at slow, and its gate capacitance at fg sets the FVF crossover, 75 to 135 MHz} 1840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 880 0 0 {name=MBP w=1u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 850 0 1 {name=l89 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2220 910 0 1 {name=l90 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2180 880 0 0 {name=l91 sig_type=std_logic lab=src4}
C {lab_pin.sym} 2220 880 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {Vsg above Vgs(M4) by a Vdsat, L 0.3 for booster gain, two fingers for the common-centroid pair with MFP} 2260 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1140 0 0 {name=MLBP w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1110 0 1 {name=l93 sig_type=std_logic lab=nlb}
C {lab_pin.sym} 120 1170 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1140 0 0 {name=l95 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 120 1140 0 1 {name=l96 sig_type=std_logic lab=vss}
T {5 uA load, half of M5R} 160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1140 0 0 {name=MLBPC w=3.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1110 0 1 {name=l97 sig_type=std_logic lab=g4}
C {lab_pin.sym} 540 1170 0 1 {name=l98 sig_type=std_logic lab=nlb}
C {lab_pin.sym} 500 1140 0 0 {name=l99 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 540 1140 0 1 {name=l100 sig_type=std_logic lab=vss}
T {cascode, raises the booster gain; narrow so that MLBP and MLBPC share g4 at fast} 580 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1140 0 0 {name=MFP w=1u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1110 0 1 {name=l101 sig_type=std_logic lab=xp}
C {lab_pin.sym} 960 1170 0 1 {name=l102 sig_type=std_logic lab=fp}
C {lab_pin.sym} 920 1140 0 0 {name=l103 sig_type=std_logic lab=vyf}
C {lab_pin.sym} 960 1140 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {matched to MBP at 5 uA, so src4 sits at Vy; drawn interleaved with MBP} 1000 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1140 0 0 {name=MLFP w=3.4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1110 0 1 {name=l105 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1380 1170 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1140 0 0 {name=l107 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 1380 1140 0 1 {name=l108 sig_type=std_logic lab=vss}
T {4 uA feed, trimmed so src4 sits at Vy} 1420 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1140 0 0 {name=MFBP w=0.15u l=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1110 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1170 0 1 {name=l110 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1760 1140 0 0 {name=l111 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1800 1140 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {narrow, L 0.22 for more Vsg: keeps MFP near saturation at fast, so src4 stays near Vy} 1840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1140 0 0 {name=M2R w=15u l=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1110 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1170 0 1 {name=l114 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2180 1140 0 0 {name=l115 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 2220 1140 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {1/112 of M2 at 10 uA in two fingers, M2 trimmed so that M1 gets 1.0 mA} 2260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=M1C w=175u l=0.13u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l117 sig_type=std_logic lab=fold}
C {lab_pin.sym} 120 1430 0 1 {name=l118 sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 1400 0 0 {name=l119 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 120 1400 0 1 {name=l120 sig_type=std_logic lab=vss}
T {cascode of M1, its fingers and pitch: fold no longer reaches M1's drain, and gm into Cdb(M1) + Cgs puts the pole at d1 near 10 GHz} 160 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=CBN w=320u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1430 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1400 0 0 {name=l123 sig_type=std_logic lab=g3}
C {lab_pin.sym} 540 1400 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {7.5 pF MOS capacitor from vdd to g3, inverted by the 0.63 to 0.71 V under vdd at every corner: holds the boost_p crossover near 15 MHz; L 2 keeps the channel resistance out of that band} 580 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1400 0 0 {name=MLS w=20u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1370 0 1 {name=l131 sig_type=std_logic lab=fa}
C {lab_pin.sym} 960 1430 0 1 {name=l132 sig_type=std_logic lab=fg}
C {lab_pin.sym} 920 1400 0 0 {name=l133 sig_type=std_logic lab=xn}
C {lab_pin.sym} 960 1400 0 1 {name=l134 sig_type=std_logic lab=fa}
T {folds the FVF: fa sits a Vsg over xn, so MFN keeps its Vds as vdd moves; own well on fa, L 0.5 for a low Vsg at slow} 1000 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1400 0 0 {name=MSK w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1370 0 1 {name=l135 sig_type=std_logic lab=fg}
C {lab_pin.sym} 1380 1430 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1400 0 0 {name=l137 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 1380 1400 0 1 {name=l138 sig_type=std_logic lab=vss}
T {about 17 uA sink of MLS, four copies of MLBP} 1420 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1400 0 0 {name=M5R w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 1 {name=l127 sig_type=std_logic lab=na}
C {lab_pin.sym} 1800 1430 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1400 0 0 {name=l129 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 1800 1400 0 1 {name=l130 sig_type=std_logic lab=vss}
T {1/9 of M5 at 10 uA, trimmed so M5 gives 0.1 mA} 1840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=MST w=80u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l139 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2220 1430 0 1 {name=l140 sig_type=std_logic lab=fg}
C {lab_pin.sym} 2180 1400 0 0 {name=l141 sig_type=std_logic lab=lgp}
C {lab_pin.sym} 2220 1400 0 1 {name=l142 sig_type=std_logic lab=fa}
T {start-up: with xn high MLS is off and fg stays low; MST lifts fg while fa sits near vdd above the lagging lgp, and carries 0.02 to 0.25 uA at rest} 2260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 2960 0 0 {name=RSBN w=9u l=76.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 2930 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2990 0 1 {name=l204 sig_type=std_logic lab=sbn}
T {2.2 kOhm, RPC/9: degenerates MLBN} 1000 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 2960 0 0 {name=RSFN w=12.5u l=76.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 2930 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 2990 0 1 {name=l206 sig_type=std_logic lab=sfn}
T {1.6 kOhm, RPC/12.5: degenerates MLFN} 1420 3000 0 0 0.2 0.2 {}
