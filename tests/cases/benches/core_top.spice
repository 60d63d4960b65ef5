* core for the transient benches: fast amplifier, trim, ideal latched comparator

.subckt pontrim_core vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase
riref iref vss 50k
* the nodes that the core benches' common-mode servo reaches
vbias vb vss 0.65
rcmfb vcmfb vb 1meg
rclk clk vss {top_rclk}
* a 1 ohm load holds the clock low before top_clk_start and after top_clk_stop
bclk_hold clk vss i = v(clk,vss)*(u({top_clk_start} - time) + u(time - {top_clk_stop}))
cclk clk vss 20f
cload7 trim7 vss 5f
cload6 trim6 vss 5f
cload5 trim5 vss 5f
cload4 trim4 vss 5f
cload3 trim3 vss 5f
cload2 trim2 vss 5f
cload1 trim1 vss 5f
cload0 trim0 vss 5f
cload_round round vss 5f
cload_cal cal vss 5f
cload_short short vss 5f
cload_strobe strobe vss 5f

* supply current, with more drawn while cal is high
rsupply vdd vss {top_rsupply}
bsupply_cal vdd vss i = {top_ical}*max(0, min(1, v(cal,vss)/{vdd}))

* code and half step as the dac sees them
bcode code vss v = 128*v(bit7) + 64*v(bit6) + 32*v(bit5) + 16*v(bit4) + 8*v(bit3) + 4*v(bit2) + 2*v(bit1) + v(bit0)
bbit7 bit7 vss v = max(0, min(1, v(trim7,vss)/{vdd}))
bbit6 bit6 vss v = max(0, min(1, v(trim6,vss)/{vdd}))
bbit5 bit5 vss v = max(0, min(1, v(trim5,vss)/{vdd}))
bbit4 bit4 vss v = max(0, min(1, v(trim4,vss)/{vdd}))
bbit3 bit3 vss v = max(0, min(1, v(trim3,vss)/{vdd}))
bbit2 bit2 vss v = max(0, min(1, v(trim2,vss)/{vdd}))
bbit1 bit1 vss v = max(0, min(1, v(trim1,vss)/{vdd}))
bbit0 bit0 vss v = max(0, min(1, v(trim0,vss)/{vdd}))
bhalf half vss v = max(0, min(1, v(round,vss)/{vdd}))

* input offset with its common-mode dependence, pins disconnected while cal is high
bconnect connect vss v = 1 - max(0, min(1, v(cal,vss)/{vdd}))
* the offset inside the choppers changes sign in the crossed state, and top_vdown outside them does not
bsign sign vss v = 1 - 2*max(0, min(1, v(chop_phase,vss)/{vdd}))
boffset offset vss v = v(sign)*({top_vos} + {top_cm_slope}*((v(inp) + v(inn))/2 - 0.35)
+ + {top_lsb}*(v(code) - 128 - 0.5*v(half))) + {top_vdown}
binput input vss v = v(connect)*v(inp,inn) + v(offset)
* the 100 ns filter breaks the algebraic loop through the bench servo, where a 1e5 gain stalls the timestep
rinput input filtered 1k
cinput filtered vss 100p
bdiff diff vss v = {top_limit}*tanh({top_gain}*v(filtered)/{top_limit})

* output common mode over time: a start-up overshoot, then excursions to top_cm_high and to top_cm_low after top_cm_at
vcommon common vss pwl(0 0 2u {0.55 + top_cm_early} 15u {0.55 + top_cm_final} {top_cm_at} {0.55 + top_cm_final}
+ {top_cm_at + 0.5e-6} {0.55 + top_cm_high} {top_cm_at + 1e-6} {0.55 + top_cm_final} {top_cm_at + 1.5e-6} {0.55 + top_cm_final}
+ {top_cm_at + 2e-6} {0.55 + top_cm_low} {top_cm_at + 2.5e-6} {0.55 + top_cm_final})
eoutp outp common diff vss 0.5
eoutn outn common diff vss -0.5

* comparator latched on the rising strobe
bdecision decision vss v = {vdd}*(0.5 + 0.5*tanh(v(outp,outn)/1m))
asample [strobe decision] [strobe_d decision_d] core_input
alatch decision_d strobe_d null null comp_d null core_latch
acomp [comp_d] [comp] core_output
.model core_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model core_latch d_dff clk_delay=100p set_delay=100p reset_delay=100p
.model core_output dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends
