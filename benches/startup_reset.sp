startup_reset: supply ramp of 1 us with the test pins tied low and the logic in reset
.param code = 9
vdd vdd 0 pwl(0 0 1u {vdd})
.include $ROOT/benches/include/regulator_pins.inc

* test pins tied low through 1 kOhm, TRST_N beside its own pull-down
rtck tck 0 1k
rtdi tdi 0 1k
rten ten 0 1k
rtrst trst_n 0 1k
.include $ROOT/benches/include/test_pads.inc
ratest atest 0 1k
catest atest 0 10p

.save v(vdd) v(vout) v(xdut.loop_open) v(xdut.force_push) v(xdut.test_in) v(xdut.tap_out)
+ v(xdut.loop_open_a) v(xdut.force_push_a) v(xdut.test_in_a) v(xdut.tap_out_a) v(xdut.tdo_a)
.tran 1n 2.5u 0 0.5n uic

.control
run
let code_v = 0.9
let supply = v(vdd)[length(v(vdd))-1]
let end_time = time[length(time)-1]
meas tran peak_v max v(vout)

* first point at or above 1.08 V, since at ss_cold the ramp ends exactly there
let below = v(vdd) lt 1.08 - 1e-6
let supply_ok = vecmin(time + below)

* last time outside 30 mV of the code
let outside = abs(v(vout) - code_v) gt 0.03
let last_out = vecmax(outside*time)
let settle_ns = (last_out - supply_ok)*1e9
if settle_ns < 0
  let settle_ns = 0
end
if last_out >= end_time
  let settle_ns = 1e4
end

* mode lines after the ramp
let after = time ge 1e-6
let line_max = 0
foreach line loop_open force_push test_in tap_out
  let level = vecmax(after*v(xdut.$line))
  if level > line_max
    let line_max = level
  end
end

* logic outputs over the whole run
* An unknown from the logic leaves its bridge at 0.5 V, which a buffered line can hide.
let bridge_max = 0
foreach line loop_open_a force_push_a test_in_a tap_out_a tdo_a
  let level = vecmax(v(xdut.$line))
  if level > bridge_max
    let bridge_max = level
  end
end

let mode_ok = 0
if line_max < 0.1*supply
  if bridge_max < 0.05
    let mode_ok = 1
  end
end
let mode_line_max_v = line_max
let logic_out_max_v = bridge_max
echo "peak_v = $&peak_v"
echo "settle_ns = $&settle_ns"
echo "mode_ok = $&mode_ok"
echo "mode_line_max_v = $&mode_line_max_v"
echo "logic_out_max_v = $&logic_out_max_v"
.endc
.end
