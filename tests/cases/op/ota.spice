* ota stand-in: every listed device deep in saturation except the two probes, whose drain voltage is set
* by op_ota_n and op_ota_p, and unlisted gates in triode

.subckt pontrim_ota vdd vss inp inn outp outn foldp foldn vcmfb vtail vbpc vbnc vcmi cal cal_b short short_b
vcommon common vss 0.55
rp outp common 1meg
rn outn common 1meg
rfoldp foldp vss 1meg
rfoldn foldn vss 1meg

* bias of the saturated devices
vnd nd vss 1.0
vng ng vss 0.5
vpd pd vss 0.2
vpg vdd pg 0.5

* probes at 0.6 V of gate drive
vprobe_gate_n probe_gate_n vss 0.6
vprobe_gate_p vdd probe_gate_p 0.6
vprobe_n probe_n vss {op_ota_n}
vprobe_p vdd probe_p {op_ota_p}

XM0 pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM1A pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM1B pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM2A pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM2B pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM3A probe_n probe_gate_n vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM3B nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM4A nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM4B nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM5P nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM5N nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM6P pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM6N pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM7P probe_p probe_gate_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM7N pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

* gates in triode at 10 mV, which the bench must leave out
vgate_drain gate_drain vss 0.01
vgate_on gate_on vss {vdd}
XMSP1 gate_drain gate_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMO1 gate_drain gate_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
