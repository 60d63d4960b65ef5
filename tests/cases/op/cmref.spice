* follower stand-in: vb held at 0.6 V, every listed device deep in saturation

.subckt pontrim_cmref vdd vss vcmfb fb vb vtail
vvb vb vss 0.6
rvcmfb vcmfb vss 1meg
rvtail vtail vss 1meg

vnd nd vss 1.0
vng ng vss 0.5
vpd pd vss 0.2
vpg vdd pg 0.5

XM0 pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM1 pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM2 pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM3 nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM4 nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends
