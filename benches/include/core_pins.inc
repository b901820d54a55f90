.include $ROOT/benches/include/tied_pins.inc

* test pin idle, with its pin and cable capacitance
ratest atest 0 1k
catest atest 0 10p

* control lines at their reset level
* They are the test register's buffered outputs inside the macro, not pins, so
* they are tied to VSS directly rather than through a pin resistor.
xdut vdd 0 vout vref code1 code0 pen3 pen2 pen1 pen0 atest
+ 0 0 0 0 q1 q2 regulator_core
.include $ROOT/cells/regulator_core.sp
