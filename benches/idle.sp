pontrim idle: supply current once calibration is done
.include ../spice/pontrim_core.spice
.include ../spice/pontrim.spice
.include fixture_top.spice

vrst rst_s 0 pwl(0 0 2.3u 0 2.302u {vdd})
rrst rst_s rst_n 100
vincm incm 0 pwl(0 0 1u 0.35)
eservo servo 0 value={-0.1*(v(outp)-v(outn))}

* chop mode held from power-up, so calibration runs with it asserted, and released at 98.3 us, after which
* the chop phase is cleared on the edge at 100.5 us
vchop chop_s 0 pwl(0 {vdd} 98.3u {vdd} 98.302u 0)
rchop chop_s chop 100

* ngspice's default reltol of 1e-3 in this long transient, against the project's 1e-4: the edges of the
* clocked cells take half the time points, and the printed figures agree (design notes)
.option method=gear reltol=1e-3
.control
save v(outp) v(outn) v(done) v(half) v(servo) i(vdd) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n 106u
if $sim_status ne 0
  echo "Error: transient failed"
  quit 1
end
meas tran settled when v(done)=v(half) rise=1
let done_us = 1e6*settled
echo "done_us = $&done_us"

* with the chopper running over two whole chop periods, then with chop low
meas tran supply_chopped avg i(vdd) from=94u to=98u
meas tran supply avg i(vdd) from=101u to=106u
let idd_chop_ua = -1e6*supply_chopped
let idd_ua = -1e6*supply
echo "idd_chop_ua = $&idd_chop_ua"
echo "idd_ua = $&idd_ua"

* offset of the calibration made with chop asserted, read with chop low, and the chopped offset
meas tran servo_after avg v(servo) from=101u to=106u
meas tran servo_chopped avg v(servo) from=94u to=98u
let chop_cal_offset_uv = 1e6*abs(servo_after)
let chop_offset_idle_uv = 1e6*abs(servo_chopped)
echo "chop_cal_offset_uv = $&chop_cal_offset_uv"
echo "chop_offset_idle_uv = $&chop_offset_idle_uv"
meas tran bit7 find v(trim7) at=105.5u
meas tran bit6 find v(trim6) at=105.5u
meas tran bit5 find v(trim5) at=105.5u
meas tran bit4 find v(trim4) at=105.5u
meas tran bit3 find v(trim3) at=105.5u
meas tran bit2 find v(trim2) at=105.5u
meas tran bit1 find v(trim1) at=105.5u
meas tran bit0 find v(trim0) at=105.5u
meas tran level find v(half) at=105.5u
let chop_cal_code = 128*(bit7 gt level) + 64*(bit6 gt level) + 32*(bit5 gt level) + 16*(bit4 gt level) + 8*(bit3 gt level) + 4*(bit2 gt level) + 2*(bit1 gt level) + (bit0 gt level)
echo "chop_cal_code = $&chop_cal_code"
shell grep -h "sch_path" cells.spice
.endc
.end
