pontrim startup: output common mode from power-up, reset held
.include ../spice/pontrim_core.spice
.include ../spice/pontrim.spice
.include fixture_top.spice

vrst rst_s 0 0
rrst rst_s rst_n 100
vincm incm 0 pwl(0 0 1u 0.35)

* the differential loop is closed by a proportional bench servo, a tenth of the output difference
eservo servo 0 value={-0.1*(v(outp)-v(outn))}

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(vdd)
tran 5n 30u
let outcm = (v(outp) + v(outn))/2
meas tran cm_high max outcm from=20u to=30u
meas tran cm_low min outcm from=20u to=30u
let cm_error_mv = 1000*(cm_high - 0.55)
if 0.55 - cm_low > cm_high - 0.55
  let cm_error_mv = 1000*(0.55 - cm_low)
end
echo "cm_error_mv = $&cm_error_mv"
shell grep -h "sch_path" cells.spice
.endc
.end
