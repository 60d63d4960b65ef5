* single-pole transconductor into a resistor, the outputs carry the fixture's 1 pF

.subckt pontrim_core vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase
vbias vb vss 0.65
rcmfb vcmfb vb 1meg
vcommon common vss 0.55
* the transconductance is ac_crossed times larger in the crossed chop state
bcrossed crossed vss v = 1 + ({ac_crossed} - 1)*max(0, min(1, v(chop_phase,vss)/{vdd}))
bgp common outp i = {ac_sign*ac_gm/2}*v(crossed)*v(inp,inn)
bgn outn common i = {ac_sign*ac_gm/2}*v(crossed)*v(inp,inn)
rp outp common {ac_rout}
rn outn common {ac_rout}
riref iref vss 50k
rcomp comp vss 1meg
.ends
