* differential output that limits as a tanh, with a limit of its own on each side and an input offset

.subckt pontrim_core vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase
vbias vb vss 0.65
rcmfb vcmfb vb 1meg
bdiff diff vss v = v(inp,inn) - {swing_offset}
bswing swing vss v = v(diff) > 0 ? {swing_pos}*tanh({swing_gain}*v(diff)/{swing_pos}) : {swing_neg}*tanh({swing_gain}*v(diff)/{swing_neg})
boutp outp vss v = 0.55 + v(swing)/2
boutn outn vss v = 0.55 - v(swing)/2
riref iref vss 50k
rcomp comp vss 1meg
.ends
