* two blocks with MIM plates of known size
.subckt one a b vss
XC1 a b cap_cmim w=10u l=10u m=1
XC2 a vss cap_cmim
+ w=20u l=5u
XM1 a b vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1
.ends
.subckt two a vss
X7 a vss cap_cmim l=3u w=4u
XR1 a vss vss rppd w=1u l=10u m=1 b=0
.ends
.subckt none a vss
XR1 a vss vss rppd w=1u l=10u m=1 b=0
.ends
