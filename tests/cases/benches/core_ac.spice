* single-pole transconductor into a resistor, the outputs carry the fixture's 1 pF

.subckt pontrim_core vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
vbias vb vss 0.65
rcmfb vcmfb vb 1meg
vcommon common vss 0.55
gp common outp inp inn {ac_sign*ac_gm/2}
gn outn common inp inn {ac_sign*ac_gm/2}
rp outp common {ac_rout}
rn outn common {ac_rout}
riref iref vss 50k
rcomp comp vss 1meg
.ends
