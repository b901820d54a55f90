SIGNOFF ?= signoff
IVERILOG ?= iverilog
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BUILD := build
VVP := $(BUILD)/rtl/test_ctrl.vvp
GDS := $(BUILD)/layout/detector.gds

.PHONY: all rtl ic layout test regulation logic flow flow_picture crossings offset-corners model-profiles plots clean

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

# the test register's bench and reset test in Icarus, logs in build/logic
logic:
	SIGNOFF_DIR=$(BUILD)/logic IVERILOG=$(IVERILOG) sh tb/run.sh

# block benches at the crossings of the ranges, outside CI
# The CI corners run alongside for comparison. The run rewrites the record
# from its "Last run" heading down and keeps the text above it.
CROSSINGS := ss_low_hot,ff_high_cold,ff_low_hot,tt_passives_bcs,tt_passives_wcs
CI_CORNERS := tt,ss_cold,ff_hot
BLOCK_BENCHES := blk_detector blk_divider blk_testmux blk_push blk_pull blk_decap
CROSSINGS_OUT := $(BUILD)/crossings
RECORD := doc/crossings.rst
BLOCKS_SIM := $(SIGNOFF) sim benches/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS),$(CI_CORNERS) -j 2
STARTUP_SIM := $(SIGNOFF) sim benches/crossings.toml startup --corner ff_high_cold --at code=9 --at load_ma=0 -j 1

crossings: all
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	git rev-parse --short HEAD > $(CROSSINGS_OUT)/commit
	git diff --quiet HEAD || echo ' with uncommitted changes' >> $(CROSSINGS_OUT)/commit
	date -u '+%Y-%m-%d %H:%M UTC' > $(CROSSINGS_OUT)/date
	$(BLOCKS_SIM) --out $(CROSSINGS_OUT)/blocks > $(CROSSINGS_OUT)/blocks.log 2>&1; echo $$? > $(CROSSINGS_OUT)/blocks.status
	$(STARTUP_SIM) --out $(CROSSINGS_OUT)/startup > $(CROSSINGS_OUT)/startup.log 2>&1; echo $$? > $(CROSSINGS_OUT)/startup.status
	sed '/^Last run$$/,$$d' $(RECORD) > $(CROSSINGS_OUT)/record.rst
	{ \
	  printf 'Last run\n--------\n\n'; \
	  printf 'Commit %s, run on %s by ``make crossings``.\n' "$$(tr -d '\n' < $(CROSSINGS_OUT)/commit)" "$$(cat $(CROSSINGS_OUT)/date)"; \
	  printf 'It ran these two commands, which ended with exit status %s and %s.\n\n' \
	    "$$(cat $(CROSSINGS_OUT)/blocks.status)" "$$(cat $(CROSSINGS_OUT)/startup.status)"; \
	  printf '::\n\n   %s\n   %s\n\n' \
	    '$(BLOCKS_SIM) --out $(CROSSINGS_OUT)/blocks' '$(STARTUP_SIM) --out $(CROSSINGS_OUT)/startup'; \
	  for part in blocks startup; do \
	    printf 'Rows, %s\n~~~~~~~~~~~~~~~~\n\n' $$part; \
	    if [ -f $(CROSSINGS_OUT)/$$part/spec/values.csv ]; then \
	      printf '.. csv-table::\n   :header-rows: 1\n\n'; \
	      sed 's/^/   /' $(CROSSINGS_OUT)/$$part/spec/values.csv; \
	      printf '\n::\n\n'; \
	      sed 's/^/   /' $(CROSSINGS_OUT)/$$part/spec/table.md; \
	    else \
	      printf 'This run left no table, and its log follows.\n'; \
	    fi; \
	    printf '\nFigures, %s\n~~~~~~~~~~~~~~~~~~~\n\n::\n\n' $$part; \
	    if [ -s $(CROSSINGS_OUT)/$$part.log ]; then sed 's/^/   /' $(CROSSINGS_OUT)/$$part.log; else echo '   (empty log)'; fi; \
	    echo; \
	  done; \
	} >> $(CROSSINGS_OUT)/record.rst
	cp $(CROSSINGS_OUT)/record.rst $(RECORD)

# offset bench on the extracted detector at every CI corner, outside CI
# CI holds the offset row at tt only. The record is rewritten whole, failures too.
OFFSET_OUT := $(BUILD)/offset_corners
OFFSET_SIM := $(SIGNOFF) sim signoff/detector.toml offset --corner $(CI_CORNERS) --samples 30 -j 3
OFFSET_RECORD := doc/offset_corners.rst

offset-corners: all
	rm -rf $(OFFSET_OUT)
	mkdir -p $(OFFSET_OUT)
	$(OFFSET_SIM) --out $(OFFSET_OUT)/run > $(OFFSET_OUT)/sim.log 2>&1; echo $$? > $(OFFSET_OUT)/sim.status
	python3 doc/offset_corners.py --run $(OFFSET_OUT)/run --record $(OFFSET_RECORD) \
	  --command '$(OFFSET_SIM) --out $(OFFSET_OUT)/run' --status "$$(cat $(OFFSET_OUT)/sim.status)" --log $(OFFSET_OUT)/sim.log

# the test register through the stock OpenROAD flow, in build/flow
flow:
	sh flow/run.sh

# the routing view that the flow saves at its end
flow_picture: flow
	cp $(BUILD)/flow/reports/ihp-sg13g2/test_ctrl/base/final_routing.webp.png doc/test_ctrl_layout.png

# datasheet plots from fresh runs of the CI benches, outside CI
plots: all
	python3 doc/plots.py

# the model over long load profiles, with parameters from a fresh run of its bench, outside CI
# The bench runs two ngspice processes of its own, so the corners run one at a time.
MODEL_OUT := $(BUILD)/model_profiles
MODEL_SIM := $(SIGNOFF) sim signoff/regulator.toml model --corner $(CI_CORNERS) -j 1
MODEL_RECORD := doc/model_profiles.rst

model-profiles: all
	rm -rf $(MODEL_OUT)
	mkdir -p $(MODEL_OUT)
	$(MODEL_SIM) --out $(MODEL_OUT)/run > $(MODEL_OUT)/sim.log 2>&1; echo $$? > $(MODEL_OUT)/sim.status
	python3 -m model.profiles --run $(MODEL_OUT)/run --record $(MODEL_RECORD) \
	  --command '$(MODEL_SIM) --out $(MODEL_OUT)/run' --status "$$(cat $(MODEL_OUT)/sim.status)" --log $(MODEL_OUT)/sim.log

test: all
	python3 -m unittest discover -s tests
	@echo "signoff/pending:"
	@cat signoff/pending
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
