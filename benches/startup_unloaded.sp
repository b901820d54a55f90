startup_unloaded: supply ramp of 1 us with VREF present, no load, until the second push after start-up
.param code = 9
vdd vdd 0 pwl(0 0 1u {vdd})
.include $ROOT/benches/include/core_pins.inc

.csparam code_level={code/10} rise_level={vdd/2} fall_level={0.1*vdd}

.save v(vout) v(vdd) v(q1)

.control
* A push event is the first rise of Q1 through half the supply after Q1 has stayed
* below 10% for 100 ns, as in the quiescent bench. Only events after the ramp count.
let ramp_end = 1u
let quiet = 100n
let run_end = 30u
set rise = "$&rise_level"
set fall = "$&fall_level"

* run from rise to fall until the second push event
let events = 0
let last_fall = 0
let push_first = 0
let push_next = 0
let turns = 0
stop when v(q1) > $rise
tran 1n $&run_end 0 0.5n uic
while turns lt 2000
  let last = length(time) - 1
  let now = time[last]
  let ended = (v(q1)[last] lt rise_level) + (now gt run_end - 1n)
  if ended
    break
  end
  let fresh = (now - last_fall gt quiet)*(now gt ramp_end)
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
echo "push_events = $&events"

if events lt 2
  echo "Error: fewer than two push events after the ramp"
else
  let end_time = time[length(time) - 1]
  meas tran supply_ok when v(vdd)=1.08 rise=1

  * last time outside 30 mV of the code
  let outside = abs(v(vout) - code_level) gt 0.03
  let last_out = vecmax(outside*time)
  let settled = last_out
  if settled < supply_ok
    let settled = supply_ok
  end
  let settle_ns = (settled - supply_ok)*1e9
  let settled_first = 1
  if last_out > push_first
    let settled_first = 0
  end

  * output against the code over the run, after settling and over one push cycle
  meas tran peak max v(vout)
  meas tran high_after max v(vout) from=$&settled to=$&end_time
  meas tran low_after min v(vout) from=$&settled to=$&end_time
  meas tran high_cycle max v(vout) from=$&push_first to=$&push_next
  meas tran low_cycle min v(vout) from=$&push_first to=$&push_next
  let peak_mv = (peak - code_level)*1e3
  let high_mv = (high_after - code_level)*1e3
  let low_mv = (low_after - code_level)*1e3
  let cycle_high_mv = (high_cycle - code_level)*1e3
  let cycle_low_mv = (low_cycle - code_level)*1e3
  let first_push_us = push_first*1e6
  let cycle_us = (push_next - push_first)*1e6
  echo "settle_ns = $&settle_ns"
  echo "settled_first = $&settled_first"
  echo "peak_mv = $&peak_mv"
  echo "high_mv = $&high_mv"
  echo "low_mv = $&low_mv"
  echo "cycle_high_mv = $&cycle_high_mv"
  echo "cycle_low_mv = $&cycle_low_mv"
  echo "first_push_us = $&first_push_us"
  echo "cycle_us = $&cycle_us"
end
.endc
.end
