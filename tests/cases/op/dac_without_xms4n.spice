* dac stand-in: every listed device deep in saturation except the probes xms7p and xmkn, and the
* unlisted switches in triode, and without XMS4n

.subckt pontrim_dac vdd vss ibias foldp foldn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim7_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b round round_b
ribias ibias vss 1meg
rfoldp foldp vss 1meg
rfoldn foldn vss 1meg

vnd nd vss 1.0
vng ng vss 0.5
vpd pd vss 0.2
vpg vdd pg 0.5

vprobe_gate_n probe_gate_n vss 0.6
vprobe_gate_p vdd probe_gate_p 0.6
vprobe_n probe_n vss {op_dac_n}
vprobe_p vdd probe_p {op_dac_p}

XMD pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU7a pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU7b pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU7c pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU7d pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU7e pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU7f pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU7g pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU7h pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU6a pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU6b pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU6c pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU6d pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU5a pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU5b pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMU4 pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMUL pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMR pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMS6n pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMS5n pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XML3n pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XML2n pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XML1n pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMHp pd pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMS7p probe_p probe_gate_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMK nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMKp nd ng vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMKn probe_n probe_gate_n vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1

* unlisted switches (off, or in the divider) in triode at 10 mV, which the bench must leave out
vswitch_drain vdd switch_drain 0.01
XMS7n switch_drain vss vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XML0p switch_drain vss vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XML0n switch_drain vss vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMHk switch_drain vss vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
.ends
