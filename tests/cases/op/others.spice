* cmfb and comparator stand-ins, which the bench does not read

.subckt pontrim_cmfb vdd vss clk outp outn vcmref vb vcmfb
rclk clk vss 1meg
.ends

.subckt pontrim_comp vdd vss inp inn strobe comp
rcomp comp vss 1meg
.ends

* chopper drives held in the straight state
.subckt pontrim_chop vdd vss phase phase_b cal ms ms_b mx mx_b ds dx ts_b tx_b
vms ms vss {vdd}
vms_b ms_b vss 0
vmx mx vss 0
vmx_b mx_b vss {vdd}
vds ds vss {vdd}
vdx dx vss 0
vts_b ts_b vss 0
vtx_b tx_b vss {vdd}
.ends
