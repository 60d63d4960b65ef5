pontrim startup: output common mode from power-up, reset held
.include ../spice/pontrim_core.spice
.include ../spice/pontrim.spice
.include fixture_top.spice
vchop chop 0 0

vrst rst_s 0 0
rrst rst_s rst_n 100
vincm incm 0 pwl(0 0 1u 0.35)

* the differential loop is closed by a proportional bench servo, a tenth of the output difference
eservo servo 0 value={-0.1*(v(outp)-v(outn))}

* ngspice's default reltol of 1e-3 in this long transient, against the project's 1e-4: the edges of the
* clocked cells take half the time points, and the printed figures agree (design notes)
.option method=gear reltol=1e-3
.control
save v(outp) v(outn) v(vdd)
tran 20n 30u
if $sim_status ne 0
  echo "Error: transient failed"
  quit 1
end
let outcm = (v(outp) + v(outn))/2
meas tran cm_high max outcm from=20u to=30u
meas tran cm_low min outcm from=20u to=30u
let cm_error_mv = 1000*(cm_high - 0.55)
if 0.55 - cm_low > cm_high - 0.55
  let cm_error_mv = 1000*(0.55 - cm_low)
end
echo "cm_error_mv = $&cm_error_mv"

* settling in whole 1 us periods from power-up, so 20 or fewer meets the window above, and 31 means the
* common mode is still outside at the end
let cm_excess = abs(outcm - 0.55) - 0.01
meas tran cm_last_out when cm_excess=0 cross=last
let cm_settle_cycles = ceil(cm_last_out/1e-6)
if cm_excess[length(cm_excess) - 1] > 0
  let cm_settle_cycles = 31
end
echo "cm_settle_cycles = $&cm_settle_cycles"
shell grep -h "sch_path" cells.spice
.endc
.end
