pontrim idle: supply current once calibration is done
.include ../spice/pontrim_core.spice
.include ../spice/pontrim.spice
.include fixture_top.spice

vrst rst_s 0 pwl(0 0 2.3u 0 2.302u {vdd})
rrst rst_s rst_n 100
vincm incm 0 pwl(0 0 1u 0.35)
eservo servo 0 value={-0.1*(v(outp)-v(outn))}

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(done) v(half) i(vdd)
tran 20n 100u
if $sim_status ne 0
  echo "Error: transient failed"
  quit 1
end
meas tran settled when v(done)=v(half) rise=1
meas tran supply avg i(vdd) from=95u to=100u
let idd_ua = -1e6*supply
let done_us = 1e6*settled
echo "done_us = $&done_us"
echo "idd_ua = $&idd_ua"
shell grep -h "sch_path" cells.spice
.endc
.end
