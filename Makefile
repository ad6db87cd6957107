# sar_adc

SHELL := /bin/bash
ROOT := $(abspath .)
BUILD := $(ROOT)/build
COSIM := $(BUILD)/rtl/sar_ctrl_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout plots convert test check signoff clean records record-sampler record-cdac \
	record-ron record-comparator record-leakage record-crossings record-transfer record-diagnostic \
	record-model-mismatch record-datasheet record-offset record-stretch record-late

all: cosim

# Build the control library for d_cosim
$(COSIM): rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.v
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen -- --top-module sar_ctrl_cosim -Wall \
		$(ROOT)/rtl/sar_ctrl_cosim.v $(ROOT)/rtl/sar_ctrl.sv
	diff <(grep VL_DATA $(BUILD)/rtl/sar_ctrl_cosim_obj_dir/outputs.h) rtl/cosim_outputs.txt
	test -f $(COSIM)

cosim: $(COSIM)

# Draw the comparator
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
$(BUILD)/layout/comparator.gds: layout/comparator.tcl
	$(MAGIC) layout/comparator.tcl < /dev/null
	test -f $@

layout: $(BUILD)/layout/comparator.gds

# Plot the drawn comparator for the documents
doc/comparator_layout.png: $(BUILD)/layout/comparator.gds layout/plot_comparator.py
	$(PYTHON_EXE) layout/plot_comparator.py

plots: doc/comparator_layout.png

# Convert the eight held inputs at typical on the drawn comparator
# The records configuration holds no row of the moving tone or the bit-8 trials, so
# trials=0 leaves them out here, and make check runs them.
convert: $(COSIM) layout
	signoff sim benches/records.toml convert --corner tt --samples 0 --at trials=0 \
		--out $(BUILD)/convert
	@echo "codes at tt, 5 MS/s:"
	@cat $(BUILD)/convert/spec/convert/tt_trials_0.0/row/codes.txt

# Run the measurement tests
test:
	tclsh tests/all.tcl

# Run every sign-off configuration
signoff: $(COSIM) layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# Recorded runs, outside sign-off
RECORD := signoff sim benches/records.toml

record-sampler: $(COSIM) layout
	$(RECORD) sampler_tone --corner tt,ss_cold,ff_low_hot -j 3

record-cdac:
	for corner in tt ss_cold ss_hot; do $(RECORD) cdac_settle --corner $$corner || exit 1; done

record-ron:
	for corner in tt ss_cold ss_hot; do $(RECORD) switch_ron --corner $$corner || exit 1; done

record-comparator:
	for corner in tt ss_cold ss_hot ff_hot; do $(RECORD) comparator_op --corner $$corner --schematic || exit 1; done

record-leakage: layout
	$(RECORD) leakage --corner ff_low_hot

CROSSINGS := ff_low_hot ss_high_cold ss_lowrc_hot ff_highrc_cold
comma := ,

record-crossings: $(COSIM) layout
	for corner in $(CROSSINGS); do \
		$(RECORD) switch_ron --corner $$corner || exit 1; \
		$(RECORD) cdac_settle --corner $$corner || exit 1; \
		$(RECORD) comparator_op --corner $$corner --schematic || exit 1; \
		$(RECORD) comparator --corner $$corner || exit 1; \
	done

# Run the transfer at every corner and crossing in one call, which keeps every run's
# records for the plot
TRANSFER_CORNERS := tt ss_cold ss_hot ff_hot $(CROSSINGS)
record-transfer: $(COSIM) layout
	$(RECORD) transfer --corner $(subst $(eval) ,$(comma),$(TRANSFER_CORNERS)) -j 4
	tclsh tcl/plot_transfer.tcl $(BUILD)/signoff/records/spec/transfer doc/transfer_bow.png $(TRANSFER_CORNERS)

# Write the bow search decks from the cells, then run them at typical
record-diagnostic: $(COSIM) layout
	tclsh tcl/diagnostic.tcl
	$(RECORD) transfer_linear --corner tt
	$(RECORD) transfer_ideal_ph2 --corner tt

# Run the model bench at typical, then the model with 30 capacitor mismatch seeds
MODEL_RUN := $(BUILD)/records/model_tt
record-model-mismatch: $(COSIM) layout
	signoff sim signoff/sar_adc.toml model --corner tt --out $(MODEL_RUN)
	tclsh tcl/model_mismatch.tcl $(MODEL_RUN)/spec/model/tt/model.params $(BUILD)/records/model_mismatch 30

# Run the model at tt and ss_cold and the decision sweep at tt and ss_cold, then draw the
# datasheet plots
DATASHEET := $(BUILD)/records/datasheet
record-datasheet: $(COSIM) layout
	for corner in tt ss_cold; do \
		signoff sim signoff/sar_adc.toml model --corner $$corner --out $(DATASHEET)/model_$$corner || exit 1; \
	done
	$(RECORD) decision_sweep --corner tt,ss_cold -j 2 --out $(DATASHEET)/decision_sweep
	tclsh tcl/plot_datasheet.tcl linearity doc/model_linearity.png \
		$(DATASHEET)/model_tt/spec/model/tt $(DATASHEET)/model_ss_cold/spec/model/ss_cold
	tclsh tcl/plot_datasheet.tcl spectrum doc/model_spectrum.png $(DATASHEET)/model_tt/spec/model/tt
	tclsh tcl/plot_datasheet.tcl decision doc/decision_time.png \
		$(DATASHEET)/decision_sweep/spec/decision_sweep/tt \
		$(DATASHEET)/decision_sweep/spec/decision_sweep/ss_cold

# Run the offset of the coupling block and comparator by device group, the same deck with
# every device drawing, and the preamp gain at the decision, on the drawn and on the
# schematic comparator
OFFSET := $(BUILD)/records/offset
record-offset: layout
	$(RECORD) offset_groups --corner tt --out $(OFFSET)/groups_drawn
	$(RECORD) offset_groups --corner tt --schematic --out $(OFFSET)/groups_schematic
	$(RECORD) offset_frame --corner tt --out $(OFFSET)/frame_drawn
	$(RECORD) preamp_gain --corner tt --samples 0 --out $(OFFSET)/gain_drawn
	$(RECORD) preamp_gain --corner tt --samples 0 --schematic --out $(OFFSET)/gain_schematic

# Trace the 10 MS/s conversion at typical with the reset and DAC bridge delays cut
STRETCH := $(BUILD)/records/stretch
record-stretch: $(COSIM) layout
	signoff sim signoff/sar_adc.toml convert --corner tt --at rate=1e7 --out $(STRETCH)/base
	signoff sim signoff/sar_adc.toml convert --corner tt --at rate=1e7 --at tco_rst=1n --out $(STRETCH)/rst
	signoff sim signoff/sar_adc.toml convert --corner tt --at rate=1e7 --at tco_dac=1n --out $(STRETCH)/dac
	signoff sim signoff/sar_adc.toml convert --corner tt --at rate=1e7 --at tco_rst=1n --at tco_dac=1n \
		--out $(STRETCH)/both

# Convert the row, the moving tone and the bit-8 trials at every corner with the DAC lines
# 0.3 ns later than the flow's slow corner gives them
LATE := $(BUILD)/records/late
LATE_DAC := $(shell awk '/tco_dac=/ {sub(/.*tco_dac=/, ""); sub(/n.*/, ""); print $$0 + 0.3 "n"}' benches/sar_ctrl.inc)
record-late: $(COSIM) layout
	test -n "$(LATE_DAC)"
	signoff sim signoff/sar_adc.toml convert --corner tt,ss_cold,ss_hot,ff_hot,ff_low_hot \
		--at tco_dac=$(LATE_DAC) -j 5 --out $(LATE)

records: record-model-mismatch record-datasheet record-sampler record-cdac record-ron record-comparator record-leakage record-transfer \
	record-crossings record-diagnostic record-offset record-stretch record-late

clean:
	rm -rf $(BUILD)
