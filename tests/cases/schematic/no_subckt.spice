* a device without its subcircuit
XM1 a b c c sg13_lv_nmos w=1u l=0.13u ng=1 m=1
