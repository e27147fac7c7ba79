v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CR-RC shaper} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 80 0 0 {name=p3 lab=pzo}
C {iopin.sym} -600 120 0 0 {name=p4 lab=bl}
C {iopin.sym} -600 160 0 0 {name=p5 lab=out}
C {iopin.sym} -600 200 0 0 {name=p6 lab=ibn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 uA reference diode, long for matching} 90 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT l=1u w=340u ng=34 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {34 fingers of MB0: 320 uA tail with its low Vds, weak inversion to work at 0.15 V} 90 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {copy of MB0, feeds the cascode bias} 90 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPB l=0.6u w=0.525u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {long dense diode near 0.9 V: 0.525 um shares slow_hot's headroom so that MB1 and the loads MLA, MLB, M5, M6 each keep 20 mV} 90 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPC l=0.6u w=0.525u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 830 0 0 {name=l19 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {copy of MPB, 10 uA into MNC} 90 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNC l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 1000 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 1030 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l24 sig_type=std_logic lab=vss}
T {long like M8C and 4 times as dense: Vcn sets the sink Vds near 0.07 V, so out at 150 fC stays linear at fast} 90 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MIN l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=da}
C {lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {inverting input, wide: weak inversion at 160 uA, gm/Id 22 to 32, L 0.5 to keep the gate load on vg low} 890 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MIP l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l29 sig_type=std_logic lab=db}
C {lab_pin.sym} 780 200 0 0 {name=l30 sig_type=std_logic lab=bl}
C {lab_pin.sym} 820 230 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {matches MIN, gate on bl} 890 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MLA l=1.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l34 sig_type=std_logic lab=ga}
C {lab_pin.sym} 820 430 0 0 {name=l35 sig_type=std_logic lab=sa}
C {lab_pin.sym} 820 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {load of MIN, long so its noise stays under MIN's and its area keeps flicker low. W/L 80 rather than 40 lifts ga by 0.12 V at slow_hot, which MIN and MINC share} 890 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MLAC l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l37 sig_type=std_logic lab=sa}
C {lab_pin.sym} 780 600 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 630 0 0 {name=l39 sig_type=std_logic lab=ga}
C {lab_pin.sym} 820 600 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {cascode inside the diode, so MLA sees about the Vds of M6. Half the width of M6C: the wide MLA leaves less Vsg to share, and a higher sa keeps MLA saturated while MLAC stays within 30 mV of saturation at fast} 890 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MLB l=1.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l42 sig_type=std_logic lab=gb}
C {lab_pin.sym} 820 830 0 0 {name=l43 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 800 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {load of MIP, matches MLA} 890 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MLBC l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l45 sig_type=std_logic lab=sb}
C {lab_pin.sym} 780 1000 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 1030 0 0 {name=l47 sig_type=std_logic lab=gb}
C {lab_pin.sym} 820 1000 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {matches MLAC} 890 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=1.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l50 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1620 30 0 0 {name=l51 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1620 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {copy of MLB, mirror ratio 1 for the least noise per current: source side of out} 1690 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M5C l=0.3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l53 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1580 200 0 0 {name=l54 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 230 0 0 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {output cascode, wide for a low Vgs that leaves M5 saturated} 1690 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M6 l=1.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l58 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1620 430 0 0 {name=l59 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1620 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {copy of MLA: feeds the NMOS mirror} 1690 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M6C l=0.3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l61 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1580 600 0 0 {name=l62 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 630 0 0 {name=l63 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1620 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {matches M5C} 1690 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M7C l=1u w=600u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l65 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2380 0 0 0 {name=l66 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2420 30 0 0 {name=l67 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2420 0 0 0 {name=l68 sig_type=std_logic lab=vss}
T {cascode inside the diode, long for low DIBL so M7 and M8 see one Vds} 2490 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M7 l=0.5u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l69 sig_type=std_logic lab=s7}
C {lab_pin.sym} 2380 200 0 0 {name=l70 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2420 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {weak inversion at 160 uA for a low floor, L 0.5 for less excess noise than minimum length} 2490 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M8C l=1u w=510u ng=51 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 2380 400 0 0 {name=l74 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2420 430 0 0 {name=l75 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2420 400 0 0 {name=l76 sig_type=std_logic lab=vss}
T {sink cascode in weak inversion, 15 % narrower than M7C to offset its DIBL: M8 then sees the Vds of M7} 2490 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M8 l=0.5u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l77 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2380 600 0 0 {name=l78 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2420 630 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {sink of out, matches M7} 2490 580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R0 w=1u l=57.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l81 sig_type=std_logic lab=pzo}
C {lab_pin.sym} 3200 30 0 0 {name=l82 sig_type=std_logic lab=vg}
T {R0 14.9 kOhm: C0 R0 = 60 ns, the CSA and OTA lags bring the peak to about 90 ns} 3290 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3200 200 0 0 {name=RSH w=1u l=84.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 170 0 0 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 3200 230 0 0 {name=l84 sig_type=std_logic lab=vg}
T {Rsh 22.0 kOhm: Rsh/R0 = 1.48 gives 1.0 mV/fC with the OTA lag} 3290 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3200 400 0 0 {name=CSH model=cap_cmim w=42.47u l=42.47u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 370 0 0 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 3200 430 0 0 {name=l86 sig_type=std_logic lab=vg}
T {Csh 2.71 pF: Rsh Csh = C0 R0} 3290 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MCA l=2u w=1920u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 3180 600 0 0 {name=l88 sig_type=std_logic lab=vq}
C {lab_pin.sym} 3220 630 0 0 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 3220 600 0 0 {name=l90 sig_type=std_logic lab=vss}
T {out plate of Cout, 48 pF of channel under vq. The output devices' noise enters at out, so only capacitance there limits its band. vq - out stays 0.19 V over Vth at slow, and 2 um fingers keep the channel resistance near 1 Ohm} 3290 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MCB l=2u w=1920u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 800 0 0 {name=l108 sig_type=std_logic lab=vq}
C {lab_pin.sym} 3220 830 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 800 0 0 {name=l110 sig_type=std_logic lab=vss}
T {ground plate of Cout, equal to MCA, so the pair in series gives about 24 pF from out to vss} 3290 780 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3200 1000 0 0 {name=RQ w=0.5u l=3.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 970 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 1030 0 0 {name=l112 sig_type=std_logic lab=vr}
T {RQ and RQB, 10 kOhm each, hold vq near vdd against the gate current of MCA and MCB, as 20 kOhm did} 3290 980 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3200 1200 0 0 {name=RQB w=0.5u l=3.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1170 0 0 {name=l113 sig_type=std_logic lab=vr}
C {lab_pin.sym} 3200 1230 0 0 {name=l114 sig_type=std_logic lab=vq}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1200 0 0 {name=MCQ w=800u l=2u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1230 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 1200 0 0 {name=l117 sig_type=std_logic lab=vr}
C {lab_pin.sym} 3620 1200 0 1 {name=l118 sig_type=std_logic lab=vss}
T {about 20 pF on vr, inverted by vr near vdd: with RQ a pole near 800 kHz, so vdd reaches vq and through MCA out about 10 dB less in the shaping band. With its gate current vr sits 26 mV under vdd at typical and 101 mV at fast, and vq 43 and 168 mV} 3690 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 0 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l91 sig_type=std_logic lab=vg}
C {lab_pin.sym} 4000 30 0 0 {name=l92 sig_type=std_logic lab=vss}
T {summing node} 4090 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4000 170 0 0 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} 4000 230 0 0 {name=l94 sig_type=std_logic lab=vss}
T {tail} 4090 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 400 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4000 370 0 0 {name=l95 sig_type=std_logic lab=ga}
C {lab_pin.sym} 4000 430 0 0 {name=l96 sig_type=std_logic lab=vss}
T {gates of MLA and M6} 4090 380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 600 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4000 570 0 0 {name=l97 sig_type=std_logic lab=gb}
C {lab_pin.sym} 4000 630 0 0 {name=l98 sig_type=std_logic lab=vss}
T {gates of MLB and M5} 4090 580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 800 0 0 {name=CW5 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 4000 770 0 0 {name=l99 sig_type=std_logic lab=gn}
C {lab_pin.sym} 4000 830 0 0 {name=l100 sig_type=std_logic lab=vss}
T {gates of the wide M7 and M8} 4090 780 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1000 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4000 970 0 0 {name=l101 sig_type=std_logic lab=out}
C {lab_pin.sym} 4000 1030 0 0 {name=l102 sig_type=std_logic lab=vss}
T {output run} 4090 980 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1200 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4000 1170 0 0 {name=l103 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4000 1230 0 0 {name=l104 sig_type=std_logic lab=vss}
T {cascode bias line} 4090 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1400 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4000 1370 0 0 {name=l105 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4000 1430 0 0 {name=l106 sig_type=std_logic lab=vss}
T {cascode bias line} 4090 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 0 {name=MINC l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 0 {name=l113 sig_type=std_logic lab=ga}
C {lab_pin.sym} 5580 0 0 0 {name=l114 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 5620 30 0 0 {name=l115 sig_type=std_logic lab=da}
C {lab_pin.sym} 5620 0 0 0 {name=l116 sig_type=std_logic lab=vss}
T {cascode of MIN on a ground-referenced gate. Without it ga, which follows vdd through the diode MLA, drives the summing node through Cgd of MIN, and Csh turns that into -25 dB from vdd to out above 3 MHz} 5690 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 200 0 0 {name=MIPC l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 170 0 0 {name=l117 sig_type=std_logic lab=gb}
C {lab_pin.sym} 5580 200 0 0 {name=l118 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 5620 230 0 0 {name=l119 sig_type=std_logic lab=db}
C {lab_pin.sym} 5620 200 0 0 {name=l120 sig_type=std_logic lab=vss}
T {matches MINC, keeps the pair balanced} 5690 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 400 0 0 {name=MPD l=0.6u w=0.525u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 370 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5580 400 0 0 {name=l122 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5620 430 0 0 {name=l123 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 5620 400 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {copy of MPB, about 10 uA into MCD. Its gate follows vdd with its source, so the current does not} 5690 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 600 0 0 {name=MCD l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 0 {name=l125 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 5580 600 0 0 {name=l126 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 5620 630 0 0 {name=l127 sig_type=std_logic lab=xd}
C {lab_pin.sym} 5620 600 0 0 {name=l128 sig_type=std_logic lab=vss}
T {diode at about the current density of MINC, so the pair drains sit near the drop on RD above tail at every corner} 5690 580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5600 800 0 0 {name=RD w=1u l=44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 770 0 0 {name=l129 sig_type=std_logic lab=xd}
C {lab_pin.sym} 5600 830 0 0 {name=l130 sig_type=std_logic lab=tail}
T {11.4 kOhm: Vds of MIN 0.11 V at slow_hot and 0.13 V at typical, which leaves MINC 0.14 V at slow_hot. Its current returns through the tail} 5690 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1000 0 0 {name=MCV l=2u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 970 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5580 1000 0 0 {name=l132 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 5620 1030 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 1000 0 0 {name=l134 sig_type=std_logic lab=vss}
T {400 um2 of gate in inversion holds vcas against Cgd of MINC and MIPC, whose drains follow vdd} 5690 980 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1600 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4000 1570 0 0 {name=l135 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4000 1630 0 0 {name=l136 sig_type=std_logic lab=vss}
T {cascode bias line} 4090 1580 0 0 0.25 0.25 {}
