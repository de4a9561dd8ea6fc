# tidysine build

IVERILOG ?= iverilog
PYTHON ?= python3
OPENVAF ?= openvaf
SIGNOFF ?= signoff
CORNER ?= tt

BUILD := build
CONFIG := signoff/tidysine.toml
CORE_CONFIG := signoff/core.toml

.PHONY: all rtl model gds layout-png top test pytest signoff crossings clean

all: rtl model gds

# Compile the control logic for d_cosim
rtl: $(BUILD)/tidysine_ctrl.vvp

$(BUILD)/tidysine_ctrl.vvp: rtl/tidysine_ctrl.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tidysine_ctrl -o $@ $<

$(BUILD):
	mkdir -p $@

# Compile the behavioural model for ngspice
model: $(BUILD)/tidysine.osdi

$(BUILD)/tidysine.osdi: model/tidysine.va | $(BUILD)
	$(OPENVAF) $< -o $@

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
test: rtl model gds pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=$(BUILD)/pytest tests

# Run the drawn core's sign-off beside the IP's, since CPU time sets CI's length; its log is printed
# once it ends, and either verdict's exit status fails the target
signoff: rtl model gds
	@echo "signoff: signoff/core.toml runs beside signoff/tidysine.toml, its log in $(BUILD)/signoff-core.log"
	@$(SIGNOFF) run $(CORE_CONFIG) > $(BUILD)/signoff-core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG); ip=$$?; \
	wait $$core; core_status=$$?; \
	echo "signoff run $(CORE_CONFIG)"; cat $(BUILD)/signoff-core.log; \
	test $$ip -eq 0 && test $$core_status -eq 0

# Run each block's shortest bench at the crossings, outside CI
# Each run has its own folder, so the runs go in parallel, the longest benches first. A failed run
# is logged and the others go on.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSING_BENCHES := vtoi_ac powerup vref_sag loop_ac conformance testbus ebgen_start ebgen_ac outbuf_ac
CM_BENCHES := conformance testbus
CROSSINGS := slow_cold@3.6 fast_hot@3.0 mos_ss_res_bcs_cold mos_ss_res_bcs_hot mos_ff_res_wcs_cold mos_ff_res_wcs_hot
CM_CROSSINGS := slow_cold_cm_1v0 slow_cold_cm_2v0 fast_hot_cm_1v0 fast_hot_cm_2v0
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(bench)+$(crossing))) \
	$(foreach bench,$(CM_BENCHES),$(foreach crossing,$(CM_CROSSINGS),$(bench)+$(crossing)))
CROSSING_JOBS ?= 8

crossings: rtl gds
	mkdir -p $(BUILD)/crossings
	$(MAKE) -j$(CROSSING_JOBS) $(patsubst %,$(BUILD)/crossings/%.log,$(CROSSING_RUNS))
	@echo "crossings: $$(grep -l FAILED $(BUILD)/crossings/*.log | wc -l) of $(words $(CROSSING_RUNS)) runs failed; logs in $(BUILD)/crossings"
	$(PYTHON) crossings/table.py $(BUILD)/crossings > $(BUILD)/crossings/table.rst

$(BUILD)/crossings/%.log: FORCE
	@run="$*"; bench=$${run%%+*}; crossing=$${run#*+}; corner=$${crossing%@*}; supply=$${crossing#*@}; \
	at=""; [ "$$supply" = "$$crossing" ] || at="--at vdd=$$supply"; \
	echo "crossings: $$bench at $$crossing"; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $$at --samples 0 --out $(BUILD)/crossings/$$run > $@ 2>&1 \
	  || echo "crossing $$bench $$crossing FAILED" >> $@

FORCE:

# Keep build/signoff, which holds the sign-off runs
clean:
	rm -f $(BUILD)/tidysine_ctrl.vvp

# Take the control logic through OpenROAD-flow-scripts on two threads and print its router
# violations and its worst slack at the slow and fast corners
.PHONY: flow
flow:
	flow/run.sh

# Long sweeps of the behavioural model, outside CI
# The model bench fits the parameters once for each corner, and at tt also at 3.0 and 3.6 V and at -40
# and 125 C, two runs at a time. A fit that exists is kept; remove build/model to fit again.
MODEL_RUNS := $(BUILD)/model
MODEL_DOC := doc/model
MODEL_FIT = $(MODEL_RUNS)/$(1)/spec/model/$(2)/model_params.json
MODEL_TT := $(call MODEL_FIT,tt,tt)
MODEL_FITS := $(MODEL_TT) $(call MODEL_FIT,slow_cold,slow_cold) $(call MODEL_FIT,fast_hot,fast_hot) \
	$(call MODEL_FIT,tt_3.0,tt_vdd_3.0) $(call MODEL_FIT,tt_3.6,tt_vdd_3.6) \
	$(call MODEL_FIT,tt_-40,tt_temp_-40.0) $(call MODEL_FIT,tt_125,tt_temp_125.0)
MODEL_SWEEPS := $(PYTHON) -m tidysine.model_sweeps --work $(MODEL_RUNS)/sweeps --out $(MODEL_DOC)

.PHONY: model-fits model-fit-table model-sweeps model-conformance model-coefficients model-temperature model-distortion

model-fits: rtl model gds
	$(MAKE) -j2 $(MODEL_FITS)

$(MODEL_RUNS)/%/model_params.json:
	@run="$(word 3,$(subst /, ,$@))"; corner="$${run%%_[-0-9]*}"; at=""; \
	case "$$run" in *_3.*) at="--at vdd=$${run##*_}";; *_-*|*_1[0-9]*) at="--at temp=$${run##*_}";; esac; \
	echo "model-fits: $$run"; \
	$(SIGNOFF) sim $(CONFIG) model --corner $$corner $$at --samples 0 --out $(MODEL_RUNS)/$$run

model-sweeps: model-fit-table model-conformance model-temperature model-distortion

model-fit-table:
	$(MODEL_SWEEPS) fits tt=$(MODEL_TT) slow_cold=$(call MODEL_FIT,slow_cold,slow_cold) \
	  fast_hot=$(call MODEL_FIT,fast_hot,fast_hot) tt_3.0V=$(call MODEL_FIT,tt_3.0,tt_vdd_3.0) \
	  tt_3.6V=$(call MODEL_FIT,tt_3.6,tt_vdd_3.6) tt_-40C=$(call MODEL_FIT,tt_-40,tt_temp_-40.0) \
	  tt_125C=$(call MODEL_FIT,tt_125,tt_temp_125.0)

model-conformance: model
	$(MODEL_SWEEPS) conformance tt=$(MODEL_TT) slow_cold=$(call MODEL_FIT,slow_cold,slow_cold) \
	  fast_hot=$(call MODEL_FIT,fast_hot,fast_hot)

model-coefficients: model
	$(MODEL_SWEEPS) coefficients reference=$(MODEL_TT) cold=$(call MODEL_FIT,tt_-40,tt_temp_-40.0) \
	  hot=$(call MODEL_FIT,tt_125,tt_temp_125.0)

model-temperature: model-coefficients
	$(MODEL_SWEEPS) temperature --coefficients $(MODEL_DOC)/model_coefficients.json \
	  3.0=$(call MODEL_FIT,tt_3.0,tt_vdd_3.0) 3.3=$(MODEL_TT) 3.6=$(call MODEL_FIT,tt_3.6,tt_vdd_3.6)

model-distortion: model
	$(MODEL_SWEEPS) distortion tt=$(MODEL_TT) slow_cold=$(call MODEL_FIT,slow_cold,slow_cold) \
	  fast_hot=$(call MODEL_FIT,fast_hot,fast_hot)


# Remake the datasheet and its plots from fresh runs: the specification's benches at the three
# corners, the model's fits and long sweeps, and the core's picture
.PHONY: datasheet
datasheet: rtl model gds
	rm -rf $(MODEL_RUNS)
	$(SIGNOFF) run $(CONFIG) --only spec
	$(MAKE) model-fits
	$(MAKE) model-sweeps
	$(PYTHON) layout/plot.py
	$(PYTHON) -m tidysine.datasheet $(BUILD)/signoff/tidysine $(MODEL_DOC) doc
