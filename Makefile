# tidysine build

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

BUILD := build
CONFIG := signoff/tidysine.toml
CORE_CONFIG := signoff/core.toml

.PHONY: all rtl gds layout-png top test pytest signoff crossings clean

all: rtl gds

# Compile the control logic for d_cosim
rtl: $(BUILD)/tidysine_ctrl.vvp

$(BUILD)/tidysine_ctrl.vvp: rtl/tidysine_ctrl.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tidysine_ctrl -o $@ $<

$(BUILD):
	mkdir -p $@

# Draw the core's layout; KLayout's IHP PCells give the MOS and poly resistor units
gds:
	$(PYTHON) layout/core.py

# Picture of the core's layout for the documents
layout-png: gds
	$(PYTHON) layout/plot.py

# Run the whole circuit from power-up at one corner and print its figures
top: rtl
	$(SIGNOFF) sim $(CONFIG) top_tran --corner $(CORNER)

# Run the measurement tests, then the whole sign-off
test: rtl gds pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)

# Run each block's shortest bench at the crossings, outside CI
# Runs of one bench go one after another, because a bench's run folder is shared by its corners.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSING_BENCHES := conformance testbus loop_ac vtoi_ac ebgen_ac ebgen_start outbuf_ac powerup
CM_BENCHES := conformance vtoi_ac
CROSSINGS := slow_cold@3.6 fast_hot@3.0 mos_ss_res_bcs_cold mos_ss_res_bcs_hot mos_ff_res_wcs_cold mos_ff_res_wcs_hot
CM_CROSSINGS := slow_cold_cm_1v0 slow_cold_cm_2v0 fast_hot_cm_1v0 fast_hot_cm_2v0

crossings: rtl
	mkdir -p $(BUILD)/crossings
	$(MAKE) -j8 $(patsubst %,$(BUILD)/crossings/%.log,$(CROSSING_BENCHES))

$(BUILD)/crossings/%.log: FORCE
	@for crossing in $(CROSSINGS) $(if $(filter $*,$(CM_BENCHES)),$(CM_CROSSINGS)); do \
	  corner=$${crossing%@*}; supply=$${crossing#*@}; at=""; \
	  [ "$$supply" = "$$crossing" ] || at="--at vdd=$$supply"; \
	  echo "crossing $* $$crossing"; \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) $* --corner $$corner $$at --samples 0 || echo "crossing $* $$crossing FAILED"; \
	done > $@ 2>&1
	@echo "crossings: $* done, $$(grep -c FAILED $@ || true) failed runs, log in $@"

FORCE:

# Keep build/signoff, which holds the sign-off runs
clean:
	rm -f $(BUILD)/tidysine_ctrl.vvp
