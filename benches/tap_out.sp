tap_out: divided tap brought out on ATEST while the tester holds the output
.param code = 9
.param tck_period = 10n
.param tck_count = 22
.param reset_release = 20n
vdd vdd 0 {vdd}
.include $ROOT/benches/include/regulator_pins.inc
.include $ROOT/benches/include/tester.inc

* TAP_OUT alone (01000, LSB first), latched on the TCK edge at 205 ns
vten_pin ten_pin 0 pwl(0 0 150n 0 150.1n {vdd} 200n {vdd} 200.1n 0)
vtdi_pin tdi_pin 0 pwl(0 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0)

* tester holds the output
* The 1 kOhm source hardly loads the output while the loop regulates at 0.9 V,
* and it holds the output once TAP_OUT opens the loop.
vforce force 0 0.9
rforce force vout 1k

* 2 mA load, released as the loop opens because the forcing source can't carry it
iload vout 0 pwl(0 2m 205n 2m 206n 0)

* output starts at the code
.include $ROOT/benches/include/decap_ic_full.inc
.ic v(vout)=0.9

* test pin, precharged to 0.45 V by the tester and released before the run
catest atest 0 10p
.ic v(atest)=0.45

.save v(vdd) v(vout) v(atest) v(xdut.tap_out) v(xdut.loop_open)
.tran 1n 3.3u 0 0.5n uic

.control
run
let half_level = v(vdd)[0]/2
let end_time = time[length(time)-1]

* the load must set TAP_OUT and open the loop
meas tran tap_set when v(xdut.tap_out)=$&half_level rise=1
let check_from = tap_set + 5e-9
meas tran tap_low min v(xdut.tap_out) from=$&check_from to=$&end_time
meas tran open_low min v(xdut.loop_open) from=$&check_from to=$&end_time
if tap_low < half_level
  echo "Error: TAP_OUT dropped after the load"
end
if open_low < half_level
  echo "Error: the loop stayed closed under TAP_OUT"
end

meas tran vout_before avg v(vout) from=100n to=200n
meas tran vout_peak_v max v(vout) from=$&tap_set to=$&end_time
let final_from = end_time - 50e-9
meas tran atest_final avg v(atest) from=$&final_from to=$&end_time
meas tran vout_end avg v(vout) from=$&final_from to=$&end_time

* ATEST against the tap of the held output
* The held output relaxes with 1 kOhm and 1 nF (1 us), so settling is judged on
* the tap error, which that relaxation leaves alone.
let tap_track = v(atest) - v(vout)*5/9
meas tran track_final avg tap_track from=$&final_from to=$&end_time
let early_from = end_time - 250e-9
let early_to = end_time - 200e-9
meas tran track_early avg tap_track from=$&early_from to=$&early_to
let drift_uv_per_us = (track_final - track_early)/200e-9

* last time outside 1 mV, or 1e4 while still drifting 1 mV/us or more
let outside = (abs(tap_track - track_final) gt 1e-3)*(time gt tap_set)
let last_out = vecmax(outside*time)
let settle_ns = (last_out - tap_set)*1e9
if abs(drift_uv_per_us) >= 1000
  let settle_ns = 1e4
end
let tap_error_mv = (atest_final - 0.5)*1e3
let tap_ratio_error_mv = track_final*1e3
let vout_before_v = vout_before
let vout_end_v = vout_end
echo "vout_peak_v = $&vout_peak_v"
echo "tap_error_mv = $&tap_error_mv"
echo "settle_ns = $&settle_ns"
echo "vout_before_v = $&vout_before_v"
echo "vout_end_v = $&vout_end_v"
echo "tap_ratio_error_mv = $&tap_ratio_error_mv"
echo "drift_uv_per_us = $&drift_uv_per_us"
.endc
.end
