pontrim swing: differential output at which the incremental gain falls 1 dB and 6 dB
.include ../spice/pontrim_core.spice
.include fixture_core.spice
vcode code 0 128

* The inputs follow the differential servo while servo_on is 1, and otherwise sit at the null that it
* found plus the swept difference, so the sweep runs open loop around the null.
vservo servo_on 0 1
vnull null 0 0
vsweep sweep 0 0
vincm incm 0 0.35
einp inp_servo incm value={(v(servo_on)*v(dmheld) + (1 - v(servo_on))*(v(null) + v(sweep)))/2}
einn inn_servo incm value={-(v(servo_on)*v(dmheld) + (1 - v(servo_on))*(v(null) + v(sweep)))/2}
rsourcep inp_servo inp 1k
rsourcen inn_servo inn 1k

.nodeset v(outp)=0.55 v(outn)=0.55 v(xdut.vcmfb)=0.65 v(cmservo)=0.65
.control
* null
* A failed analysis still leaves a plot, with vectors of no length, so each one is checked by its length.
op
let op_points = 0
let op_points = length(v(outp))
if op_points < 1
  echo "Error: no operating point at the null"
  quit 1
end
let null_input = v(dmheld)
let null_output_uv = 1e6*(v(outp) - v(outn))
echo "null: input $&null_input V, output $&null_output_uv uV"

* open-loop sweep, 1 uV a step over +-1 mV
alter vnull dc = $&null_input
alter vservo dc = 0
dc vsweep -1m 1m 1u
let step = 1e-6
let half_points = 1000
let points = 0
let points = length(v(outp))
if points < 2*half_points + 1
  echo "Error: the sweep stopped after $&points points"
  quit 1
end
let output = v(outp) - v(outn)

* incremental gain by central differences, gain[k] sits at output[k+1], the null at k = half_points - 1
let gain = (output[2, points - 1] - output[0, points - 3])/(2*step)
let center = half_points - 1
let null_gain = gain[center]
let null_gain_db = db(null_gain)

* walk out from the null on each side, and interpolate the output where the gain crosses each limit
let swing_1db_mv = 1e9
let swing_6db_mv = 1e9
let missing = 0
foreach side 1 -1
  foreach drop 1 6
    let limit = null_gain*10^(-$drop/20)
    let index = center
    let found = 0
    while (found = 0) & (index + $side >= 0) & (index + $side <= points - 3)
      let next = index + $side
      if gain[next] < limit
        let fraction = (gain[index] - limit)/(gain[index] - gain[next])
        let crossing_mv = 1000*abs(output[index + 1] + fraction*(output[next + 1] - output[index + 1]))
        let found = 1
      end
      let index = next
    end
    if found = 0
      echo "Error: the gain stays within $drop dB to the end of the sweep on side $side"
      let missing = 1
    else
      echo "side $side, $drop dB down at $&crossing_mv mV"
      if ($drop = 1) & (crossing_mv < swing_1db_mv)
        let swing_1db_mv = crossing_mv
      end
      if ($drop = 6) & (crossing_mv < swing_6db_mv)
        let swing_6db_mv = crossing_mv
      end
    end
  end
end
if missing = 1
  quit 1
end
echo "null_gain_db = $&null_gain_db"
echo "swing_1db_mv = $&swing_1db_mv"
echo "swing_6db_mv = $&swing_6db_mv"
shell grep -h "sch_path" cells.spice
.endc
.end
