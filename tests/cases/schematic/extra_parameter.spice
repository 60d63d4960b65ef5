.subckt extra_parameter a b
XM1 a b b b sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=1p
.ends
