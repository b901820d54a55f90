loadstep: droop and recovery on a 0.2 to 2 mA step
vdd vdd 0 {vdd}
.include $ROOT/benches/include/core_pins.inc

* load steps at 0.6 us with a 1 ns edge
iload vout 0 pwl(0 0.2m 0.6u 0.2m 0.601u 2m)
vtarget target 0 {code/10}

.ic v(vout)={code/10}
.include $ROOT/benches/include/decap_ic.inc
.save v(vout) v(target)
.tran 1n 1u 0 0.5n uic

.control
run

* waveform for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(vout) v(target)
let code_v = v(target)[0]
let step_time = 0.6e-6
meas tran vout_step avg v(vout) from=0.5u to=0.6u
meas tran vout_low min v(vout) from=0.6u to=1u
let droop_mv = (vout_step - vout_low)*1e3

* last time outside 30 mV of the code, after the step
let outside = (abs(v(vout) - code_v) gt 0.03)*(time gt step_time)
let last_out = vecmax(outside*time)
let recovery_ns = (last_out - step_time)*1e9
if recovery_ns < 0
  let recovery_ns = 0
end
echo "droop_mv = $&droop_mv"
echo "recovery_ns = $&recovery_ns"
.endc
.end
