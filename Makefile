# ----------------------------------------------------------------------------
# Makefile    Sasket netlists, simulations, tests and sign-off
# ----------------------------------------------------------------------------

# PDK_ROOT comes from the environment: the folder that holds the kit.
ifndef PDK_ROOT
$(error PDK_ROOT is not set: export the folder that holds ihp-sg13g2)
endif
PDK      := ihp-sg13g2
export PDK_ROOT PDK

PYTHON   ?= python3
CELLS    := ptat_core startup dfc_buffer trim_network
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETDIR   := build/netlist

.PHONY: all schematics netlist layout extracted model model-params layout-png plots layout-rules transfer test signoff block-runs crossings resolved-wake clean

all: netlist extracted model

# ----------------------------------------------------------------------------
# Schematics and netlists
# ----------------------------------------------------------------------------

schematics: $(CELLS:%=xschem/%.sch)

# ptat_core, startup and dfc_buffer are drawn and have no rule. The trim
# network is written by its own script.
xschem/trim_network.sch: xschem/trim_network.py
	$(PYTHON) $<

netlist: $(CELLS:%=$(NETDIR)/%.spice)

# xschem wants a .xschem folder in HOME. Runs are serialised with flock because
# two xschem processes started together can exit with an error and no netlist.
$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	cd xschem && flock $(CURDIR)/$(NETDIR)/.lock xschem -n -s -q -x --preinit 'set top_is_subckt 1' \
	    --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    --netlist_path $(CURDIR)/$(NETDIR) -o $(CURDIR)/$(NETDIR) $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYDIR  := build/layout

layout: $(LAYDIR)/ptat_core.gds

# Magic exits with 0 when its script stops on an error, so the GDS is
# removed first and a missing one fails the rule.
$(LAYDIR)/ptat_core.gds: layout/*.tcl
	@mkdir -p $(@D)
	rm -f $@
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ptat_core.tcl </dev/null >$(@D)/magic.log 2>&1
	@test -s $@ || { grep -A2 '^Error' $(@D)/magic.log; echo "no $@, see $(@D)/magic.log"; exit 1; }

# The benches simulate signoff's extraction of the core with the npn13G2
# self-heating switch set as in the schematic.
EXTDIR := build/extracted

extracted: $(EXTDIR)/ptat_core_sim.spice

$(EXTDIR)/ptat_core.spice: $(LAYDIR)/ptat_core.gds $(NETDIR)/ptat_core.spice
	signoff extract -D core_netlist= --out build/signoff/extract signoff/ptat_core.toml ptat_core

$(EXTDIR)/ptat_core_sim.spice: $(EXTDIR)/ptat_core.spice scripts/extracted_netlist.py
	$(PYTHON) scripts/extracted_netlist.py $< $@

# Picture of the drawn core for the README, committed as doc/plots/ptat_core_layout.png
LYP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp

layout-png: $(LAYDIR)/ptat_core.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd lyp=$(LYP) -rd png=doc/plots/ptat_core_layout.png

# Datasheet curves from one run folder of the macro's configuration
RUN ?= build/signoff/sasket

plots:
	$(PYTHON) scripts/plots.py $(RUN) doc/plots

# Own measurements of two of the kit's layout rules on the drawn core
layout-rules: $(LAYDIR)/ptat_core.gds
	$(PYTHON) scripts/latchup.py $<
	$(PYTHON) scripts/wide_spacing.py $<

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

model: build/model/sasket.osdi

build/model/sasket.osdi: model/sasket.va model/sasket_typ.vams
	@mkdir -p $(@D)
	openvaf $< -o $@

# Parameter files of the model, from one or more run folders that hold the
# model, kick and powerup benches at every corner and the model bench's
# mismatch samples at typ; the files are committed.
MODEL_RUNS ?= $(RUN)

model-params: model
	$(PYTHON) scripts/model_params.py $(MODEL_RUNS)

# ----------------------------------------------------------------------------
# Simulation, tests and sign-off
# ----------------------------------------------------------------------------

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every target that runs a bench builds what its configuration names.
transfer: netlist extracted model
	signoff sim signoff/sasket.toml transfer --corner typ
	$(PYTHON) -m sasket.table build/signoff/sasket.sim.transfer/spec/transfer/typ

test: netlist extracted model layout-rules
	$(PYTHON) -m pytest -q tests
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

signoff: netlist extracted model
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# Block runs of the design review; their printed results are recorded in
# the design review document.
BLOCKS := benches/blocks/blocks.toml

block-runs: netlist
	signoff sim $(BLOCKS) gain --corner typ --samples 40 -j 8 --schematic --out build/blocks/coverage
	signoff sim $(BLOCKS) gain -j 5 --schematic --at temp=25 --out build/blocks/gain
	signoff sim $(BLOCKS) dvbe --corner typ --schematic --out build/blocks/dvbe_typ
	signoff sim $(BLOCKS) dvbe --corner slow_cold --schematic --out build/blocks/dvbe_slow_cold
	signoff sim $(BLOCKS) dvbe --corner fast_hot --schematic --out build/blocks/dvbe_fast_hot
	signoff sim $(BLOCKS) m3_drain --corner typ --schematic --out build/blocks/m3_typ
	signoff sim $(BLOCKS) m3_drain --corner slow_cold --schematic --out build/blocks/m3_slow_cold
	signoff sim $(BLOCKS) m3_drain --corner fast_hot --schematic --out build/blocks/m3_fast_hot
	signoff sim $(BLOCKS) offsets --corner typ --samples 12 -j 8 --schematic --out build/blocks/offsets
	signoff sim $(BLOCKS) mirror_pole --corner typ --schematic --out build/blocks/pole_typ
	signoff sim $(BLOCKS) mirror_pole --corner slow_hot --schematic --out build/blocks/pole_slow_hot
	signoff sim $(BLOCKS) amp_headroom --corner slow_cold --schematic --out build/blocks/headroom
	signoff sim $(BLOCKS) trim_drift --corner typ --schematic --out build/blocks/trim_drift_typ
	signoff sim $(BLOCKS) trim_drift --corner slow_cold --schematic --out build/blocks/trim_drift_slow_cold
	signoff sim $(BLOCKS) trim_drift --corner fast_hot --schematic --out build/blocks/trim_drift_fast_hot

# Wake-up from EN with the sampling switch open, at steps that resolve the
# output's inner loop, at every corner; too long for CI, and recorded in the
# datasheet.
resolved-wake: netlist extracted model
	signoff sim benches/blocks/resolved.toml wake_open -j 5 --out build/resolved

# Corner crossings of the specification's ranges, run once outside CI; their
# printed results are recorded in the design review document.
crossings: netlist extracted
	signoff sim benches/blocks/crossings.toml core_loop powerup stability transfer -j 4 --out build/crossings

clean:
	rm -rf build
