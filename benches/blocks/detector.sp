detector block bench: period, trip point and dead zone on a slow ramp
vdd vdd 0 pwl(0 0 2n {vdd})
vref_pin vref_pin 0 0.5
rref vref_pin vref 10k

* tap source resistance at the 0.9 V code
* VCMP sits at VREF first, where the regulating loop holds it, then ramps through both trips.
vcmp_pin vcmp_pin 0 pwl(0 0.5 200n 0.5 220n 0.47 2.2u 0.53)
rcmp vcmp_pin vcmp 50k

xdut vdd 0 vref vcmp q1 q2 detector

* push gating and pull driver inputs, with their wires
xload_q1 q1 0 cparasitic c=9f
xload_q2 q2 0 cparasitic c=9f

.save v(vdd) v(q1) v(q2) v(vcmp_pin) v(xdut.c1) i(vdd)
.tran 0.1n 2.2u 0 uic

.control
run
let half_level = v(vdd)[length(v(vdd))-1]/2
set half = "$&half_level"
meas tran first when v(xdut.c1)=$half rise=5
meas tran last when v(xdut.c1)=$half rise=15
meas tran supply avg i(vdd) from=$&first to=$&last
meas tran q1_fall when v(q1)=$half fall=last
meas tran q2_fall when v(q2)=$half fall=last
meas tran vcmp_q1 find v(vcmp_pin) at=$&q1_fall
meas tran vcmp_q2 find v(vcmp_pin) at=$&q2_fall
let period_ns = (last - first)/10*1e9
let trip_mv = (vcmp_q1 - 0.5)*1e3
let deadzone_mv = (vcmp_q2 - vcmp_q1)*1e3
let idet_ua = -supply*1e6
let energy_fj = idet_ua*period_ns*half_level*2
echo "period_ns = $&period_ns"
echo "trip_mv = $&trip_mv"
echo "deadzone_mv = $&deadzone_mv"
echo "idet_ua = $&idet_ua"
echo "energy_fj = $&energy_fj"
.endc
.end
