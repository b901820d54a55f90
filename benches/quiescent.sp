quiescent: supply current over one push cycle, 0.9 V code, no load
.param code=9
vdd vdd 0 {vdd}

.include $ROOT/benches/include/tied_pins.inc

* test pin idle, with its pin and cable capacitance
ratest atest 0 1k
catest atest 0 10p

* control lines at their reset level
* LOOP_OPEN is held high for the first 40 ns, because the first samples after the
* operating point see no kickback history and can push or pull by themselves.
vloop_open loop_open 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

xdut vdd 0 vout vref code1 code0 pen3 pen2 pen1 pen0 atest
+ loop_open 0 0 0 q1 q2 regulator_core
.include $ROOT/cells/regulator_core.sp

* start in the dead zone, just above the push trip
* The operating point holds these nodes, because under uic the decap's inner
* plates and the kit's MOS capacitors ignore .ic. The ring is broken at RING2,
* and the flip-flops settle in the first ring periods while LOOP_OPEN is high.
.ic v(vout)=0.8995
.ic v(xdut.xdetector.ring2)={vdd}
.csparam rise_level={vdd/2} fall_level={0.1*vdd}

.save v(q1) i(vdd)

.control
* The tap creeps through the trip by microvolts a period, so Q1 leaves each
* decision as a burst of runts over a few periods. A push event is the first rise
* through half the supply after Q1 has stayed below 10% for 100 ns.
let settle = 50n
let quiet = 100n
let run_end = 5u
set rise = "$&rise_level"
set fall = "$&fall_level"

* run from rise to fall until the second push event
let events = 0
let last_fall = 0
let push_first = 0
let push_next = 0
let turns = 0
* Q1 can leave the operating point high, and a stop on the first point leaves no
* time vector to index, so the first stop waits 1 ns.
stop when time > 1n when v(q1) > $rise

* With the extracted detector a 0.4 ns step cap stopped at 82 ns with "timestep
* too small", so the step is capped at 0.3 ns.
tran 1n $&run_end 0 0.3n
while turns lt 1000
  let last = length(time) - 1
  let now = time[last]
  let ended = (v(q1)[last] lt rise_level) + (now gt run_end - 1n)
  if ended
    break
  end
  let fresh = (now - last_fall gt quiet)*(now gt settle)
  if fresh
    let events = events + 1
    if events = 1
      let push_first = now
    else
      let push_next = now
      break
    end
  end
  delete all
  stop when v(q1) < $fall
  resume
  let last_fall = time[length(time) - 1]
  delete all
  stop when v(q1) > $rise
  resume
  let turns = turns + 1
end
echo "events = $&events"

* The detector's share is not separable here. It is idet_ua of the detector
* block bench (benches/blocks/detector.sp), taken with VCMP at VREF.
if events lt 2
  echo "Error: fewer than two push events in the run"
else
  meas tran supply avg i(vdd) from=$&push_first to=$&push_next
  let iq_ua = -supply*1e6
  let cycle_us = (push_next - push_first)*1e6
  echo "iq_ua = $&iq_ua"
  echo "cycle_us = $&cycle_us"
end
.endc
.end
