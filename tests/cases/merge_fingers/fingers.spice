* two devices of three fingers, one finger drawn the other way round, and neighbours that must stay apart
.subckt cell a b c d vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=12u as=5p ps=20u w=2u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=7p pd=28u as=11p ps=44u w=2u l=1u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 a g b d sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=1u pre_layout=0
X6 a g b d sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=1u pre_layout=0
X7 a b rhigh l=3.6u w=4u
Cw0 a b 1.5e-15
.ends cell
