* a MIM plate with a width that is no number
.subckt one a b
XC1 a b cap_cmim w=10x l=10u m=1
.ends
