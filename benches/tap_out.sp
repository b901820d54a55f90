tap_out: divided tap brought out on ATEST while the tester holds the output
.param code = 9
.param tck_period = 10n
.param tck_count = 14
.param reset_release = 20n
vdd vdd 0 {vdd}
.include $ROOT/benches/include/regulator_pins.inc
.include $ROOT/benches/include/tester.inc

* TAP_OUT alone (01000, LSB first), latched on the TCK edge at 125 ns
* The loop needs about 60 ns from the initial conditions to its limit cycle.
vten_pin ten_pin 0 pwl(0 0 70n 0 70.1n {vdd} 120n {vdd} 120.1n 0)
vtdi_pin tdi_pin 0 pwl(0 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0)

* tester holds the output
* The 1 kOhm source hardly loads the output while the loop regulates at 0.9 V,
* and it holds the output once TAP_OUT opens the loop.
vforce force 0 0.9
rforce force vout 1k

* 2 mA load, released as the loop opens because the forcing source can't carry it
iload vout 0 pwl(0 2m 125n 2m 126n 0)

* output starts at the code
.include $ROOT/benches/include/decap_ic_full.inc
.ic v(vout)=0.9

* test pin, precharged to 0.45 V by the tester and released before the run
catest atest 0 10p
.ic v(atest)=0.45

.save v(vdd) v(vout) v(atest) v(xdut.tap_out) v(xdut.loop_open)
.tran 1n 340n 0 0.5n uic

.control
* XSPICE would cut trtol to 1, this keeps the step control of the core benches
set xtrtol=7
run
let half_level = v(vdd)[0]/2
let end_time = time[length(time)-1]

* the load must set TAP_OUT and open the loop
* A loop left closed here sees ATEST pull the tap down and drives the output past
* 1 V about 25 ns after TAP_OUT at tt, so 200 ns under TAP_OUT shows the open loop.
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

meas tran vout_before avg v(vout) from=80n to=120n
meas tran vout_peak max v(vout) from=$&tap_set to=$&end_time
meas tran vout_end avg v(vout) from=320n to=$&end_time

* ATEST moves from its precharge toward the tap
meas tran atest_end avg v(atest) from=320n to=$&end_time
let atest_rise_mv = (atest_end - 0.45)*1e3
let vout_peak_v = vout_peak
let vout_before_v = vout_before
let vout_end_v = vout_end
echo "vout_peak_v = $&vout_peak_v"
echo "vout_before_v = $&vout_before_v"
echo "vout_end_v = $&vout_end_v"
echo "atest_rise_mv = $&atest_rise_mv"
.endc
.end
