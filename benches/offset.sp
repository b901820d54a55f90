offset: detector trip point against VREF, ramps refined in steps of the ring period
vdd vdd 0 pwl(0 0 2n {vdd})
.param vref=0.5
vref_pin vref_pin 0 {vref}
rref vref_pin vref 10k

* compared input, ramped through the tap source resistance at the 0.9 V code
* The control section sets the flat part and the ramp of each pass.
.param flat=30n ramp=50n low=0.45 high=0.55
vcmp_pin vcmp_pin 0 pwl(0 {low} {flat} {low} {flat + ramp} {high})
rcmp vcmp_pin vcmp 50k

xdut vdd 0 vref vcmp q1 q2 detector

* push gating and pull driver inputs, with their wires
xload_q1 q1 0 cparasitic c=9f
xload_q2 q2 0 cparasitic c=9f

.csparam half_level={vdd/2} vref_level={vref}
.save v(vcmp) v(q1) v(xdut.c1)

.control
set half = "$&half_level"

* first pass, before the ring period is known
let flat_time = 30n
let ramp_low = vref_level - 50m
let ramp_high = vref_level + 50m
let ramp_time = 50n

* later passes, in ring periods
* A pass reads the trip up to about one ramp step high and a quarter of a step
* low, so the next window spans two steps below it and one above.
let fine_step = 0.25m
let ramp_periods = 15
let window_below = 2
let window_above = 1
let flat_periods = 3
let flat_extra = 5n
let tail_periods = 2

* Vectors made after a tran belong to its plot and vanish with the next one,
* so every value carried between passes is made here first.
let pass = 0
let passes = 5
let failed = 1
let trip = 0
let period = 0
let step = 0
let tail_time = 0
while pass lt passes
  if pass gt 0
    let ramp_low = trip - window_below*step
    let ramp_high = trip + window_above*step
    let step = (ramp_high - ramp_low)/ramp_periods
    if step lt fine_step
      let step = fine_step
    end
    let ramp_time = (ramp_high - ramp_low)/step*period
    let flat_time = flat_periods*period + flat_extra
    let tail_time = tail_periods*period
  end
  alterparam flat = $&flat_time
  alterparam low = $&ramp_low
  alterparam high = $&ramp_high
  alterparam ramp = $&ramp_time
  reset
  * The tail holds the top of the ramp while the last decision reaches Q1.
  let run_end = flat_time + ramp_time + tail_time

  * The operating point is taken with the supply at 0 V, because the kit's
  * MOS capacitors ignore .ic under uic and VCMP would start from ground.
  tran 0.1n $&run_end

  * a failed measure keeps its old value, so preset each one
  let edge_a = -1
  let edge_b = -1
  let q1_low = -1
  let q1_fall = -1
  let edge_clear = -1
  let vcmp_mean = -1
  meas tran edge_a when v(xdut.c1)=$half rise=2
  meas tran edge_b when v(xdut.c1)=$half rise=3
  if edge_a lt 0 or edge_b lt 0
    echo "Error: the ring did not start"
    break
  end
  let period = edge_b - edge_a
  if pass = 0
    let step = (ramp_high - ramp_low)/ramp_time*period
  end

  * Q1 must hold high through the last period and a half of the flat part, and
  * from the third sampling edge on, since the flops start from an unknown state.
  if edge_b gt flat_time
    echo "Error: the flat part ended before the third sampling edge"
    break
  end
  let armed_from = flat_time - 1.5*period
  if armed_from lt edge_b
    let armed_from = edge_b
  end
  meas tran q1_low min v(q1) from=$&armed_from to=$&flat_time
  meas tran q1_fall when v(q1)=$half fall=1 td=$&flat_time
  if q1_low lt half_level
    echo "Error: Q1 is not high where the ramp starts, so the trip point lies below it"
    break
  end
  if q1_fall lt 0
    echo "Error: Q1 never fell on the ramp, so the trip point lies above it"
    break
  end

  * sampling edge that cleared Q1, and the VCMP mean over the period before it
  let edge_open = q1_fall - period
  meas tran edge_clear when v(xdut.c1)=$half rise=1 td=$&edge_open
  if edge_clear lt 0
    echo "Error: no sampling edge found before Q1 fell"
    break
  end
  let edge_last = edge_clear - period
  meas tran vcmp_mean avg v(vcmp) from=$&edge_last to=$&edge_clear
  if vcmp_mean lt 0
    echo "Error: no VCMP mean over the deciding period"
    break
  end
  let trip = vcmp_mean
  let pass = pass + 1
  echo "pass $&pass: step $&step V a period, period $&period s, trip $&trip V"
  if step le fine_step*1.25
    let failed = 0
    break
  end
end
if failed = 0
  let offset_mv = (trip - vref_level)*1e3
  echo "offset_mv = $&offset_mv"
else
  let pass = pass + 1
  echo "Error: no trip point found in pass $&pass"
end
.endc
.end
