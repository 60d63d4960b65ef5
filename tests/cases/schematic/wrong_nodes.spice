.subckt wrong_nodes a b c
XM1 a b c sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
