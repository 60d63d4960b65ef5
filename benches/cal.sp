pontrim cal: start-up calibration with the search logic, offset before and after
.include ../spice/pontrim_core.spice
.include ../spice/pontrim.spice
.include fixture_top.spice

* reset released at 16.3 us, after the common mode has settled
vrst rst_s 0 pwl(0 0 16.3u 0 16.302u {vdd})
rrst rst_s rst_n 100

* input common mode, stepped by 50 mV at the end for the cmrr
vincm incm 0 pwl(0 0 1u 0.35 115u 0.35 115.5u 0.40)

* the bench servo nulls the output before reset and after done, a tenth of the output difference
* back into the inputs, and 10 mV is held between the pins during the search
venable enable 0 pwl(0 1 16u 1 16.1u 0 109u 0 109.1u 1)
eservo servo 0 value={v(enable)*(-0.1*(v(outp)-v(outn))) + (1 - v(enable))*0.01}

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(servo) v(rst_n) v(done) v(half) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n 120u

meas tran servo_before avg v(servo) from=14u to=16u
meas tran servo_after avg v(servo) from=113u to=115u
meas tran servo_shifted avg v(servo) from=118u to=120u
let offset_before_uv = 1e6*abs(servo_before)
let offset_after_uv = 1e6*abs(servo_after)
echo "offset_before_uv = $&offset_before_uv"
echo "offset_after_uv = $&offset_after_uv"

* cmrr from the offset shift over a 50 mV common-mode step
let offset_shift = abs(servo_shifted - servo_after) + 1e-12
let cmrr_db = 20*log10(0.05/offset_shift)
echo "cmrr_db = $&cmrr_db"

* cycles from the reset release to done, counted in rising clock edges
meas tran release when v(rst_n)=v(half) rise=1
meas tran settled when v(done)=v(half) rise=1
let first_edge = 0.5e-6 + ceil((release - 0.5e-6)/1e-6)*1e-6
let cycles = floor((settled - first_edge)/1e-6 + 1e-3) + 1
echo "cycles = $&cycles"

* final code and the output common mode after done
meas tran bit7 find v(trim7) at=112u
meas tran bit6 find v(trim6) at=112u
meas tran bit5 find v(trim5) at=112u
meas tran bit4 find v(trim4) at=112u
meas tran bit3 find v(trim3) at=112u
meas tran bit2 find v(trim2) at=112u
meas tran bit1 find v(trim1) at=112u
meas tran bit0 find v(trim0) at=112u
meas tran level find v(half) at=112u
let code = 128*(bit7 gt level) + 64*(bit6 gt level) + 32*(bit5 gt level) + 16*(bit4 gt level) + 8*(bit3 gt level) + 4*(bit2 gt level) + 2*(bit1 gt level) + (bit0 gt level)
echo "code = $&code"
let outcm = (v(outp) + v(outn))/2
meas tran cm_after_high max outcm from=113u to=115u
meas tran cm_after_low min outcm from=113u to=115u
let cm_after_mv = 1000*(cm_after_high - 0.55)
if 0.55 - cm_after_low > cm_after_high - 0.55
  let cm_after_mv = 1000*(0.55 - cm_after_low)
end
echo "cm_after_mv = $&cm_after_mv"
shell grep -h "sch_path" cells.spice
.endc
.end
