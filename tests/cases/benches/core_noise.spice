* ideal gain behind a resistor in series with the input

.subckt pontrim_core vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase
vbias vb vss 0.65
rcmfb vcmfb vb 1meg
riref iref vss 50k
rcomp comp vss 1meg
vcommon common vss 0.55
einput input vss inp inn 1
rnoise input noisy {noise_r}
eoutp outp common noisy vss {noise_gain/2}
eoutn outn common vss noisy {noise_gain/2}
.ends
