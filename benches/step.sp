pontrim step: closed-loop differential step in unity feedback
.include ../spice/pontrim_core.spice
.include fixture_core.spice
vcode code 0 128

* direct unity feedback, each output 0.2 V down to the opposite input, with a 20 mV differential step
vstepp inp outn dc -0.2 pulse(-0.2 -0.19 100n 1n 1n 1 2)
vstepn inn outp dc -0.2 pulse(-0.2 -0.21 100n 1n 1n 1 2)

.nodeset v(outp)=0.55 v(outn)=0.55 v(xdut.vcmfb)=0.65 v(cmservo)=0.65
.control
tran 0.1n 600n 0 0.1n
if $sim_status ne 0
  echo "Error: transient failed"
  quit 1
end
let output = v(outp) - v(outn)
meas tran before avg output from=50n to=100n
meas tran peak max output from=100n to=600n
meas tran final avg output from=500n to=600n
let step_mv = 1000*(final - before)
let overshoot_pct = 100*(peak - final)/(final - before)

echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
shell grep -h "sch_path" cells.spice
.endc
.end
