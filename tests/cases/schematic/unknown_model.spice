.subckt unknown_model a b
XM1 a b b b sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
