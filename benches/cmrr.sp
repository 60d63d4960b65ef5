pontrim cmrr: dc cmrr after trim of dies whose input pair is 1.6 mV apart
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
* A threshold step on one side of the pair is the same at dc as a step of the gate voltage, so the
* die with its pair 1.6 mV apart is this die with 1.6 mV added to the servo input that nulls it. Its
* code is found by the drift bench's dc bisection with that sum as the decision, once for each sign.
* The comparator's own offset and the eight periods of release are left out.
* every figure is kept in the plot of a first operating point, and each trial's plot is dropped
op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
set main_plot = $curplot
let pair_offset = 1.6e-3
let worst_cmrr_db = 1000

foreach side 1 -1
  let shift = $side*pair_offset

  * bisection with the half-step cell on, at the input common mode of the calibration
  alter vincm dc = 0.35
  alter vround dc = $&@vdd[dc]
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
    let decision = {$trial_plot}.servo + shift
    if decision > 0
      let code = trial
    end
    destroy $trial_plot
    let bit = bit/2
    let trials = trials + 1
  end

  * offset with the code held and the half-step cell off, at 0.35 and 0.40 V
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
  let offset_low = {$trial_plot}.servo
  destroy $trial_plot
  alter vincm dc = 0.40
  op
  if $sim_status ne 0
    echo "Error: operating point failed"
    quit 1
  end
  let servo = v(dmheld)
  set trial_plot = $curplot
  setplot $main_plot
  let offset_high = {$trial_plot}.servo
  destroy $trial_plot

  let residual_uv = 1e6*abs(offset_low + shift)
  let cmrr_db = 20*log10(0.05/(abs(offset_high - offset_low) + 1e-12))
  if $side > 0
    echo "code_raised = $&code"
    echo "residual_raised_uv = $&residual_uv"
    echo "cmrr_raised_db = $&cmrr_db"
  else
    echo "code_lowered = $&code"
    echo "residual_lowered_uv = $&residual_uv"
    echo "cmrr_lowered_db = $&cmrr_db"
  end
  if cmrr_db < worst_cmrr_db
    let worst_cmrr_db = cmrr_db
  end
end
echo "large_trim_cmrr_db = $&worst_cmrr_db"
shell grep -h "sch_path" cells.spice
.endc
.end
