* bias stand-in: fixed bias voltages, every listed device deep in saturation except the probes xb9 and xf5

.subckt pontrim_bias vdd vss iref vcmref vtail vbpc vbnc vtailref vcmi ibias_dac
riref iref vss 50k
rvtailref vtailref vss 1meg
rvtail vtail vss 1meg
rvbpc vbpc vss 1meg
rvbnc vbnc vss 1meg
rvcmi vcmi vss 1meg
ribias ibias_dac vss 1meg
rvcmref vcmref vss 1meg

vnd nd vss 1.0
vng ng vss 0.5
vpd pd vss 0.2
vpg vdd pg 0.5

vprobe_gate_n probe_gate_n vss 0.6
vprobe_gate_p vdd probe_gate_p 0.6
vprobe_n probe_n vss {op_bias_n}
vprobe_p vdd probe_p {op_bias_p}

XB1 nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XB2 nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XB3 pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XB4 nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XB5 pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XB6 pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XB7 nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XB9 probe_n probe_gate_n vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XF1 nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XF5 probe_p probe_gate_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends
