startup: supply ramp of 1 us with VREF present
vdd vdd 0 pwl(0 0 1u {vdd})
.include $ROOT/benches/include/core_pins.inc

* resistive load at the code
.param rload = {load_ma > 0 ? code/10/(load_ma*1e-3) : 1e12}
rload vout 0 {rload}
vtarget target 0 {code/10}

.save v(vout) v(vdd) v(target) v(xdut.xdetector.launch)
.tran 1n 2u 0 0.5n uic

.control
run

* waveform for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(vout) v(vdd) v(target)
let code_v = v(target)[0]
let supply = v(vdd)[length(v(vdd))-1]
let half_level = supply/2
set half = "$&half_level"
let end_time = time[length(time)-1]
meas tran peak_v max v(vout)
meas tran supply_ok when v(vdd)=1.08 rise=1

* last time outside 30 mV of the code
let outside = abs(v(vout) - code_v) gt 0.03
let last_out = vecmax(outside*time)
let settle_ns = (last_out - supply_ok)*1e9
if last_out < supply_ok
  let settle_ns = 0
end
if last_out >= end_time
  let settle_ns = 1e4
end

* two ring periods in the last 100 ns
let window = end_time - 100e-9
meas tran ring_edges when v(xdut.xdetector.launch)=$half rise=3 td=$&window
let osc_running = 0
if ring_edges > window
  let osc_running = 1
end
echo "peak_v = $&peak_v"
echo "settle_ns = $&settle_ns"
echo "osc_running = $&osc_running"
.endc
.end
