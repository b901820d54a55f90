.include $ROOT/benches/include/tied_pins.inc

* tester load on the serial output
ctdo tdo 0 5p

xdut vdd 0 vout vref code1 code0 pen3 pen2 pen1 pen0 atest
+ tck tdi ten trst_n tdo regulator
.include $ROOT/cells/regulator_core.sp
.include $ROOT/cells/regulator.sp
