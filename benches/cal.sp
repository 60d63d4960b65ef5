pontrim cal: start-up calibration with the search logic, offset before and after
.include ../spice/pontrim_core.spice
.include ../spice/pontrim.spice
.include fixture_top.spice

* reset released at 11.3 us, once the servo has settled to 0.02 % at slow_cold
vrst rst_s 0 pwl(0 0 11.3u 0 11.302u {vdd})
rrst rst_s rst_n 100

* the host's servo feeds a tenth of the output difference back into the inputs while rst_n is low
* and again from the rise of done, and holds 10 mV between the pins in between
bhold hold 0 v = max(0, min(1, v(rst_n)/{vdd}))*(1 - max(0, min(1, v(done)/{vdd})))
eservo servo 0 value={(1 - v(hold))*(-0.1*(v(outp)-v(outn))) + v(hold)*0.01}

* time since done at 1 V/us, which places the common-mode step. rsince gives the node a dc path for
* the operating point, and its 1 ms time constant delays the step by 5 ns.
bsince 0 since i = 1e-6*max(0, min(1, v(done)/{vdd}))
csince since 0 1p
rsince since 0 1g

* input common mode, stepped by 50 mV from 3 to 3.5 us after done for the cmrr
vincm incm_rest 0 pwl(0 0 1u 0.35)
bstep incm incm_rest v = 0.05*max(0, min(1, (v(since) - 3)/0.5))

* chop mode asserted 6.5 us after done, half a period from a clock edge, with a 2 ns edge
bchop chop_s 0 v = {vdd}*max(0, min(1, (v(since) - 6.5)/0.002))
rchop chop_s chop 100

* ngspice's default reltol of 1e-3 in this long transient, against the project's 1e-4: the edges of the
* clocked cells take half the time points, and the printed figures agree (design notes)
.option method=gear reltol=1e-3
.control
save v(outp) v(outn) v(servo) v(rst_n) v(done) v(half) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* done is expected at 101.5 us, and a search that ends later than 103 us fails its windows
tran 20n 114.5u
if $sim_status ne 0
  echo "Error: transient failed"
  quit 1
end

wrdata cal.dat v(outp) v(outn) v(done) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

meas tran release when v(rst_n)=v(half) rise=1
meas tran settled when v(done)=v(half) rise=1

* windows after done, in whole clock periods. Without a done, or with one too late for the run,
* the last window stays past the end and the run stops with an error.
let chopped_stop = 1
let chopped_stop = settled + 11.5e-6
if chopped_stop > time[length(time) - 1]
  echo "Error: no done, or done too late for the windows after it"
  quit 1
end
let shifted_stop = settled + 6.5e-6
let chopped_start = settled + 9.5e-6
let after_start = settled + 1e-6
let after_stop = settled + 3e-6
let shifted_start = settled + 4.5e-6

meas tran servo_before avg v(servo) from=9u to=11u
meas tran servo_after avg v(servo) from=$&after_start to=$&after_stop
meas tran servo_shifted avg v(servo) from=$&shifted_start to=$&shifted_stop
let offset_before_uv = 1e6*abs(servo_before)
let offset_after_uv = 1e6*abs(servo_after)
echo "offset_before_uv = $&offset_before_uv"
echo "offset_after_uv = $&offset_after_uv"

* cmrr from the offset shift over a 50 mV common-mode step
let offset_shift = abs(servo_shifted - servo_after) + 1e-12
let cmrr_db = 20*log10(0.05/offset_shift)
echo "cmrr_db = $&cmrr_db"

* chopped offset, the input-referred mean over one whole chop period. The synchroniser and the edge
* after it put the first toggle 9 us after done, and the window opens half a period later.
meas tran servo_chopped avg v(servo) from=$&chopped_start to=$&chopped_stop
let chop_offset_after_uv = 1e6*abs(servo_chopped)
echo "chop_offset_after_uv = $&chop_offset_after_uv"

* cycles from the reset release to done, counted in rising clock edges
let first_edge = 0.5e-6 + ceil((release - 0.5e-6)/1e-6)*1e-6
let cycles = floor((settled - first_edge)/1e-6 + 1e-3) + 1
echo "cycles = $&cycles"

* final code
meas tran bit7 find v(trim7) at=$&after_stop
meas tran bit6 find v(trim6) at=$&after_stop
meas tran bit5 find v(trim5) at=$&after_stop
meas tran bit4 find v(trim4) at=$&after_stop
meas tran bit3 find v(trim3) at=$&after_stop
meas tran bit2 find v(trim2) at=$&after_stop
meas tran bit1 find v(trim1) at=$&after_stop
meas tran bit0 find v(trim0) at=$&after_stop
meas tran level find v(half) at=$&after_stop
let code = 128*(bit7 gt level) + 64*(bit6 gt level) + 32*(bit5 gt level) + 16*(bit4 gt level) + 8*(bit3 gt level) + 4*(bit2 gt level) + 2*(bit1 gt level) + (bit0 gt level)
echo "code = $&code"

* output common mode from done to the step. The window opens 0 cycles after done, because the
* common mode is already flat there (4.8 mV at typ, 5.6 mV at slow_cold under mismatch).
let outcm = (v(outp) + v(outn))/2
meas tran cm_after_high max outcm from=$&settled to=$&after_stop
meas tran cm_after_low min outcm from=$&settled to=$&after_stop
let cm_after_mv = 1000*(cm_after_high - 0.55)
if 0.55 - cm_after_low > cm_after_high - 0.55
  let cm_after_mv = 1000*(0.55 - cm_after_low)
end
echo "cm_after_mv = $&cm_after_mv"

shell grep -h "sch_path" cells.spice
.endc
.end
