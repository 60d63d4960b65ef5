pontrim chop: offset suppression in closed loop, with the trim 32 codes from null
.include ../spice/pontrim_core.spice

* supplies and references
vdd vdd 0 {vdd}
biref 0 iref i = 10u*tanh((v(vdd) - v(iref))/0.05)
vcmref_source vcmref_s 0 0.55
rcmref vcmref_s vcmref 1k

* clock with real edges, rising at 0.5 us + k us
vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_s clk 100

* chop phase held straight, then toggled on every rising clock edge from 4.5 us, as the search logic does
vphase phase_s 0 pulse(0 {vdd} 4.5002u 2n 2n 998n 2u)
rphase phase_s chop_phase 100

* search controls idle, code 160 puts about 32 steps of offset inside the choppers
vcal cal 0 0
vshort short 0 0
vstrobe strobe 0 0
vround round 0 0
vtrim7 trim7 0 {vdd}
vtrim6 trim6 0 0
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vdd 0 inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase pontrim_core
cloadp outp 0 1p
cloadn outn 0 1p
xcompload comp_buffered comp vdd 0 sg13g2_buf_1

* the host's loop feeds a tenth of the output difference back through the front end's source resistance
vincm incm 0 0.35
eservo servo 0 value={-0.1*(v(outp)-v(outn))}
einp inp_source incm value={v(servo)/2}
einn inn_source incm value={-v(servo)/2}
rsourcep inp_source inp 1k
rsourcen inn_source inn 1k

* common-mode servo into vcmfb, which sets the operating point the transient starts from and then holds its
* current, so the switched-capacitor loop starts settled
ecmservo cmservo 0 value={min(max(v(xdut.vb) + 100*((v(outp)+v(outn))/2 - 0.55), 0.2), {vdd})}
lcmservo cmservo xdut.vcmfb 1G

.nodeset v(outp)=0.55 v(outn)=0.55 v(xdut.vcmfb)=0.65 v(cmservo)=0.65
.option method=gear reltol=1e-4
.control
save v(servo) v(outp) v(outn)
tran 10n 10.5u
if $sim_status ne 0
  echo "Error: transient failed"
  quit 1
end

* unchopped over the two periods before the chopper starts, chopped over two whole chop periods
meas tran servo_straight avg v(servo) from=2.5u to=4.5u
meas tran servo_chopped avg v(servo) from=6.5u to=10.5u
let offset_unchopped_mv = 1000*abs(servo_straight)
let chop_offset_uv = 1e6*abs(servo_chopped)
echo "offset_unchopped_mv = $&offset_unchopped_mv"
echo "chop_offset_uv = $&chop_offset_uv"

* common mode over the chopped window
let outcm = (v(outp) + v(outn))/2
meas tran cm_chopped avg outcm from=6.5u to=10.5u
let chop_cm_mv = 1000*(cm_chopped - 0.55)
echo "chop_cm_mv = $&chop_cm_mv"
shell grep -h "sch_path" cells.spice
.endc
.end
