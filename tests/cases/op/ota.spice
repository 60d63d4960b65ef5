* ota stand-in: its nets held at fixed voltages, so the bench's copy of the schematic sees every listed
* device deep in saturation except the probes xm3a (drain foldp at op_ota_n, gate mirp at 0.45 V) and
* xm7p (drain topp at vdd minus op_ota_p, gate vcmfb at the follower's 0.6 V through the servo)

.subckt pontrim_ota vdd vss inp inn outp outn foldp foldn vcmfb vtail vbpc vbnc vcmi cal cal_b short short_b ms ms_b mx mx_b ds dx ts_b tx_b
voutp outp vss 0.55
voutn outn vss 0.55
vfoldp foldp vss {op_ota_n}
vfoldn foldn vss 0.35
vvtail vtail vss 0.75
vvbpc vbpc vss 0.55
vvbnc vbnc vss 0.55

vtail tail vss 0.9
vgp gp vss 0.45
vgn gn vss 0.45
vmirp mirp vss 0.45
vmirn mirn vss 0.45
vtopp vdd topp {op_ota_p}
vtopn topn vss 0.85

* the choppers in the straight state, so the cascodes' sources sit on the folding and top nodes
vcsp csp vss {op_ota_n}
vcsn csn vss 0.35
vtsp vdd tsp {op_ota_p}
vtsn tsn vss 0.85
.ends
