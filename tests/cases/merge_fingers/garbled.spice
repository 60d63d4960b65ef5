.subckt cell a b vss
X0 a g b vss sg13_lv_nmos ad=1p pd 4u w=2u l=1u
.ends cell
