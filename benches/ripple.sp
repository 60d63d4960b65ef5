pontrim ripple: output ripple at the chop frequency in unity feedback and in a gain-10 capacitive stage
.include ../spice/pontrim_core.spice

* supplies and references, shared by the two amplifiers
vdd vdd 0 {vdd}
biref_unity 0 iref_unity i = 10u*tanh((v(vdd) - v(iref_unity))/0.05)
biref_stage 0 iref_stage i = 10u*tanh((v(vdd) - v(iref_stage))/0.05)
vcmref_source vcmref_s 0 0.55
rcmref_unity vcmref_s vcmref_unity 1k
rcmref_stage vcmref_s vcmref_stage 1k

* clock with real edges, rising at 0.5 us + k us, and the chop phase toggled on every rising edge
vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_s clk 100
vphase phase_s 0 pulse(0 {vdd} 0.5002u 2n 2n 998n 2u)
rphase phase_s chop_phase 100

* search idle at code 128, where a typical die without mismatch ends its calibration
vcal cal 0 0
vshort short 0 0
vstrobe strobe 0 0
vround round 0 0
vtrim7 trim7 0 {vdd}
vlow low 0 0

* unity feedback, each output 0.2 V down to the opposite input
xunity vdd 0 inp_unity inn_unity outp_unity outn_unity iref_unity vcmref_unity clk comp_unity cal short strobe round trim7 low low low low low low low chop_phase pontrim_core
eunityp inp_unity 0 value={v(outn_unity) - 0.2}
eunityn inn_unity 0 value={v(outp_unity) - 0.2}
cloadp_unity outp_unity 0 1p
cloadn_unity outn_unity 0 1p
xcompload_unity comp_buffered_unity comp_unity vdd 0 sg13g2_buf_1

* gain-10 capacitive stage, 10 pF in and 1 pF back, with a 10 Gohm dc path in unity feedback
xstage vdd 0 inp_stage inn_stage outp_stage outn_stage iref_stage vcmref_stage clk comp_stage cal short strobe round trim7 low low low low low low low chop_phase pontrim_core
vsignal signal 0 0.35
cinp signal inp_stage 10p
cinn signal inn_stage 10p
cfbp outn_stage inp_stage 1p
cfbn outp_stage inn_stage 1p
edcp dcp 0 value={v(outn_stage) - 0.2}
edcn dcn 0 value={v(outp_stage) - 0.2}
rdcp dcp inp_stage 10g
rdcn dcn inn_stage 10g
cloadp_stage outp_stage 0 1p
cloadn_stage outn_stage 0 1p
xcompload_stage comp_buffered_stage comp_stage vdd 0 sg13g2_buf_1

* common-mode servos into vcmfb, which set the starting point and then hold their current
ecmservo_unity cmservo_unity 0 value={min(max(v(xunity.vb) + 100*((v(outp_unity)+v(outn_unity))/2 - 0.55), 0.2), {vdd})}
lcmservo_unity cmservo_unity xunity.vcmfb 1G
ecmservo_stage cmservo_stage 0 value={min(max(v(xstage.vb) + 100*((v(outp_stage)+v(outn_stage))/2 - 0.55), 0.2), {vdd})}
lcmservo_stage cmservo_stage xstage.vcmfb 1G

.nodeset v(outp_unity)=0.55 v(outn_unity)=0.55 v(xunity.vcmfb)=0.65 v(cmservo_unity)=0.65
.nodeset v(outp_stage)=0.55 v(outn_stage)=0.55 v(xstage.vcmfb)=0.65 v(cmservo_stage)=0.65
.option method=gear reltol=1e-4
.control
save v(outp_unity) v(outn_unity) v(outp_stage) v(outn_stage)
tran 10n 6.5u
if $sim_status ne 0
  echo "Error: transient failed"
  quit 1
end

* over two whole chop periods: the peak-to-peak output, and the square wave from the half-period means
let unity = v(outp_unity) - v(outn_unity)
let stage = v(outp_stage) - v(outn_stage)
meas tran unity_high max unity from=2.5u to=6.5u
meas tran unity_low min unity from=2.5u to=6.5u
meas tran stage_high max stage from=2.5u to=6.5u
meas tran stage_low min stage from=2.5u to=6.5u
meas tran unity_crossed_a avg unity from=2.5u to=3.5u
meas tran unity_straight_a avg unity from=3.5u to=4.5u
meas tran unity_crossed_b avg unity from=4.5u to=5.5u
meas tran unity_straight_b avg unity from=5.5u to=6.5u
meas tran stage_crossed_a avg stage from=2.5u to=3.5u
meas tran stage_straight_a avg stage from=3.5u to=4.5u
meas tran stage_crossed_b avg stage from=4.5u to=5.5u
meas tran stage_straight_b avg stage from=5.5u to=6.5u
let ripple_unity_pp_mv = 1000*(unity_high - unity_low)
let ripple_stage_pp_mv = 1000*(stage_high - stage_low)
let ripple_unity_uv = 1e6*abs(unity_crossed_a + unity_crossed_b - unity_straight_a - unity_straight_b)/2
let ripple_stage_uv = 1e6*abs(stage_crossed_a + stage_crossed_b - stage_straight_a - stage_straight_b)/2
echo "ripple_unity_pp_mv = $&ripple_unity_pp_mv"
echo "ripple_stage_pp_mv = $&ripple_stage_pp_mv"
echo "ripple_unity_uv = $&ripple_unity_uv"
echo "ripple_stage_uv = $&ripple_stage_uv"
shell grep -h "sch_path" cells.spice
.endc
.end
