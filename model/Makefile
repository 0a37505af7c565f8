# =============================================================================
# Makefile                        CHORD model builds in Icarus and Verilator
# =============================================================================
SHELL    := /bin/bash
BUILD    ?= ../build/model
SOURCES  := chord_model.sv model_top.sv
SIM      ?= icarus
PLUSARGS ?=

ICARUS    := $(BUILD)/icarus/model_top.vvp
VERILATOR := $(BUILD)/verilator/model_top

# tone record for the comparison, with noise and offset switched on
COMPARE_ARGS := +cycles=8192 +amp=0.4 +freq=4.931640625e3 +noise1=1e-4 \
                +noise2=1e-3 +offset=2e-3 +gain1=2000 +gain2=1000 \
                +slew1=2e7 +slew2=1e7 +tau1=7e-9 +tau2=5e-9 +seed=7

.PHONY: all icarus verilator run compare clean

all: icarus verilator

# -----------------------------------------------------------------------------
# Builds
# -----------------------------------------------------------------------------
icarus: $(ICARUS)

$(ICARUS): $(SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s model_top -o $@ $(SOURCES)

verilator: $(VERILATOR)

# x-assign 0 makes dout read 0 before the first decision, as Verilator has no x.
$(VERILATOR): $(SOURCES)
	@mkdir -p $(dir $@)
	verilator --binary --timing --no-sched-zero-delay -j 1 \
	  --x-assign 0 --x-initial 0 -Wno-fatal --top-module model_top \
	  -Mdir $(abspath $(dir $@)) -o model_top $(SOURCES) > $(dir $@)build.log 2>&1 || \
	  { cat $(dir $@)build.log; exit 1; }

# -----------------------------------------------------------------------------
# One run, in either simulator
# -----------------------------------------------------------------------------
run: $(SIM)
ifeq ($(SIM),icarus)
	vvp -n $(ICARUS) $(PLUSARGS)
else
	$(VERILATOR) $(PLUSARGS)
endif

# -----------------------------------------------------------------------------
# Same bitstream from both simulators
# -----------------------------------------------------------------------------
compare: $(ICARUS) $(VERILATOR)
	vvp -n $(ICARUS) $(COMPARE_ARGS) +bits=$(BUILD)/icarus.bits > /dev/null
	$(VERILATOR) $(COMPARE_ARGS) +bits=$(BUILD)/verilator.bits > /dev/null
	@test $$(wc -l < $(BUILD)/icarus.bits) -eq 8192
	cmp $(BUILD)/icarus.bits $(BUILD)/verilator.bits
	@echo "compare: 8192 decisions alike in Icarus and Verilator"

clean:
	rm -rf $(BUILD)
