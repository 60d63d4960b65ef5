pontrim loop: differential and common-mode loop gain in unity feedback
.include ../spice/pontrim_core.spice

vdd vdd 0 {vdd}
biref 0 iref i = 10u*tanh((v(vdd) - v(iref))/0.05)
vcmref_source vcmref_s 0 0.55
rcmref vcmref_s vcmref 1k
vclk clk 0 0
vcal cal 0 0
vshort short 0 0
vstrobe strobe 0 0
vround round 0 0
vtrim7 trim7 0 {vdd}
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vphase chop_phase 0 0

* the core's blocks, with the outputs split at the cmfb's sense inputs to break the common-mode loop
* and the follower's output split from its feedback input
xbias vdd 0 iref vcmref vtail vbpc vbnc vtailref vcmi ibias_dac pontrim_bias
xcmref vdd 0 vcmfb fbref vb vtailref pontrim_cmref
xota vdd 0 inp inn outp outn foldp foldn vcmfb vtail vbpc vbnc vcmi cal_i cal_ib short_i short_ib ms ms_b mx mx_b ds dx ts_b tx_b pontrim_ota
xchop vdd 0 chop_phase_i chop_phase_ib cal_i ms ms_b mx mx_b ds dx ts_b tx_b pontrim_chop
xcmfb vdd 0 clk_i sensep sensen vcmref vb vcmfb pontrim_cmfb
xdac vdd 0 ibias_dac foldp foldn trim7_i trim6_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i trim7_ib trim6_ib trim5_ib trim4_ib trim3_ib trim2_ib trim1_ib trim0_ib round_i round_ib pontrim_dac
xcomp vdd 0 outp outn strobe_i comp_i pontrim_comp
xdrivers vdd 0 clk cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 comp_i clk_i cal_i cal_ib short_i short_ib strobe_i round_i round_ib trim7_i trim6_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i trim7_ib trim6_ib trim5_ib trim4_ib trim3_ib trim2_ib trim1_ib trim0_ib comp chop_phase chop_phase_i chop_phase_ib pontrim_drivers
cloadp outp 0 1p
cloadn outn 0 1p
xcompload comp_buffered comp vdd 0 sg13g2_buf_1

* common-mode break between the outputs and the cmfb's sense capacitors, voltage and current injection
vcmp sensep outp dc 0 ac 0
vcmn sensen outn dc 0 ac 0
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0

* follower break between vb and its feedback input, voltage and current injection
vrefloop fbref vb dc 0 ac 0
irefloop 0 vb dc 0 ac 0

* unity feedback through large capacitors, broken on the output side
vdmp feedp outn dc 0 ac 0
vdmn feedn outp dc 0 ac 0
idmp 0 outn dc 0 ac 0
idmn 0 outp dc 0 ac 0
cfeedp feedp inp 1
cfeedn feedn inn 1

* dc servos: common mode into vcmfb, differential into the inputs
ecmservo cmservo 0 value={min(max(v(vb) + 100*((v(outp)+v(outn))/2 - 0.55), 0.2), {vdd})}
lcmservo cmservo vcmfb 1G
edmservo dmservo 0 value={min(max(-1000*(v(outp)-v(outn)), -0.1), 0.1)}
ldmservo dmservo dmheld 1G
cdmservo dmheld 0 1
vincm incm 0 0.35
einp inp_bias incm value={v(dmheld)/2}
einn inn_bias incm value={-v(dmheld)/2}
lbiasp inp_bias inp 1G
lbiasn inn_bias inn 1G

.nodeset v(outp)=0.55 v(outn)=0.55 v(vcmfb)=0.65 v(cmservo)=0.65
.control
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
let servo_cm_mv = 1000*(v(vcmfb) - v(vb))
let servo_dm_uv = 1e6*v(dmheld)
echo "servo_cm_mv = $&servo_cm_mv"
echo "servo_dm_uv = $&servo_dm_uv"
let supply = v(vdd)
setplot const
let supply = op1.supply

* Each loop is broken at one point by a series voltage and then a shunt current, and the two
* ratios are combined as T = (Tv Ti - 1)/(Tv + Ti + 2), because the input pair's gate loads the
* outputs and a voltage injection alone reads the margin high. The currents are taken from the
* injecting sources, so ix is the current from the output side into the far side.

* differential loop
alter vdmp ac = -0.5
alter vdmn ac = 0.5
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let tv = (v(outp) - v(outn))/(v(inp) - v(inn))
set dm_voltage_plot = $curplot
alter vdmp ac = 0
alter vdmn ac = 0
alter idmp ac = 0.5
alter idmn ac = -0.5
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let ix = i(vdmn) - i(vdmp)
let ti = (1 - ix)/ix
let tv = {$dm_voltage_plot}.tv
let dm_loop = (tv*ti - 1)/(tv + ti + 2)
let dm_mag = db(dm_loop)
let dm_phase = 180/pi*cph(dm_loop)
let dm_phase = dm_phase - 360*floor((dm_phase[0] + 180)/360)
meas ac dm_ugf when dm_mag=0
meas ac dm_phase_ugf find dm_phase at=dm_ugf
let pm_deg = 180 + dm_phase_ugf
let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)
let dm_loop_ugf_mhz = dm_ugf/1e6
let tv_mag = db(tv)
let tv_phase = 180/pi*cph(tv)
let tv_phase = tv_phase - 360*floor((tv_phase[0] + 180)/360)
meas ac tv_ugf when tv_mag=0
meas ac tv_phase_ugf find tv_phase at=tv_ugf
let pm_voltage_only_deg = 180 + tv_phase_ugf
let pm_voltage_only_deg = pm_voltage_only_deg - 360*floor((pm_voltage_only_deg + 180)/360)
echo "pm_deg = $&pm_deg"
echo "dm_loop_ugf_mhz = $&dm_loop_ugf_mhz"
echo "pm_voltage_only_deg = $&pm_voltage_only_deg"
wrdata loop_dm.dat dm_mag dm_phase
alter idmp ac = 0
alter idmn ac = 0

* follower loop
alter vrefloop ac = 1
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let tv = -v(vb)/v(fbref)
set ref_voltage_plot = $curplot
alter vrefloop ac = 0
alter irefloop ac = 1
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let ix = -i(vrefloop)
let ti = (1 - ix)/ix
let tv = {$ref_voltage_plot}.tv
let ref_loop = (tv*ti - 1)/(tv + ti + 2)
let ref_mag = db(ref_loop)
let ref_phase = 180/pi*cph(ref_loop)
let ref_phase = ref_phase - 360*floor((ref_phase[0] + 180)/360)
meas ac ref_ugf when ref_mag=0
meas ac ref_phase_ugf find ref_phase at=ref_ugf
let ref_pm_deg = 180 + ref_phase_ugf
let ref_pm_deg = ref_pm_deg - 360*floor((ref_pm_deg + 180)/360)
let ref_ugf_mhz = ref_ugf/1e6
echo "ref_pm_deg = $&ref_pm_deg"
echo "ref_ugf_mhz = $&ref_ugf_mhz"
alter irefloop ac = 0

* common-mode loop with the cmfb in each clock phase, the smaller margin counts
alter vcmp ac = 1
alter vcmn ac = 1
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let tv = -(v(outp) + v(outn))/(v(sensep) + v(sensen))
set cm_voltage_plot = $curplot
alter vcmp ac = 0
alter vcmn ac = 0
alter icmp ac = 1
alter icmn ac = 1
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let ix = -i(vcmp) - i(vcmn)
let ti = (2 - ix)/ix
let tv = {$cm_voltage_plot}.tv
let cm_loop = (tv*ti - 1)/(tv + ti + 2)
let cm_mag = db(cm_loop)
let cm_phase = 180/pi*cph(cm_loop)
let cm_phase = cm_phase - 360*floor((cm_phase[0] + 180)/360)
meas ac cm_ugf_low when cm_mag=0
meas ac cm_phase_low find cm_phase at=cm_ugf_low
let cm_pm_low = 180 + cm_phase_low
let cm_pm_low = cm_pm_low - 360*floor((cm_pm_low + 180)/360)
alter icmp ac = 0
alter icmn ac = 0
set latest = $curplot
setplot const
let cm_pm_low = {$latest}.cm_pm_low

alter vclk dc = $&supply
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
alter vcmp ac = 1
alter vcmn ac = 1
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let tv = -(v(outp) + v(outn))/(v(sensep) + v(sensen))
set cm_voltage_plot = $curplot
alter vcmp ac = 0
alter vcmn ac = 0
alter icmp ac = 1
alter icmn ac = 1
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let ix = -i(vcmp) - i(vcmn)
let ti = (2 - ix)/ix
let tv = {$cm_voltage_plot}.tv
let cm_loop = (tv*ti - 1)/(tv + ti + 2)
let cm_mag = db(cm_loop)
let cm_phase = 180/pi*cph(cm_loop)
let cm_phase = cm_phase - 360*floor((cm_phase[0] + 180)/360)
meas ac cm_ugf_high when cm_mag=0
meas ac cm_phase_high find cm_phase at=cm_ugf_high
let cm_pm_high = 180 + cm_phase_high
let cm_pm_high = cm_pm_high - 360*floor((cm_pm_high + 180)/360)
set latest = $curplot
setplot const
let cm_pm_high = {$latest}.cm_pm_high

let cm_pm_deg = cm_pm_low
if cm_pm_high < cm_pm_low
  let cm_pm_deg = cm_pm_high
end
echo "cm_pm_clk_low_deg = $&cm_pm_low"
echo "cm_pm_clk_high_deg = $&cm_pm_high"
echo "cm_pm_deg = $&cm_pm_deg"

* both loops again in the crossed chop state, with the clock left high
alter icmp ac = 0
alter icmn ac = 0
alter vphase dc = $&supply
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
alter vdmp ac = -0.5
alter vdmn ac = 0.5
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let tv = (v(outp) - v(outn))/(v(inp) - v(inn))
set dm_voltage_plot = $curplot
alter vdmp ac = 0
alter vdmn ac = 0
alter idmp ac = 0.5
alter idmn ac = -0.5
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let ix = i(vdmn) - i(vdmp)
let ti = (1 - ix)/ix
let tv = {$dm_voltage_plot}.tv
let dm_loop = (tv*ti - 1)/(tv + ti + 2)
let dm_mag = db(dm_loop)
let dm_phase = 180/pi*cph(dm_loop)
let dm_phase = dm_phase - 360*floor((dm_phase[0] + 180)/360)
meas ac dm_ugf_crossed when dm_mag=0
meas ac dm_phase_crossed find dm_phase at=dm_ugf_crossed
let pm_crossed_deg = 180 + dm_phase_crossed
let pm_crossed_deg = pm_crossed_deg - 360*floor((pm_crossed_deg + 180)/360)
echo "pm_crossed_deg = $&pm_crossed_deg"
alter idmp ac = 0
alter idmn ac = 0

alter vcmp ac = 1
alter vcmn ac = 1
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let tv = -(v(outp) + v(outn))/(v(sensep) + v(sensen))
set cm_voltage_plot = $curplot
alter vcmp ac = 0
alter vcmn ac = 0
alter icmp ac = 1
alter icmn ac = 1
ac dec 40 1k 1g
if $sim_status ne 0
  echo "Error: ac analysis failed"
  quit 1
end
let ix = -i(vcmp) - i(vcmn)
let ti = (2 - ix)/ix
let tv = {$cm_voltage_plot}.tv
let cm_loop = (tv*ti - 1)/(tv + ti + 2)
let cm_mag = db(cm_loop)
let cm_phase = 180/pi*cph(cm_loop)
let cm_phase = cm_phase - 360*floor((cm_phase[0] + 180)/360)
meas ac cm_ugf_crossed when cm_mag=0
meas ac cm_phase_crossed find cm_phase at=cm_ugf_crossed
let cm_pm_crossed_deg = 180 + cm_phase_crossed
let cm_pm_crossed_deg = cm_pm_crossed_deg - 360*floor((cm_pm_crossed_deg + 180)/360)
echo "cm_pm_crossed_deg = $&cm_pm_crossed_deg"
shell grep -h "sch_path" cells.spice
.endc
.end
