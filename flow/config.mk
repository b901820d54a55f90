export DESIGN_NAME = test_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/test_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair at both Liberty corners
# Hold is repaired to 0.1 ns, which covers the 5 % derate of the final timing.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The platform's TopMetal2 straps need a core wider than about 55 um, which
# this small block only reaches at a low utilisation.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
