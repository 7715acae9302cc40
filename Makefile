# klovco build and checks

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall
PYTHON   ?= python3

BUILD := build
LOGIC := rtl/klovco_cal.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic test test-logic test-python typical signoff ci clean

all: logic

# Build the Icarus image that d_cosim loads
logic: $(BUILD)/klovco_cal.vvp

$(BUILD)/klovco_cal.vvp: rtl/klovco_cal_cosim.sv $(LOGIC) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s klovco_cal_cosim -o $@ $^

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
signoff: logic
	@for config in $(CONFIGS); do echo "signoff: $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

ci: all signoff test

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/klovco_cal.vvp $(BUILD)/klovco_cal_tb.vvp
