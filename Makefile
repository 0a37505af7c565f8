# =============================================================================
# Makefile                              CHORD build, simulation and sign-off
# =============================================================================
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD    := build

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
# Runs side by side in a sign-off run: eight ngspice runs on eight cores took
# about 22 % more CPU each than four (design notes, CI budget), so at most
# four, and no more than the machine's cores.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

.PHONY: all netlist layout pictures plots tools sim check test clean crossings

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
# Layout of svma and integrator1, and the integrator's LVS source
# -----------------------------------------------------------------------------
layout: tools $(BUILD)/layout/integrator1.gds $(BUILD)/layout/integrator1.spice

tools:
	@for tool in magic netgen; do \
	  command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool"; exit 1; }; \
	done

# Magic exits 0 after a Tcl error, so its log decides.
$(BUILD)/layout/integrator1.gds: layout/integrator1.tcl spice/integrator1.spice
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl \
	  < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@! grep -i -e 'error' -e 'failure' $(BUILD)/layout/magic.log || { rm -f $@; exit 1; }
	@test -s $(BUILD)/layout/svma.gds && test -s $@

# LVS compares against the SPICE level without its estimated wire loads, which
# the extraction replaces.
$(BUILD)/layout/integrator1.spice: spice/integrator1.spice $(BUILD)/xschem/svma.spice $(BUILD)/xschem/tgate.spice
	@mkdir -p $(dir $@)
	sed '/^cw/d' $< | cat - $(BUILD)/xschem/svma.spice $(BUILD)/xschem/tgate.spice > $@

# pictures of both cells for the documents, committed
pictures: layout
	$(PYTHON_EXE) layout/plot.py

# datasheet curves from the last make test; needs matplotlib
PLOT_PYTHON ?= python3
plots: netlist layout
	$(PLOT_PYTHON) tools/plots.py

# -----------------------------------------------------------------------------
# Typical conversion
# -----------------------------------------------------------------------------
sim: netlist
	signoff sim signoff/chord.toml convert --corner tt

# -----------------------------------------------------------------------------
# SNDR script tests and the model in both simulators
# -----------------------------------------------------------------------------
check:
	python3 -m unittest discover -s tests -v
	$(MAKE) -C model compare BUILD=$(abspath $(BUILD))/model

# -----------------------------------------------------------------------------
# Sign-off of every configuration
# -----------------------------------------------------------------------------
test: check layout
	$(MAKE) -B netlist
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@passed=0; failed=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  if signoff run -j $(SIGNOFF_JOBS) $$config; then passed=$$((passed+1)); else failed=$$((failed+1)); fi; \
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
