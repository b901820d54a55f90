.subckt regulator VDD VSS VOUT VREF CODE1 CODE0 PEN3 PEN2 PEN1 PEN0 ATEST
+ TCK TDI TEN TRST_N TDO

xcore VDD VSS VOUT VREF CODE1 CODE0 PEN3 PEN2 PEN1 PEN0 ATEST
+ loop_open force_push test_in tap_out q1 q2 regulator_core

* TRST_N must sit low in normal operation and through the supply ramp, so the pin has
* its own pull-down (about 200 kOhm) that a tester overdrives through its 1 kOhm
xtrst_pulldown TRST_N VSS VSS rhigh w=0.5u l=72u

* pins into the test logic
xbuf_tck tck_a TCK VDD VSS sg13g2_buf_1
xbuf_tdi tdi_a TDI VDD VSS sg13g2_buf_1
xbuf_ten ten_a TEN VDD VSS sg13g2_buf_1
xbuf_trst trst_a TRST_N VDD VSS sg13g2_buf_1
xbuf_q1 q1_a q1 VDD VSS sg13g2_buf_1
xbuf_q2 q2_a q2 VDD VSS sg13g2_buf_1
abridge_in [tck_a tdi_a ten_a trst_a q1_a q2_a] [tck_d tdi_d ten_d trst_d q1_d q2_d] to_logic

* test register in Icarus; its vectors are MSB first in the order of test_ctrl_cosim
alogic [tck_d tdi_d ten_d trst_d q1_d q2_d] [tdo_d loop_open_d force_push_d test_in_d tap_out_d]
+ test_ctrl_logic

abridge_out [tdo_d loop_open_d force_push_d test_in_d tap_out_d]
+ [tdo_a loop_open_a force_push_a test_in_a tap_out_a] to_analog
xbuf_tdo TDO tdo_a VDD VSS sg13g2_buf_1
xbuf_loop_open loop_open loop_open_a VDD VSS sg13g2_buf_1
xbuf_force_push force_push force_push_a VDD VSS sg13g2_buf_1
xbuf_test_in test_in test_in_a VDD VSS sg13g2_buf_1
xbuf_tap_out tap_out tap_out_a VDD VSS sg13g2_buf_1

* bridges get explicit 50 ps edges, since the XSPICE default is 1 ns
* One threshold, because an input that passes through X gives Icarus two posedges
* (0 to X, X to 1) and clocks the test register twice on a slow edge.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model test_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl.vvp"]
.ends regulator
