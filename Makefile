# klovco build and checks

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall
PYTHON   ?= python3
MAGIC    ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

BUILD := build
LOGIC := rtl/klovco_cal.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := $(BUILD)/layout/vco_core.gds

.PHONY: all logic layout layout-plot rules survey crossings test test-logic test-python typical signoff ci clean

all: logic

# Build the Icarus image that d_cosim loads
logic: $(BUILD)/klovco_cal.vvp

$(BUILD)/klovco_cal.vvp: rtl/klovco_cal_cosim.sv $(LOGIC) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s klovco_cal_cosim -o $@ $^

# Draw the core in Magic
layout: $(CORE_GDS)

# Magic exits with 0 after a script error, so fail on a missing GDS instead
$(CORE_GDS): layout/vco_core.tcl cells/vco_core.spice
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl < /dev/null
	test -f $@

# Picture of the core for the documents, committed
layout-plot: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/plot.py $(CORE_GDS) doc/vco_core_layout.png

# Measure LU.b and the wide-metal spacing on the drawn core, and fail on any violation
rules: $(CORE_GDS) | $(BUILD)
	$(KLAYOUT_PYTHON) klovco/rules.py $(CORE_GDS) vco_core > $(BUILD)/rules.txt
	cat $(BUILD)/rules.txt
	grep -qx 'lu_b_violations = 0' $(BUILD)/rules.txt
	grep -qx 'wide_spacing_violations = 0' $(BUILD)/rules.txt

# Compare the bands' small-signal resonance on the schematic and on the extraction, at tt
survey: $(CORE_GDS)
	signoff extract signoff/vco_core.toml vco_core
	mkdir -p $(BUILD)/survey
	$(PYTHON) benches/survey.py | tee $(BUILD)/survey/survey.txt

# Run each block's shortest bench at the crossings, outside CI (make -k keeps going past a miss)
CROSSINGS := ff_hot,ss_bcs,ff_wcs
crossings: logic layout
	signoff sim crossings/vco_core.toml dac --corner $(CROSSINGS) --samples 10 --out $(BUILD)/crossings/dac
	signoff sim crossings/klovco.toml offset --corner $(CROSSINGS) --samples 10 --out $(BUILD)/crossings/offset
	signoff sim crossings/klovco.toml buffer --corner $(CROSSINGS) --out $(BUILD)/crossings/buffer
	signoff sim crossings/klovco.toml tuning --corner ss_bcs,ff_wcs --out $(BUILD)/crossings/tuning

# Run the logic's self-checking testbench
test-logic: $(BUILD)/klovco_cal_tb.vvp
	$(VVP) -n $<

$(BUILD)/klovco_cal_tb.vvp: rtl/klovco_cal_tb.sv $(LOGIC) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s klovco_cal_tb -o $@ $^

# Test the measurement code
test-python:
	$(PYTHON) -m pytest -q tests

test: test-logic test-python

# Run the whole circuit's calibration at the typical corner
typical: logic
	signoff sim signoff/klovco.toml calibration --corner tt --at thr_offset=0

# Sign off every configuration, then show what stays open
signoff: logic layout
	@for config in $(CONFIGS); do echo "signoff: $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

ci: all signoff rules test

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/klovco_cal.vvp $(BUILD)/klovco_cal_tb.vvp
	rm -rf $(BUILD)/layout
