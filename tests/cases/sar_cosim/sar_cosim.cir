pontrim search logic through d_cosim with a stand-in core

.param vdd=1.2

.include $ROOT/spice/pontrim.spice

* stand-in core
.subckt pontrim_core vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
rin_p inp vss 1meg
rin_n inn vss 1meg
rout_p outp vcmref 100k
rout_n outn vcmref 100k
riref iref vss 50k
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

* threshold in codes, one value for each 100 us window
vthreshold threshold vss pwl(0 -5 99u -5 100u 0.2 199u 0.2 200u 100.3 299u 100.3 300u 100.6 399u 100.6
+ 400u 127.4 499u 127.4 500u 127.6 599u 127.6 600u 254.7 699u 254.7 700u 300)

* code as the dac sees it, with the half step subtracted while round is high
bcode code vss v = (v(trim7) > {vdd/2} ? 128 : 0) + (v(trim6) > {vdd/2} ? 64 : 0)
+ + (v(trim5) > {vdd/2} ? 32 : 0) + (v(trim4) > {vdd/2} ? 16 : 0)
+ + (v(trim3) > {vdd/2} ? 8 : 0) + (v(trim2) > {vdd/2} ? 4 : 0)
+ + (v(trim1) > {vdd/2} ? 2 : 0) + (v(trim0) > {vdd/2} ? 1 : 0)
bdac dac vss v = v(code) - (v(round) > {vdd/2} ? 0.5 : 0)
bdecision decision vss v = v(dac) > v(threshold) ? {vdd} : 0

* comparator latched on the rising strobe
asample [strobe decision] [strobe_d decision_d] core_input
alatch decision_d strobe_d null null comp_d null core_latch
acomp [comp_d] [comp] core_output
.model core_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model core_latch d_dff clk_delay=100p set_delay=100p reset_delay=100p
.model core_output dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends

* bench
vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 0.35
vinn inn 0 0.35
iref 0 iref 10u
vcmref vcmref 0 0.55
vclk clk_source 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 2.3u 0 2.302u {vdd}
+ 100.3u {vdd} 100.302u 0 102.3u 0 102.302u {vdd} 200.3u {vdd} 200.302u 0 202.3u 0 202.302u {vdd}
+ 300.3u {vdd} 300.302u 0 302.3u 0 302.302u {vdd} 400.3u {vdd} 400.302u 0 402.3u 0 402.302u {vdd}
+ 500.3u {vdd} 500.302u 0 502.3u 0 502.302u {vdd} 600.3u {vdd} 600.302u 0 602.3u 0 602.302u {vdd}
+ 700.3u {vdd} 700.302u 0 702.3u 0 702.302u {vdd})
rrst rst_source rst_n 100
crst rst_n 0 20f

xdut vdd vss inp inn outp outn iref vcmref clk rst_n done trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pontrim

* Every calibration runs in its own rst_n window of one transient. A second
* transient in the same ngspice process can drop d_cosim outputs, because
* d_cosim leaves its output history uninitialised.
.control
save v(clk) v(rst_n) v(done) v(trim7) v(trim6) v(xdut.cal) v(xdut.short) v(xdut.strobe) v(xdut.xcore.code) v(xdut.xcore.threshold)
tran 5n 800u
let period = 1u
let window = 100u
compose expected values 0 0 100 101 127 128 255 255
meas tran t_edge when v(clk)=0.6 rise=1

let run = 0
while run < 8
  let number = run + 1
  let start = run * window

  * code held in reset and at the end of the window
  let threshold = -1
  let reset_code = -1
  let final = -1
  meas tran threshold find v(xdut.xcore.threshold) at=$&start+1u
  meas tran reset_code find v(xdut.xcore.code) at=$&start+2u
  meas tran final find v(xdut.xcore.code) at=$&start+99.5u

  * rising clk edges from the rst_n rise up to done
  let t_reset = -1
  let t_done = -1
  meas tran t_reset when v(rst_n)=0.6 rise=$&number
  meas tran t_done when v(done)=0.6 rise=$&number
  let cycles = floor((t_done - t_edge) / period) - floor((t_reset - t_edge) / period)

  * code under test in each trial, read as the strobe rises
  let codes = vector(9) * 0 - 1
  let trial = 0
  while trial < 8
    let strobe_number = run * 8 + trial + 1
    let code = -1
    meas tran code find v(xdut.xcore.code) when v(xdut.strobe)=0.6 rise=$&strobe_number
    let codes[trial] = floor(code + 0.5)
    let trial = trial + 1
  end
  let codes[8] = floor(final + 0.5)
  let wanted = expected[run]
  echo threshold = $&threshold
  echo reset_code = $&reset_code
  let final_code = codes[8]
  echo final_code = $&final_code
  echo expected_code = $&wanted
  echo cycles = $&cycles
  echo codes = $&codes
  let run = run + 1
end

* one trial in rising edges after the synchronised release (window 3, threshold 100.3)
meas tran t_reset_3 when v(rst_n)=0.6 rise=3
let release = floor((t_reset_3 - t_edge) / period) + 3
meas tran t_cal_on when v(xdut.cal)=0.6 rise=3
meas tran t_short_on when v(xdut.short)=0.6 rise=18
meas tran t_short_off when v(xdut.short)=0.6 fall=18
meas tran t_strobe_on when v(xdut.strobe)=0.6 rise=18
meas tran t_strobe_off when v(xdut.strobe)=0.6 fall=18
meas tran t_bit7_off when v(trim7)=0.6 fall=1 from=200u
meas tran t_bit6_on when v(trim6)=0.6 rise=1 from=200u
meas tran t_done_3 when v(done)=0.6 rise=3
let cal_on = floor((t_cal_on - t_edge) / period) + 1 - release
let short_on = floor((t_short_on - t_edge) / period) + 1 - release
let short_off = floor((t_short_off - t_edge) / period) + 1 - release
let strobe_on = floor((t_strobe_on - t_edge) / period) + 1 - release
let strobe_off = floor((t_strobe_off - t_edge) / period) + 1 - release
let bit7_off = floor((t_bit7_off - t_edge) / period) + 1 - release
let bit6_on = floor((t_bit6_on - t_edge) / period) + 1 - release
let done_edge = floor((t_done_3 - t_edge) / period) + 1 - release
echo cal_on_edge = $&cal_on
echo trial2_short_on_edge = $&short_on
echo trial2_short_off_edge = $&short_off
echo trial2_strobe_on_edge = $&strobe_on
echo trial2_strobe_off_edge = $&strobe_off
echo trial2_bit7_off_edge = $&bit7_off
echo trial2_bit6_on_edge = $&bit6_on
echo done_edge = $&done_edge
.endc
.end
