pontrim noise: input-referred noise density at 100 kHz
.include ../spice/pontrim_core.spice
.include fixture_core.spice
vcode code 0 128

* a low source resistance keeps the front end's own noise out of the figure
vincm incm 0 0.35
vsignal signal 0 dc 0 ac 1
einp inp_source incm value={v(dmheld)/2 + v(signal)/2}
einn inn_source incm value={-v(dmheld)/2 - v(signal)/2}
rsourcep inp_source inp 50
rsourcen inn_source inn 50

.nodeset v(outp)=0.55 v(outn)=0.55 v(xdut.vcmfb)=0.65 v(cmservo)=0.65
.control
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
let servo_cm_mv = 1000*(v(xdut.vcmfb) - v(xdut.vb))
let servo_dm_uv = 1e6*v(dmheld)
echo "servo_cm_mv = $&servo_cm_mv"
echo "servo_dm_uv = $&servo_dm_uv"
noise v(outp,outn) vsignal dec 10 1k 1meg
if $sim_status ne 0
  echo "Error: noise analysis failed"
  quit 1
end
setplot noise1
* ten points a decade from 1 kHz put 100 kHz at index 20
let noise_frequency = real(frequency[20])
let vn_100k_nv = 1e9*inoise_spectrum[20]
let vn_1k_nv = 1e9*inoise_spectrum[0]
echo "noise_frequency = $&noise_frequency"
echo "vn_100k_nv = $&vn_100k_nv"
echo "vn_1k_nv = $&vn_1k_nv"
wrdata noise.dat inoise_spectrum

* each device's noise in both static chop states, from 0.1 Hz to 100 MHz, for the chopped estimate
set filetype=ascii
setplot const
let supply = op1.v(vdd)
noise v(outp,outn) vsignal dec 20 0.1 100meg 1
if $sim_status ne 0
  echo "Error: noise analysis failed"
  quit 1
end
setplot noise3
write noise_straight.raw all
alter vphase dc = $&supply
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
noise v(outp,outn) vsignal dec 20 0.1 100meg 1
if $sim_status ne 0
  echo "Error: noise analysis failed"
  quit 1
end
setplot noise5
write noise_crossed.raw all
shell grep -h "sch_path" cells.spice
.endc
.end
