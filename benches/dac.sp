pontrim dac: input-referred trim step, span and monotonicity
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
* ngspice carries on after a failed analysis with stale or partial vectors, so each analysis is
* followed by a check of sim_status, and the run stops with an error at the first that fails

* the trim is the servo input that nulls the output, negated, so a higher code gives a larger trim
op
if $sim_status ne 0
  echo "Error: operating point at code 128 failed"
  quit 1
end
let trim_mid = -v(dmheld)
* One sweep in eighths of a code, read at each whole code. Between two codes the bits move in straight
* lines (the fixture), so where five or more bits turn over (207 to 208, 223 to 224) no point starts
* far from its solution. The earlier sweep in whole codes needed a fresh operating point every 16
* codes and took twice the time.
set sweep_plot = $curplot
let trim = vector(256)
dc vcode 0 255 0.125
if $sim_status ne 0
  echo "Error: sweep of the codes failed"
  quit 1
end
set fine_plot = $curplot
let fine = -v(dmheld)
setplot $sweep_plot
let index = 0
while index < 256
  let trim[index] = {$fine_plot}.fine[8*index]
  let index = index + 1
end
destroy $fine_plot

* the transfer in a plot of its own, with the code as its scale
let codes = vector(256)
setplot new
let codes = {$sweep_plot}.codes
let trim = {$sweep_plot}.trim
setscale codes
wrdata dac_trim.dat trim
setplot $sweep_plot

let steps = trim[1,255] - trim[0,254]
let lsb_uv = 1e6*(trim[255] - trim[0])/255
let min_step_uv = 1e6*vecmin(steps)
let max_step_uv = 1e6*vecmax(steps)
let upper_mv = 1000*(trim[255] - trim[128])
let lower_mv = 1000*(trim[128] - trim[0])
let span_mv = upper_mv
if lower_mv < upper_mv
  let span_mv = lower_mv
end
echo "lsb_uv = $&lsb_uv"
echo "min_step_uv = $&min_step_uv"
echo "max_step_uv = $&max_step_uv"
echo "span_mv = $&span_mv"

* half-step cell at midscale, in steps: it must lower outp by half a step
alter vround dc = $&@vdd[dc]
op
if $sim_status ne 0
  echo "Error: operating point with the half step on failed"
  quit 1
end
let round_step_lsb = 1e6*(-v(dmheld) - {$sweep_plot}.trim[128])/{$sweep_plot}.lsb_uv
echo "round_step_lsb = $&round_step_lsb"
shell grep -h "sch_path" cells.spice
.endc
.end
