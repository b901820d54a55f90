* tester clock, stopped after tck_count periods
* TCK rises at half a period, so the deck's TDI and TEN change on its falling edges.
vtck_pin tck_pin 0 pulse(0 {vdd} {tck_period/2} 100p 100p {tck_period/2 - 100p} {tck_period} {tck_count})

* reset held until reset_release
vtrst_pin trst_pin 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})

* pins through 1 kOhm
rtck tck_pin tck 1k
rtdi tdi_pin tdi 1k
rten ten_pin ten 1k
rtrst trst_pin trst_n 1k
.include $ROOT/benches/include/test_pads.inc
