# =============================================================================
# Makefile                              CHORD build, simulation and sign-off
# =============================================================================
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist sim test clean crossings

all: netlist

# -----------------------------------------------------------------------------
# Leaf netlists from xschem
# -----------------------------------------------------------------------------
netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder, and runs
# started together need the memory undo store.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) $< > $(BUILD)/xschem/$*.log 2>&1 || \
	  { cat $(BUILD)/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# -----------------------------------------------------------------------------
# Typical conversion
# -----------------------------------------------------------------------------
sim: netlist
	signoff sim signoff/chord.toml convert --corner tt

# -----------------------------------------------------------------------------
# Sign-off of every configuration
# -----------------------------------------------------------------------------
test:
	$(MAKE) -B netlist
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@passed=0; failed=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  if signoff run $$config; then passed=$$((passed+1)); else failed=$$((failed+1)); fi; \
	done; \
	echo "== pending (signoff/pending)"; cat signoff/pending || failed=$$((failed+1)); \
	echo "signoff: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

clean:
	rm -rf $(BUILD)

# -----------------------------------------------------------------------------
# Corner crossings, outside CI
# -----------------------------------------------------------------------------
crossings: netlist
	python3 tools/crossings.py
