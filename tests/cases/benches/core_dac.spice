* transconductor with a trim current set by the code bits and the half-step cell

.subckt pontrim_core vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase
vbias vb vss 0.65
rcmfb vcmfb vb 1meg
riref iref vss 50k
rcomp comp vss 1meg
vcommon common vss 0.55

bcode code vss v = (v(trim7) > {vdd/2} ? 128 : 0) + (v(trim6) > {vdd/2} ? 64 : 0)
+ + (v(trim5) > {vdd/2} ? 32 : 0) + (v(trim4) > {vdd/2} ? 16 : 0)
+ + (v(trim3) > {vdd/2} ? 8 : 0) + (v(trim2) > {vdd/2} ? 4 : 0)
+ + (v(trim1) > {vdd/2} ? 2 : 0) + (v(trim0) > {vdd/2} ? 1 : 0)

* trim current: its own step below and above midscale, one planted jump and the half step
btrim trim vss v = {dac_ioffset} + (v(code) < 127.5 ? {dac_ilsb_lower} : {dac_ilsb_upper})*(v(code) - 128)
+ + (v(code) > {dac_jump_code} - 0.5 ? {dac_ijump} : 0) + (v(round) > {vdd/2} ? {dac_iround} : 0)

gp common outp inp inn {dac_gm/2}
gn outn common inp inn {dac_gm/2}
bp common outp i = v(trim)/2
bn outn common i = v(trim)/2

* no solution above dac_break_code, so any analysis that reaches it fails
bbreak broken vss i = 1e-9*ln({dac_break_code} + 0.5 - v(code))
rbroken broken vss 1meg

rp outp common {dac_rout}
rn outn common {dac_rout}
.ends
