* two-pole transconductor: an internal pole, then the outputs' resistance and the fixture's 1 pF

.subckt pontrim_core vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase
vbias vb vss 0.65
rcmfb vcmfb vb 1meg
vcommon common vss 0.55
einner inner vss inp inn 1
rinner inner innerf 1k
cinner innerf vss {1/(2*3.141592653589793*1e3*step_pole2)}
gp common outp innerf vss {step_gm/2}
gn outn common innerf vss {step_gm/2}
rp outp common {step_rout}
rn outn common {step_rout}
riref iref vss 50k
rcomp comp vss 1meg
.ends
