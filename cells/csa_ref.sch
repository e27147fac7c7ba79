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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=MPC w=15u l=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l117 sig_type=std_logic lab=pa}
C {lab_pin.sym} 120 1430 0 1 {name=l118 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 80 1400 0 0 {name=l119 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 120 1400 0 1 {name=l120 sig_type=std_logic lab=pa}
T {copy of M2R: with RPC sets Vsd(M2R) near 0.2 V} 160 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1400 0 0 {name=RPC w=1u l=80.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1370 0 1 {name=l121 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 520 1430 0 1 {name=l122 sig_type=std_logic lab=ibp}
T {21 kOhm at 10 uA: Vsd of M2R near that of M2, and M2R 20 mV over Vdsat at fast} 580 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 940 1400 0 0 {name=RFP w=0.5u l=500u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1370 0 1 {name=l123 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 940 1430 0 1 {name=l124 sig_type=std_logic lab=pg}
T {about 1.5 MOhm, with CFP and the gate of M2 a pole near 6 kHz; more slows start-up} 1000 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1400 0 0 {name=CFP model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 1510 0 0 {name=CFPB model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1480 0 1 {name=lCFPB1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 1540 0 1 {name=lCFPB2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1360 1370 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 1430 0 1 {name=l126 sig_type=std_logic lab=pg}
T {10 pF gate filter of M2, two 5 pF plates within the MIM area limit} 1420 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=MNC w=10u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l131 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 2220 1430 0 1 {name=l132 sig_type=std_logic lab=na}
C {lab_pin.sym} 2180 1400 0 0 {name=l133 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2220 1400 0 1 {name=l134 sig_type=std_logic lab=vss}
T {with RNC sets Vds(M5R) near 0.15 V} 2260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1660 0 0 {name=RNC w=1u l=86u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1630 0 1 {name=l135 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 100 1690 0 1 {name=l136 sig_type=std_logic lab=ngr}
T {22 kOhm at 10 uA: M5R's Vds near that of M5, and MLBP and M5R clear of Vdsat at fast} 160 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 1660 0 0 {name=RFN w=0.5u l=500u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1630 0 1 {name=l137 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 520 1690 0 1 {name=l138 sig_type=std_logic lab=ng5}
T {about 1.5 MOhm, gate filter near 10 kHz} 580 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 1660 0 0 {name=CFN model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 1770 0 0 {name=CFNB model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 940 1740 0 1 {name=lCFNB1 sig_type=std_logic lab=ng5}
C {lab_pin.sym} 940 1800 0 1 {name=lCFNB2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1630 0 1 {name=l139 sig_type=std_logic lab=ng5}
C {lab_pin.sym} 940 1690 0 1 {name=l140 sig_type=std_logic lab=vss}
T {10 pF gate filter of M5, two 5 pF plates} 1000 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1660 0 0 {name=RX w=1u l=76.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1630 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 1690 0 1 {name=l142 sig_type=std_logic lab=vx}
T {20 kOhm: Vx = vdd - 0.2 V} 1420 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1660 0 0 {name=MRX w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1630 0 1 {name=l143 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1800 1690 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1660 0 0 {name=l145 sig_type=std_logic lab=ngr}
C {lab_pin.sym} 1800 1660 0 1 {name=l146 sig_type=std_logic lab=vss}
T {10 uA sink, copy of M5R} 1840 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1660 0 0 {name=MRXC w=10u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1630 0 1 {name=l147 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2220 1690 0 1 {name=l148 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2180 1660 0 0 {name=l149 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2220 1660 0 1 {name=l150 sig_type=std_logic lab=vss}
T {copy of MNC, holds MRX at the Vds of M5R} 2260 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 1920 0 0 {name=RXF w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1890 0 1 {name=l151 sig_type=std_logic lab=vx}
C {lab_pin.sym} 100 1950 0 1 {name=l152 sig_type=std_logic lab=vxf}
T {about 0.5 MOhm, filters the noise of Vx} 160 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1920 0 0 {name=CXF model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 2030 0 0 {name=CXFB model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2000 0 1 {name=lCXFB1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2060 0 1 {name=lCXFB2 sig_type=std_logic lab=vxf}
C {lab_pin.sym} 520 1890 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1950 0 1 {name=l154 sig_type=std_logic lab=vxf}
T {10 pF in two plates: Vx filtered near 30 kHz, well below the shaping band} 580 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1920 0 0 {name=MRY w=15u l=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1890 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1950 0 1 {name=l156 sig_type=std_logic lab=py}
C {lab_pin.sym} 920 1920 0 0 {name=l157 sig_type=std_logic lab=pgr}
C {lab_pin.sym} 960 1920 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {10 uA source, copy of M2R} 1000 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1920 0 0 {name=MRYC w=15u l=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1890 0 1 {name=l159 sig_type=std_logic lab=py}
C {lab_pin.sym} 1380 1950 0 1 {name=l160 sig_type=std_logic lab=vy}
C {lab_pin.sym} 1340 1920 0 0 {name=l161 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1380 1920 0 1 {name=l162 sig_type=std_logic lab=py}
T {copy of MPC, holds MRY at the Vsd of M2R} 1420 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 1920 0 0 {name=RY w=1u l=72u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 1890 0 1 {name=l163 sig_type=std_logic lab=vy}
C {lab_pin.sym} 1780 1950 0 1 {name=l164 sig_type=std_logic lab=vss}
T {18.7 kOhm: Vy = 0.19 V, so src4 clears M5 at slow_hot and M4 at fast} 1840 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 1920 0 0 {name=RYF w=0.5u l=170u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1890 0 1 {name=l165 sig_type=std_logic lab=vy}
C {lab_pin.sym} 2200 1950 0 1 {name=l166 sig_type=std_logic lab=vyf}
T {about 0.5 MOhm, filters the noise of Vy} 2260 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 2180 0 0 {name=CYF model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 2290 0 0 {name=CYFB model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 100 2260 0 1 {name=lCYFB1 sig_type=std_logic lab=vyf}
C {lab_pin.sym} 100 2320 0 1 {name=lCYFB2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2150 0 1 {name=l167 sig_type=std_logic lab=vyf}
C {lab_pin.sym} 100 2210 0 1 {name=l168 sig_type=std_logic lab=vss}
T {10 pF filter of Vy, two 5 pF plates} 160 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 2960 0 0 {name=RLG w=0.5u l=1500u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2930 0 1 {name=l209 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2200 2990 0 1 {name=l210 sig_type=std_logic lab=lgp}
T {about 4.5 MOhm: with the load gates filters the bias noise} 2260 3000 0 0 0.2 0.2 {}
