# klovco build and checks

IVERILOG ?= iverilog
IVFLAGS  := -g2012 -Wall
PYTHON   ?= python3
MAGIC    ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

BUILD := build
comma := ,
space := $(subst ,, )
LOGIC := rtl/klovco_cal.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := $(BUILD)/layout/vco_core.gds

.PHONY: all logic layout layout-plot rules survey crossings flow model-parameters model-records datasheet-plots test logic-bench test-python typical signoff ci clean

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

# Measure LU.b and the wide-metal spacing on the drawn core; signoff judges the rules bench's figures
rules: $(CORE_GDS) | $(BUILD)
	$(KLAYOUT_PYTHON) klovco/rules.py $(CORE_GDS) vco_core

# Compare the bands' small-signal resonance on the schematic and on the extraction, at any corner
# of the sign-off and crossings configurations (make survey SURVEY_CORNERS=ss_hot,ff_wcs SURVEY_VIEW=extracted)
SURVEY_CORNERS ?= tt
SURVEY_VIEW ?= both
survey: $(CORE_GDS)
	signoff extract signoff/vco_core.toml vco_core
	mkdir -p $(BUILD)/survey
	$(PYTHON) benches/survey.py --corner $(SURVEY_CORNERS) --view $(SURVEY_VIEW) > $(BUILD)/survey/survey.txt
	cat $(BUILD)/survey/survey.txt

# Run each block's shortest bench at the crossings, outside CI (make -k keeps going past a miss)
CROSSINGS := ff_hot,ss_bcs,ff_wcs
crossings: logic layout
	signoff sim crossings/vco_core.toml dac --corner $(CROSSINGS) --samples 10 --out $(BUILD)/crossings/dac
	signoff sim crossings/klovco.toml offset --corner $(CROSSINGS) --samples 10 --out $(BUILD)/crossings/offset
	signoff sim crossings/klovco.toml buffer --corner $(CROSSINGS) --out $(BUILD)/crossings/buffer
	signoff sim crossings/klovco.toml tuning --corner $(CROSSINGS) --out $(BUILD)/crossings/tuning

# Take the logic through ORFS and time it at the slow and fast corners
flow:
	bash flow/run.sh

# Model fits and parameters, records and the datasheet's inputs
MODEL_FITS ?= $(BUILD)/model/fits
MODEL_PARAMETERS ?= model/parameters
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
RECORDS ?= $(BUILD)/model/records
DATASHEET_CALIBRATION ?= $(BUILD)/datasheet/calibration
DATASHEET_DOC ?= doc
CALIBRATION_WAVES := $(DATASHEET_CALIBRATION)/spec/calibration/tt_thr_offset_0.0/calibration.txt

# Fit the model at every corner through signoff, and write its parameter files (committed)
# Run one corner at a time, whose bench runs two simulations at once
# Go on past a missed row, since parameter_drift misses until the files are rewritten;
# collect_parameters.py refuses a corner whose bench left no whole parameter file
model-parameters: layout
	-signoff sim signoff/klovco.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 1 --out $(MODEL_FITS)
	$(PYTHON) model/collect_parameters.py $(MODEL_FITS) $(MODEL_PARAMETERS)

# Run the Icarus model over every band, code and vctrl at each corner, about 2 minutes on 2 cores
model-records: $(RECORDS)/summary.txt

$(RECORDS)/summary.txt: model/records.py model/klovco_model.sv model/klovco_model_table.sv \
		$(foreach corner,$(MODEL_CORNERS),$(MODEL_PARAMETERS)/$(corner).txt)
	$(PYTHON) model/records.py $(MODEL_PARAMETERS) $(RECORDS) $(MODEL_CORNERS)

# Draw tuning.png, swing.png and calibration.png into doc/, committed
# Remake the model records when the model or its parameters change. Take the transistor points from
# MODEL_FITS as make model-parameters left them. Take the calibration run in DATASHEET_CALIBRATION
# if it is there, else run it at tt (about 25 CPU minutes on one core); delete it to draw a new one.
datasheet-plots: $(RECORDS)/summary.txt $(CALIBRATION_WAVES)
	$(PYTHON) doc/plots.py $(RECORDS) $(MODEL_FITS) $(CALIBRATION_WAVES) $(DATASHEET_DOC)

$(CALIBRATION_WAVES):
	$(MAKE) logic layout
	signoff sim signoff/klovco.toml calibration --corner tt --at thr_offset=0 --out $(DATASHEET_CALIBRATION)
	test -f $@

# Run the logic benches around the model at every corner's parameters, with the abstract bench
# and the reset test, as the logic bench of signoff run does; signoff judges the figures
logic-bench:
	$(PYTHON) benches/logic.py

# Test the measurement code
test-python:
	$(PYTHON) -m pytest -q tests

test: test-python

# Run the whole circuit's calibration at the typical corner
typical: logic layout
	signoff sim signoff/klovco.toml calibration --corner tt --at thr_offset=0

# Sign off every configuration, then show what stays open
signoff: logic layout
	@for config in $(CONFIGS); do echo "signoff: $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

ci: all signoff test

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/klovco_cal.vvp
	rm -rf $(BUILD)/logic
	rm -rf $(BUILD)/layout
