# tidysine build

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

BUILD := build
CONFIG := signoff/tidysine.toml

.PHONY: all rtl gds layout-png top test pytest signoff clean

all: rtl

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
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# Keep build/signoff, which holds the sign-off runs
clean:
	rm -f $(BUILD)/tidysine_ctrl.vvp
