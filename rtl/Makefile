# ------------------------------------------------------------------------------
# Makefile  Icarus build, tests and Yosys check of the control logic
# ------------------------------------------------------------------------------

ROOT    := $(abspath ..)
BUILD   := build
SOURCES := $(sort $(wildcard *.sv))
LOGIC   := $(filter-out oroquad_cosim.sv,$(SOURCES))

.PHONY: all test smoke synth clean

all: $(BUILD)/oroquad_cosim.vvp

# ---- Icarus build ----
# Any warning fails the build.
$(BUILD)/oroquad_cosim.vvp: $(SOURCES) | $(BUILD)
	iverilog -g2012 -Wall -s oroquad_cosim -o $@ $(SOURCES) > $(BUILD)/iverilog.log 2>&1 || (cat $(BUILD)/iverilog.log; rm -f $@; exit 1)
	@if [ -s $(BUILD)/iverilog.log ]; then cat $(BUILD)/iverilog.log; rm -f $@; exit 1; fi

$(BUILD):
	mkdir -p $@

# ---- tests ----
test:
	python3 $(ROOT)/tests/test_rtl_reset.py

# The vvp path in the deck is relative to the project root.
smoke: $(BUILD)/oroquad_cosim.vvp
	cd $(ROOT) && ngspice -b tests/cases/cosim_smoke.sp > rtl/$(BUILD)/cosim_smoke.log 2>&1 || (tail -20 rtl/$(BUILD)/cosim_smoke.log; exit 1)
	@grep -E "^[a-z_]+ = " $(BUILD)/cosim_smoke.log

# ---- Yosys ----
synth: | $(BUILD)
	yosys -l $(BUILD)/synth.log -q -p "read_slang $(LOGIC) --top oroquad_ctrl; synth -top oroquad_ctrl; select -assert-none t:\$$*latch*; tee -o $(BUILD)/synth_stat.txt stat"
	@grep -E "cells$$" $(BUILD)/synth_stat.txt | head -1

clean:
	rm -rf $(BUILD)
