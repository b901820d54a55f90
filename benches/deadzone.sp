deadzone: trip points read through the test register against the detector probed
.param code = 9
.param tck_period = 10n
.param tck_count = 110
.param reset_release = 20n
vdd vdd 0 {vdd}
.include $ROOT/benches/include/regulator_pins.inc
.include $ROOT/benches/include/tester.inc

* two loads, LSB first: TEST_IN (00100), then TEST_IN and READ_SEL (10100)
vten_pin ten_pin 0 pwl(0 0 30n 0 30.1n {vdd} 80n {vdd} 80.1n 0
+ 390n 0 390.1n {vdd} 440n {vdd} 440.1n 0)
vtdi_pin tdi_pin 0 pwl(0 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0
+ 410n 0 410.1n {vdd} 420n {vdd} 420.1n 0 430n 0 430.1n {vdd} 440n {vdd} 440.1n 0)

* test pin ramps of 0.4 mV per TCK period, around the Q1 trip and then the Q2 trip
* Both ramps have the same rate and direction, so the readout latency cancels.
* The first ramp starts 7.5 mV below VREF, because at ff_hot the push trip lies
* below VREF. The second reaches past a 20 mV dead zone, but the run stops at the
* Q2 readout.
vatest_pin atest_pin 0 pwl(0 0.4925 100n 0.4925 390n 0.5041
+ 390.1n 0.4985 450n 0.4985 1080n 0.5237)
ratest atest_pin atest 1k
catest atest 0 10p

* marks the Q2 readout
* READ_SEL is latched at 445 ns and TDO follows Q2 from 465 ns, but the 5 pF
* tester load slows the TDO edge to about 40 ns at tt.
vq2_read q2_read 0 pwl(0 0 540n 0 540.1n 1)

.csparam half_level={vdd/2}

.save v(vdd) v(atest) v(tdo) v(q2_read) v(xdut.test_in) v(xdut.xcore.vcmp)
+ v(xdut.q1) v(xdut.q2)
.tran 1n 1.1u 0 0.5n uic

.control
* XSPICE would cut trtol to 1, this keeps the step control of the core benches
set xtrtol=7
set half = "$&half_level"
stop when v(q2_read) > 0.5 when v(tdo) < $half
run

* waveform for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(atest) v(xdut.xcore.vcmp) v(tdo) v(xdut.q1) v(xdut.q2)

let end_time = time[length(time)-1]

* both loads must leave TEST_IN set
meas tran test_in_low min v(xdut.test_in) from=100n to=$&end_time
if test_in_low < half_level
  echo "Error: TEST_IN not held through the ramps"
end

* test mode readout
* The Q1 readout starts at 140 ns, because at ff_hot the loop charges the output
* past the code before TEST_IN is latched and TDO dips low until about 120 ns.
meas tran tdo_q1 when v(tdo)=$half fall=1 td=140n
meas tran tdo_q2 when v(tdo)=$half fall=1 td=540n
if tdo_q1 > 390e-9
  echo "Error: Q1 not read before the second load"
end
meas tran trip_q1 find v(atest) at=tdo_q1
meas tran trip_q2 find v(atest) at=tdo_q2

* detector probed directly
* VCMP carries several mV of kickback each ring period, so it is averaged over
* the 20 ns before each edge. The ramp moves 0.8 mV in that time on both edges.
meas tran probe_q1 when v(xdut.q1)=$half fall=1 td=140n
meas tran probe_q2 when v(xdut.q2)=$half fall=1 td=540n
let window_q1 = probe_q1 - 20e-9
let window_q2 = probe_q2 - 20e-9
meas tran vcmp_q1 avg v(xdut.xcore.vcmp) from=$&window_q1 to=$&probe_q1
meas tran vcmp_q2 avg v(xdut.xcore.vcmp) from=$&window_q2 to=$&probe_q2

let trip_q1_v = trip_q1
let trip_q2_v = trip_q2
let deadzone_mv = (trip_q2 - trip_q1)*1e3
let probed_mv = (vcmp_q2 - vcmp_q1)*1e3
let probe_error_mv = deadzone_mv - probed_mv
echo "trip_q1_v = $&trip_q1_v"
echo "trip_q2_v = $&trip_q2_v"
echo "deadzone_mv = $&deadzone_mv"
echo "probed_mv = $&probed_mv"
echo "probe_error_mv = $&probe_error_mv"
.endc
.end
