* transconductor whose gm moves with the input common mode, with a trim current set by the code bits
* and the half-step cell, and an offset current that moves with the input common mode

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

* gm(cm) = cm_gm*(1 + cm_gm_slope*(cm - 0.35)), trim and offset currents as in the description
bcm cm vss v = (v(inp) + v(inn))/2
btrim trim vss v = {cm_ioffset} + {cm_ilsb}*(v(code) - 128) + (v(round) > {vdd/2} ? -{cm_ilsb}/2 : 0)
+ + {cm_icm}*(v(cm) - 0.35)
bp common outp i = {cm_gm}*(1 + {cm_gm_slope}*(v(cm) - 0.35))*v(inp,inn)/2 + v(trim)/2
bn outn common i = {cm_gm}*(1 + {cm_gm_slope}*(v(cm) - 0.35))*v(inp,inn)/2 + v(trim)/2

* no solution above cm_break_code, so any analysis that reaches it fails
bbreak broken vss i = 1e-9*ln({cm_break_code} + 0.5 - v(code))
rbroken broken vss 1meg

rp outp common 1meg
rn outn common 1meg
.ends
