pontrim ac: differential gain and unity-gain frequency
.include ../spice/pontrim_core.spice
.include fixture_core.spice
vcode code 0 128

* inputs through the front end's source resistance
vincm incm 0 0.35
einp inp_servo incm value={v(dmheld)/2}
einn inn_servo incm value={-v(dmheld)/2}
vacp inp_ac inp_servo dc 0 ac 0.5
vacn inn_ac inn_servo dc 0 ac -0.5
rsourcep inp_ac inp 1k
rsourcen inn_ac inn 1k

.nodeset v(outp)=0.55 v(outn)=0.55 v(xdut.vcmfb)=0.65 v(cmservo)=0.65
.control
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
let servo_cm_mv = 1000*(v(xdut.vcmfb) - v(xdut.vb))
let servo_dm_uv = 1e6*v(dmheld)
let out_cm_mv = 1000*(v(outp)+v(outn))/2
echo "servo_cm_mv = $&servo_cm_mv"
echo "servo_dm_uv = $&servo_dm_uv"
echo "out_cm_mv = $&out_cm_mv"
ac dec 20 1 1e9
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let gain = db(v(outp)-v(outn))
meas ac gain_db find gain at=10
meas ac ugf when gain=0
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"

* input capacitance of one side, from the current through its source resistor at 100 khz
let input_admittance = (v(inp_ac) - v(inp))/1k/v(inp)
let input_capacitance = imag(input_admittance)/(2*pi*frequency)
meas ac cin_farad find input_capacitance at=1e5
let cin_pf = 1e12*cin_farad
echo "cin_pf = $&cin_pf"

* the same in the crossed chop state
let supply = op1.v(vdd)
alter vphase dc = $&supply
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
let servo_dm_crossed_uv = 1e6*v(dmheld)
echo "servo_dm_crossed_uv = $&servo_dm_crossed_uv"
ac dec 20 1 1e9
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let gain_crossed = db(v(outp)-v(outn))
meas ac gain_crossed_db find gain_crossed at=10
meas ac ugf_crossed when gain_crossed=0
let ugf_crossed_mhz = ugf_crossed/1e6
echo "ugf_crossed_mhz = $&ugf_crossed_mhz"
shell grep -h "sch_path" cells.spice
.endc
.end
