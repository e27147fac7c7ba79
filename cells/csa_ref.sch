v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CSA references and gate filters} 0 -300 0 0 0.8 0.8 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=ibn}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=ibp}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=pa}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=pgr}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=pg}
C {iopin.sym} 840 -180 0 0 {name=p8 lab=na}
C {iopin.sym} 960 -180 0 0 {name=p9 lab=ngr}
C {iopin.sym} 1080 -180 0 0 {name=p10 lab=ng5}
C {iopin.sym} 1200 -180 0 0 {name=p11 lab=vxf}
C {iopin.sym} 1320 -180 0 0 {name=p12 lab=vyf}
C {iopin.sym} 1440 -180 0 0 {name=p13 lab=lgp}
C {iopin.sym} 1560 -180 0 0 {name=p14 lab=vc1}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=MPC w=28u l=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l1 sig_type=std_logic lab=pa}
C {lab_pin.sym} 120 1430 0 1 {name=l2 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 80 1400 0 0 {name=l3 sig_type=std_logic lab=cgp}
C {lab_pin.sym} 120 1400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {level shift of M2R, 28 um with its well on vdd: the body effect keeps its Vsg as at 15 um, and the lower density leaves MPC and M2R over Vdsat at fast} 160 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1400 0 0 {name=RPS w=1u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1370 0 1 {name=l5 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 520 1430 0 1 {name=l6 sig_type=std_logic lab=ibp}
T {2 kOhm: ib_csa_p draws M2R's 10 uA 20 mV under pgr, so the bias sink keeps its cascode out of triode at slow} 580 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 940 1400 0 0 {name=RFP w=0.5u l=500u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1370 0 1 {name=l7 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 940 1430 0 1 {name=l8 sig_type=std_logic lab=pg}
T {about 1.5 MOhm, with CFP and the gate of M2 a pole near 6 kHz; more slows start-up} 1000 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1400 0 0 {name=CFP w=1400u l=2u ng=70 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1370 0 1 {name=lCFPs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1430 0 1 {name=lCFPd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1400 0 0 {name=lCFPg sig_type=std_logic lab=pg}
C {lab_pin.sym} 1380 1400 0 1 {name=lCFPb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1510 0 0 {name=CFPB w=1400u l=2u ng=70 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1480 0 1 {name=lCFPBs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1540 0 1 {name=lCFPBd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1510 0 0 {name=lCFPBg sig_type=std_logic lab=pg}
C {lab_pin.sym} 1380 1510 0 1 {name=lCFPBb sig_type=std_logic lab=vdd}
T {10 pF gate filter of M2 to vdd: two thick-oxide PMOS with source, drain and well on vdd, in depletion at 0.37 to 0.52 V of Vsg, 4.6 to 5.3 pF each. Thick oxide draws no gate current through RFP, and L of 2 um keeps the channel noise off pg. More capacitance here lowers the supply rejection near 2.5 MHz} 1420 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=MNC w=10u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l13 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2220 1430 0 1 {name=l14 sig_type=std_logic lab=na}
C {lab_pin.sym} 2180 1400 0 0 {name=l15 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2220 1400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {diode from ibn to na: Vds(M5R) is ibn less Vgs(MNC), and MNC does not share Vgs(M5R) with M5R} 2260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1660 0 0 {name=RNC w=0.5u l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1630 0 1 {name=l17 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 100 1690 0 1 {name=l18 sig_type=std_logic lab=ngr}
T {182 kOhm at the 1.2 uA of MNS: ibn 0.2 V over ngr, where 22 kOhm at 10 uA put it, so MLBP and MLBPC keep their margins at fast} 160 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 1660 0 0 {name=RFN w=0.5u l=500u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1630 0 1 {name=l19 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 520 1690 0 1 {name=l20 sig_type=std_logic lab=ng5}
T {about 1.5 MOhm, gate filter near 10 kHz} 580 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1660 0 0 {name=CFN w=800u l=4u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1630 0 1 {name=lCFNs sig_type=std_logic lab=ng5}
C {lab_pin.sym} 960 1690 0 1 {name=lCFNd sig_type=std_logic lab=ng5}
C {lab_pin.sym} 920 1660 0 0 {name=lCFNg sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1660 0 1 {name=lCFNb sig_type=std_logic lab=ng5}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1770 0 0 {name=CFNB w=800u l=4u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1740 0 1 {name=lCFNBs sig_type=std_logic lab=ng5}
C {lab_pin.sym} 960 1800 0 1 {name=lCFNBd sig_type=std_logic lab=ng5}
C {lab_pin.sym} 920 1770 0 0 {name=lCFNBg sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1770 0 1 {name=lCFNBb sig_type=std_logic lab=ng5}
T {10 pF gate filter of M5: two thick-oxide PMOS, gate on vss and source, drain and well on ng5, 5.2 to 5.7 pF each in depletion; thin oxide would draw 1.3 nA at fast through RFN} 1000 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 1920 0 0 {name=RXF w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1890 0 1 {name=l35 sig_type=std_logic lab=pa}
C {lab_pin.sym} 100 1950 0 1 {name=l36 sig_type=std_logic lab=vxf}
T {about 0.5 MOhm from pa, so Vx is vdd less the drop of M2R, which MPC holds just over saturation: the fold node then gives M2 the source-drain voltage of M2R at every process and temperature, where a drop from 10 uA in rppd followed the resistor corner; it also filters the noise of Vx} 160 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1920 0 0 {name=CXF w=800u l=4u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1890 0 1 {name=lCXFs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1950 0 1 {name=lCXFd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1920 0 0 {name=lCXFg sig_type=std_logic lab=vxf}
C {lab_pin.sym} 540 1920 0 1 {name=lCXFb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2030 0 0 {name=CXFB w=800u l=4u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2000 0 1 {name=lCXFBs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2060 0 1 {name=lCXFBd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2030 0 0 {name=lCXFBg sig_type=std_logic lab=vxf}
C {lab_pin.sym} 540 2030 0 1 {name=lCXFBb sig_type=std_logic lab=vdd}
T {10 pF to vdd, Vx filtered near 30 kHz: two thick-oxide PMOS with the gate on vxf, 5.4 to 5.7 pF each. At 0.2 V under vdd no device reaches inversion or accumulation, and this depletion capacitance varies least over the corners} 580 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1920 0 0 {name=MRY w=15u l=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1890 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1950 0 1 {name=l42 sig_type=std_logic lab=py}
C {lab_pin.sym} 920 1920 0 0 {name=l43 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 960 1920 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {10 uA source, copy of M2R} 1000 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1920 0 0 {name=MRYC w=28u l=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1890 0 1 {name=l45 sig_type=std_logic lab=py}
C {lab_pin.sym} 1380 1950 0 1 {name=l46 sig_type=std_logic lab=vy}
C {lab_pin.sym} 1340 1920 0 0 {name=l47 sig_type=std_logic lab=cgp}
C {lab_pin.sym} 1380 1920 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {copy of MPC, holds MRY at the Vsd of M2R} 1420 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1920 0 0 {name=MYD w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1890 0 1 {name=l49 sig_type=std_logic lab=vy}
C {lab_pin.sym} 1800 1950 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1920 0 0 {name=l81 sig_type=std_logic lab=vy}
C {lab_pin.sym} 1800 1920 0 1 {name=l82 sig_type=std_logic lab=vss}
T {diode near its zero-TC density, so vy follows the process and hardly the temperature} 1840 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 1920 0 0 {name=RYF w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1890 0 1 {name=l51 sig_type=std_logic lab=vyt}
C {lab_pin.sym} 2200 1950 0 1 {name=l52 sig_type=std_logic lab=vyf}
T {about 0.5 MOhm, filters the noise of Vy} 2260 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2180 0 0 {name=CYF w=800u l=4u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2150 0 1 {name=lCYFs sig_type=std_logic lab=vyf}
C {lab_pin.sym} 120 2210 0 1 {name=lCYFd sig_type=std_logic lab=vyf}
C {lab_pin.sym} 80 2180 0 0 {name=lCYFg sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2180 0 1 {name=lCYFb sig_type=std_logic lab=vyf}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2290 0 0 {name=CYFB w=800u l=4u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2260 0 1 {name=lCYFBs sig_type=std_logic lab=vyf}
C {lab_pin.sym} 120 2320 0 1 {name=lCYFBd sig_type=std_logic lab=vyf}
C {lab_pin.sym} 80 2290 0 0 {name=lCYFBg sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2290 0 1 {name=lCYFBb sig_type=std_logic lab=vyf}
T {10 pF filter of Vy: two thick-oxide PMOS, gate on vss and well on vyf, 5.3 to 5.7 pF each} 160 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2440 0 0 {name=RY1 w=0.5u l=118u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2410 0 1 {name=l83 sig_type=std_logic lab=vy}
C {lab_pin.sym} 520 2470 0 1 {name=l84 sig_type=std_logic lab=vyt}
T {Vy divider, 61 and 312 kOhm: vyt is 0.84 of vy less the supply term, and as a ratio it does not follow the resistor corner} 580 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 2440 0 0 {name=RY2 w=0.5u l=600u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 2410 0 1 {name=l85 sig_type=std_logic lab=vyt}
C {lab_pin.sym} 940 2470 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1360 2440 0 0 {name=RV w=0.5u l=769u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 2410 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 2470 0 1 {name=l88 sig_type=std_logic lab=nv}
T {400 kOhm: MNV carries (vdd - Vgs) / RV, 2 to 2.7 uA} 1420 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2440 0 0 {name=MNV w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 2410 0 1 {name=l89 sig_type=std_logic lab=nv}
C {lab_pin.sym} 1800 2470 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 2440 0 0 {name=l91 sig_type=std_logic lab=nv}
C {lab_pin.sym} 1800 2440 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2440 0 0 {name=MNV2 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2410 0 1 {name=l93 sig_type=std_logic lab=vyt}
C {lab_pin.sym} 2220 2470 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 2440 0 0 {name=l95 sig_type=std_logic lab=nv}
C {lab_pin.sym} 2220 2440 0 1 {name=l96 sig_type=std_logic lab=vss}
T {copy of MNV: pulls vyt down by 0.13 V a volt of vdd, against the booster offset, which rises with the supply} 2260 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 2960 0 0 {name=RLG w=0.5u l=1500u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2930 0 1 {name=l57 sig_type=std_logic lab=cgp}
C {lab_pin.sym} 2200 2990 0 1 {name=l58 sig_type=std_logic lab=lgp}
T {about 4.5 MOhm: with the load gates filters the bias noise} 2260 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3220 0 0 {name=MPS w=1.5u l=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3190 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 3250 0 1 {name=l60 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 80 3220 0 0 {name=l61 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 120 3220 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {1.2 uA into ibn from the pgr line, returns to the M5R reference the current that MNS draws} 160 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3220 0 0 {name=MNS w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3190 0 1 {name=l63 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 540 3250 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 3220 0 0 {name=l65 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 540 3220 0 1 {name=l66 sig_type=std_logic lab=vss}
T {sink of RNC, 1.5 um so that its current matches MPS within 0.15 uA at every corner} 580 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3220 0 0 {name=MPD w=15u l=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3190 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 3250 0 1 {name=l68 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 3220 0 0 {name=l69 sig_type=std_logic lab=pd}
C {lab_pin.sym} 960 3220 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {diode copy of M2R, pd sits at pgr} 1000 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 3220 0 0 {name=RPC w=1u l=83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 3190 0 1 {name=l71 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1360 3250 0 1 {name=l72 sig_type=std_logic lab=cgp}
T {21.6 kOhm at the 9.7 to 10.1 uA of MNB: cgp sits as far under pd as the 21 kOhm under pgr did} 1420 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3220 0 0 {name=MNBC w=7u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 3190 0 1 {name=l73 sig_type=std_logic lab=cgp}
C {lab_pin.sym} 1800 3250 0 1 {name=l74 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1760 3220 0 0 {name=l75 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1800 3220 0 1 {name=l76 sig_type=std_logic lab=vss}
T {7 um, narrower than MNC: MNBC clears Vdsat by 40 mV under cgp at slow_hot} 1840 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3220 0 0 {name=MNB w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3190 0 1 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2220 3250 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 3220 0 0 {name=l79 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 2220 3220 0 1 {name=l80 sig_type=std_logic lab=vss}
T {10 uA sink, copy of M5R} 2260 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3480 0 0 {name=MRV w=15u l=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3450 0 1 {name=lvc1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 3510 0 1 {name=lvc2 sig_type=std_logic lab=vc1t}
C {lab_pin.sym} 80 3480 0 0 {name=lvc3 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 120 3480 0 1 {name=lvc4 sig_type=std_logic lab=vdd}
T {10 uA source, copy of M2R; no cascode, because vc1t leaves it only 0.2 V at slow} 160 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3480 0 0 {name=MC1R w=1.75u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3450 0 1 {name=lvc5 sig_type=std_logic lab=vc1t}
C {lab_pin.sym} 540 3510 0 1 {name=lvc6 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 500 3480 0 0 {name=lvc7 sig_type=std_logic lab=vc1t}
C {lab_pin.sym} 540 3480 0 1 {name=lvc8 sig_type=std_logic lab=vss}
T {diode at the density of M1C, 1/100 of it, with its source at d1's level so the body effect matches} 580 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 3480 0 0 {name=RC1 w=1u l=92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 3450 0 1 {name=lvc9 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 940 3510 0 1 {name=lvc10 sig_type=std_logic lab=vss}
T {24 kOhm at 10 uA: d1 sits 0.27 to 0.30 V over vss, 100 mV or more over Vdsat of M1, which peaks at fast} 1000 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1360 3480 0 0 {name=RC1F w=0.5u l=500u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 3450 0 1 {name=lvc11 sig_type=std_logic lab=vc1t}
C {lab_pin.sym} 1360 3510 0 1 {name=lvc12 sig_type=std_logic lab=vc1}
T {about 1.5 MOhm, filter near 25 kHz: the noise of MRV and of the pgr line would reach d1; the thick oxide of CC1F keeps gate current off it} 1420 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 3480 0 0 {name=CC1F w=800u l=4u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3450 0 1 {name=lvc13 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 1800 3510 0 1 {name=lvc14 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 1760 3480 0 0 {name=lvc15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 3480 0 1 {name=lvc16 sig_type=std_logic lab=vc1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 3620 0 0 {name=CC1FB w=800u l=4u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3590 0 1 {name=lvc17 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 1800 3650 0 1 {name=lvc18 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 1760 3620 0 0 {name=lvc19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 3620 0 1 {name=lvc20 sig_type=std_logic lab=vc1}
T {about 11 pF on vc1 to vss in two thick-oxide PMOS, gate on vss and source, drain and well on vc1, as on ng5: holds vc1 against the Cgd of M1C, through which fold carries vdd onto it, and draws no gate current through RC1F} 1840 3520 0 0 0.2 0.2 {}
