SIGNOFF ?= signoff
IVERILOG ?= iverilog
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BUILD := build
VVP := $(BUILD)/rtl/test_ctrl.vvp
GDS := $(BUILD)/layout/detector.gds

.PHONY: all rtl ic layout test regulation clean

all: rtl ic layout

# initial conditions of the decap plates, generated from its netlist
ic: benches/include/decap_ic.inc benches/include/decap_ic_full.inc

benches/include/decap_ic.inc: cells/decap.sp benches/include/decap_ic.py
	python3 benches/include/decap_ic.py $< xdut.xdecap > $@

benches/include/decap_ic_full.inc: cells/decap.sp benches/include/decap_ic.py
	python3 benches/include/decap_ic.py $< xdut.xcore.xdecap > $@

rtl: $(VVP)

$(VVP): rtl/test_ctrl.sv rtl/test_ctrl_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ -s test_ctrl_cosim $^

# the drawn detector, from the kit's PCells
layout: $(GDS)

$(GDS): layout/detector.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/detector.py $@

# the main job: the regulation bench at tt, every code
regulation: all
	$(SIGNOFF) sim signoff/regulator.toml regulation --corner tt --at code=6,7,8,9

test: all
	python3 -m unittest discover -s tests
	@echo "signoff/pending:"
	@cat signoff/pending
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
