sg13_lv_nmos and sg13_lv_pmos, w=2u l=2u unless the nmos size is given, drain swept at a fixed gate drive
xn dn gn 0 0 sg13_lv_nmos w={nmos_w} l={nmos_l} ng={nmos_ng} m=1
vdn dn 0 0.6
vgn gn 0 {gate}

vsupply vdd 0 1.2
xp dp gp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
vdp vdd dp 0.6
vgp vdd gp {gate}

.control
save i(vdn) @n.xn.nsg13_lv_nmos[vdss] @n.xn.nsg13_lv_nmos[vds] @n.xn.nsg13_lv_nmos[sdint]
dc vdn 0 1.2 0.002
wrdata nmos.txt i(vdn) @n.xn.nsg13_lv_nmos[vdss] @n.xn.nsg13_lv_nmos[vds] @n.xn.nsg13_lv_nmos[sdint]
save i(vdp) @n.xp.nsg13_lv_pmos[vdss] @n.xp.nsg13_lv_pmos[vds] @n.xp.nsg13_lv_pmos[sdint]
dc vdp 0 1.2 0.002
wrdata pmos.txt i(vdp) @n.xp.nsg13_lv_pmos[vdss] @n.xp.nsg13_lv_pmos[vds] @n.xp.nsg13_lv_pmos[sdint]
.endc
.end
