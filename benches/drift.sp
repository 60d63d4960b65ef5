pontrim drift: offset over 0 to 85 C with the code that calibration settles at 27 C
.include ../spice/pontrim_core.spice
.include fixture_core.spice
vcode code 0 128

vincm incm 0 0.35
einp inp_servo incm value={v(dmheld)/2}
einn inn_servo incm value={-v(dmheld)/2}
rsourcep inp_servo inp 1k
rsourcen inn_servo inn 1k

.nodeset v(outp)=0.55 v(outn)=0.55 v(xdut.vcmfb)=0.65 v(cmservo)=0.65

.control
* The code is found by a dc bisection in place of the calibration transient. Each trial holds
* the half-step cell on, as the search does, and applies the comparator's rule to the output
* that the trial code gives at zero input: outp above outn clears the trial bit. The servo input
* that nulls the output is minus that residual, so a negative servo input means outp is above outn.
* The comparator's own offset and the eight periods of release are left out.
* every figure is kept in the plot of a first operating point, and each trial's plot is dropped
alter vround dc = $&@vdd[dc]
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
set main_plot = $curplot
let code = 0
let bit = 128
let trials = 0
while trials < 8
  let trial = code + bit
  alter vcode dc = $&trial
  op
  if $sim_status ne 0
    echo "Error: operating point failed"
    quit 1
  end
  let servo = v(dmheld)
  set trial_plot = $curplot
  setplot $main_plot
  let decision = {$trial_plot}.servo
  if decision > 0
    let code = trial
  end
  destroy $trial_plot
  let bit = bit/2
  let trials = trials + 1
end
echo "code = $&code"

* offset with the code held and the half-step cell off, at 27, 0 and 85 C
alter vround dc = 0
alter vcode dc = $&code
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
let servo = v(dmheld)
set trial_plot = $curplot
setplot $main_plot
let offset_27 = {$trial_plot}.servo
destroy $trial_plot
option temp=0
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
let servo = v(dmheld)
set trial_plot = $curplot
setplot $main_plot
let offset_0 = {$trial_plot}.servo
destroy $trial_plot
option temp=85
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
let servo = v(dmheld)
set trial_plot = $curplot
setplot $main_plot
let offset_85 = {$trial_plot}.servo
destroy $trial_plot
option temp=27

let offset_27_uv = 1e6*offset_27
let offset_0_uv = 1e6*offset_0
let offset_85_uv = 1e6*offset_85
echo "offset_27_uv = $&offset_27_uv"
echo "offset_0_uv = $&offset_0_uv"
echo "offset_85_uv = $&offset_85_uv"

* largest change over its temperature difference, of the three pairs
let drift_cold = abs(offset_0_uv - offset_27_uv)/27
let drift_hot = abs(offset_85_uv - offset_27_uv)/58
let drift_span = abs(offset_85_uv - offset_0_uv)/85
let drift_uv_per_c = drift_cold
if drift_hot > drift_uv_per_c
  let drift_uv_per_c = drift_hot
end
if drift_span > drift_uv_per_c
  let drift_uv_per_c = drift_span
end
echo "drift_uv_per_c = $&drift_uv_per_c"
shell grep -h "sch_path" cells.spice
.endc
.end
