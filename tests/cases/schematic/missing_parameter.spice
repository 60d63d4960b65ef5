.subckt missing_parameter a b
XM1 a b b b sg13_lv_nmos w=1u l=0.13u m=1
.ends
