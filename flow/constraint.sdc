current_design test_ctrl

set clk_period 10.0

create_clock -name tck -period $clk_period [get_ports tck]

# every pin crosses a kit buffer on the analog side
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# The tester changes TDI, TEN and TRST_N on the falling edge of TCK, so they
# arrive half a period late. TRST_N asserts asynchronously and is released on
# a falling edge like the others, so recovery and removal are timed against TCK.
set_input_delay [expr {$clk_period / 2}] -clock tck [get_ports {tdi ten trst_n}]

# The tester strobes TDO on the next rising edge. 2 ns are kept for the pad
# and the tester's setup.
set_output_delay 2.0 -clock tck [get_ports tdo]

# Q1 and Q2 come from the detector with no relation to TCK and end in the
# two-flop synchroniser, so their paths have no timing requirement.
set_false_path -from [get_ports {q1 q2}]

# The mode lines drive analog blocks that have no clock. They change only when
# the mode latch loads, and are held to one TCK period from the latch.
set_max_delay $clk_period -to [get_ports {loop_open force_push test_in tap_out}]
