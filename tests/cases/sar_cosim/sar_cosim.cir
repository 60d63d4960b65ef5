pontrim search logic through d_cosim with a stand-in comparator

.param vdd=1.2

* search logic, with the vectors of the top level
ainput [clk rst_n comp chop] [clk_d rst_n_d comp_d chop_d] pontrim_input
asearch [chop_d comp_d rst_n_d clk_d] [chop_phase_d done_d round_d strobe_d short_d cal_d ~trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] pontrim_search
aoutput [chop_phase_d done_d round_d strobe_d short_d cal_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [chop_phase done round strobe short cal trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] pontrim_output
.model pontrim_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model pontrim_search d_cosim simulation="$ROOT/build/logic/pontrim_sar_cosim.so" delay=200p
.model pontrim_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

* stand-in comparator and loads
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
cload_done done vss 5f
cload_chop_phase chop_phase vss 5f

* threshold in codes, one value for each 100 us window
vthreshold threshold_code vss pwl(0 -5 99u -5 100u 0.2 199u 0.2 200u 100.3 299u 100.3 300u 100.6 399u 100.6
+ 400u 127.4 499u 127.4 500u 127.6 599u 127.6 600u 254.7 699u 254.7 700u 300)

* code as the dac sees it, with the half step subtracted while round is high
bcode dac_code vss v = (v(trim7) > {vdd/2} ? 128 : 0) + (v(trim6) > {vdd/2} ? 64 : 0)
+ + (v(trim5) > {vdd/2} ? 32 : 0) + (v(trim4) > {vdd/2} ? 16 : 0)
+ + (v(trim3) > {vdd/2} ? 8 : 0) + (v(trim2) > {vdd/2} ? 4 : 0)
+ + (v(trim1) > {vdd/2} ? 2 : 0) + (v(trim0) > {vdd/2} ? 1 : 0)
bdac dac_level vss v = v(dac_code) - (v(round) > {vdd/2} ? 0.5 : 0)
bdecision decision vss v = v(dac_level) > v(threshold_code) ? {vdd} : 0

* comparator latched on the rising strobe
asample [strobe decision] [latch_clock latch_data] core_input
alatch latch_data latch_clock null null latch_out null core_latch
acomp [latch_out] [comp] core_output
.model core_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model core_latch d_dff clk_delay=100p set_delay=100p reset_delay=100p
.model core_output dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* bench
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 2.3u 0 2.302u {vdd}
+ 100.3u {vdd} 100.302u 0 102.3u 0 102.302u {vdd} 200.3u {vdd} 200.302u 0 202.3u 0 202.302u {vdd}
+ 300.3u {vdd} 300.302u 0 302.3u 0 302.302u {vdd} 400.3u {vdd} 400.302u 0 402.3u 0 402.302u {vdd}
+ 500.3u {vdd} 500.302u 0 502.3u 0 502.302u {vdd} 600.3u {vdd} 600.302u 0 602.3u 0 602.302u {vdd}
+ 700.3u {vdd} 700.302u 0 702.3u 0 702.302u {vdd})
rrst rst_source rst_n 100
crst rst_n 0 20f

* chop high from time zero, low from the fourth window's done to the seventh calibration
vchop chop_source 0 pwl(0 {vdd} 393.8u {vdd} 393.802u 0 640.3u 0 640.302u {vdd})
rchop chop_source chop 100
cchop chop 0 20f

* Every calibration runs in its own rst_n window of one transient. A second
* transient in the same ngspice process can drop d_cosim outputs, because
* d_cosim leaves its output history uninitialised.
.control
save v(clk) v(rst_n) v(chop) v(done) v(chop_phase) v(trim7) v(trim6) v(cal) v(short) v(strobe) v(dac_code) v(threshold_code)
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
  meas tran threshold find v(threshold_code) at=$&start+1u
  meas tran reset_code find v(dac_code) at=$&start+2u
  meas tran final find v(dac_code) at=$&start+99.5u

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
    meas tran code find v(dac_code) when v(strobe)=0.6 rise=$&strobe_number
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

  * chop_phase just ahead of the reset, through calibration, and its rises after done
  let stop = start + 100.3u
  if run eq 7
    let stop = 800u
  end
  let phase_ahead = -1
  let phase_calibrating = -1
  meas tran phase_ahead find v(chop_phase) at=$&start+0.29u
  meas tran phase_calibrating max v(chop_phase) from=$&start+0.4u to=$&t_done+0.5u
  let rises = 0
  let first_edge = -1
  let rise = 1
  while rise < 10
    let t_rise = -1
    meas tran t_rise when v(chop_phase)=0.6 rise=$&rise from=$&t_done to=$&stop
    if t_rise lt 0
      break
    end
    let rises = rise
    if rise eq 1
      let first_edge = floor((t_rise - t_done) / period + 0.5)
    end
    let rise = rise + 1
  end
  let phase_ahead = phase_ahead gt 0.6
  let phase_calibrating = phase_calibrating gt 0.6
  echo phase_ahead_of_reset = $&phase_ahead
  echo phase_in_calibration = $&phase_calibrating
  echo phase_rises = $&rises
  echo phase_first_edge = $&first_edge
  let run = run + 1
end

* chop_phase after the fall of chop in window 4, high before the third edge and cleared by it
meas tran t_chop_fall when v(chop)=0.6 fall=1
meas tran phase_before_clear max v(chop_phase) from=$&t_chop_fall+1.8u to=$&t_chop_fall+2.6u
meas tran phase_after_clear max v(chop_phase) from=$&t_chop_fall+2.8u to=400.2u
let high_before_clear = phase_before_clear gt 0.6
let high_after_clear = phase_after_clear gt 0.6
echo phase_high_before_clear = $&high_before_clear
echo phase_high_after_clear = $&high_after_clear

* one trial in rising edges after the synchronised release (window 3, threshold 100.3)
meas tran t_reset_3 when v(rst_n)=0.6 rise=3
let release = floor((t_reset_3 - t_edge) / period) + 3
meas tran t_cal_on when v(cal)=0.6 rise=3
meas tran t_short_on when v(short)=0.6 rise=18
meas tran t_short_off when v(short)=0.6 fall=18
meas tran t_strobe_on when v(strobe)=0.6 rise=18
meas tran t_strobe_off when v(strobe)=0.6 fall=18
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
