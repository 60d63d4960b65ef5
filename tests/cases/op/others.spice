* cmfb and comparator stand-ins, which the bench does not read

.subckt pontrim_cmfb vdd vss clk outp outn vcmref vb vcmfb
rclk clk vss 1meg
.ends

.subckt pontrim_comp vdd vss inp inn strobe comp
rcomp comp vss 1meg
.ends
