# klovco build and checks

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall

BUILD := build
LOGIC := rtl/klovco_cal.sv

.PHONY: all logic test-logic clean

all: logic

# Build the Icarus image that d_cosim loads
logic: $(BUILD)/klovco_cal.vvp

$(BUILD)/klovco_cal.vvp: rtl/klovco_cal_cosim.sv $(LOGIC) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s klovco_cal_cosim -o $@ $^

# Run the self-checking testbench
test-logic: $(BUILD)/klovco_cal_tb.vvp
	$(VVP) -n $<

$(BUILD)/klovco_cal_tb.vvp: rtl/klovco_cal_tb.sv $(LOGIC) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s klovco_cal_tb -o $@ $^

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/klovco_cal.vvp $(BUILD)/klovco_cal_tb.vvp
