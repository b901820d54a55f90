* code and push pins tied to the supply through 1 kOhm
.param code1 = {code >= 8 ? 1 : 0}
.param code0 = {(code == 7 || code == 9) ? 1 : 0}
.include $ROOT/benches/include/push_table.inc

* a pin at 1 sees 1 kOhm to vdd, a pin at 0 sees 1 kOhm to vss; the 10 MOhm
* to the other rail only keeps the matrix well conditioned
rhigh_code1 vdd code1 {code1 ? 1k : 10Meg}
rlow_code1 code1 0 {code1 ? 10Meg : 1k}
rhigh_code0 vdd code0 {code0 ? 1k : 10Meg}
rlow_code0 code0 0 {code0 ? 10Meg : 1k}
rhigh_pen3 vdd pen3 {pen3 ? 1k : 10Meg}
rlow_pen3 pen3 0 {pen3 ? 10Meg : 1k}
rhigh_pen2 vdd pen2 {pen2 ? 1k : 10Meg}
rlow_pen2 pen2 0 {pen2 ? 10Meg : 1k}
rhigh_pen1 vdd pen1 {pen1 ? 1k : 10Meg}
rlow_pen1 pen1 0 {pen1 ? 10Meg : 1k}
rhigh_pen0 vdd pen0 {pen0 ? 1k : 10Meg}
rlow_pen0 pen0 0 {pen0 ? 10Meg : 1k}

* reference from the bench
vref_pin vref_pin 0 0.5
rref vref_pin vref 10k

* pad and tester capacitance of each pin
* A pin tied through 1 kOhm into a few fF of gate is a 1 ps node, on which
* ngspice stops with "timestep too small".
cpad_code1 code1 0 1p
cpad_code0 code0 0 1p
cpad_pen3 pen3 0 1p
cpad_pen2 pen2 0 1p
cpad_pen1 pen1 0 1p
cpad_pen0 pen0 0 1p
cpad_vref vref 0 1p
