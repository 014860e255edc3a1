# Cerastep build and runs

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG   := signoff/cerastep.toml
CORNER   ?= tt
CORES    ?= 6
TCLSH    ?= tclsh
SIGNOFF  ?= signoff

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BENCHES  := sweep range mismatch passband two_tone noise power gain_step startup loop step_dac model \
	pd_current wake_up fast_settle fast_settle_far
CTRL     := build/ctrl/cerastep_ctrl.spice

MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)

.PHONY: all build netlists ctrl layout layout-png test gains signoff check pending clean crossings mismatch-long im3-split \
	logic flow model-sweep datasheet symbols $(BENCHES)

all: build

build: netlists ctrl layout

# Netlist leaf cells from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist.tcl
	@mkdir -p $(@D)
	$(TCLSH) scripts/netlist.tcl $< $@

# Section netlist for the drawn core's LVS, with the leaves it holds
build/netlist/pga_group4.spice: spice/pga_group4.spice build/netlist/pga_couple.spice \
		build/netlist/pga_cell.spice build/netlist/pga_mux.spice
	cat build/netlist/pga_couple.spice build/netlist/pga_cell.spice build/netlist/pga_mux.spice \
		spice/pga_group4.spice > $@

# Draw the core (pga_cell, pga_mux, pga_couple and pga_group4) in Magic
layout: build/layout/pga_group4.mag build/netlist/pga_group4.spice

build/layout/pga_group4.mag: layout/pga_group4.tcl layout/pga_cell.tcl layout/pga_mux.tcl \
		layout/pga_couple.tcl layout/leaf.tcl layout/row.tcl
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pga_group4.tcl > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@grep -q "pga_group4: saved" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@tail -1 build/layout/magic.log

# Picture of the drawn core for the README
layout-png: layout
	$(PYTHON) scripts/layout_png.py build/layout/pga_group4.gds pga_group4 doc/pga_group4.png

# Regenerate the xschem symbols of the leaves that have none of their own and of cerastep
SYMBOL_CELLS := pga_cell pga_mux pga_couple pga_couple2 pga_couple1 out_couple bias_gm step_dac out_buffer
symbols: netlists
	$(TCLSH) scripts/symbols.tcl xschem $(foreach cell,$(SYMBOL_CELLS),$(cell) build/netlist/$(cell).spice) \
		cerastep spice/cerastep.spice

# Synthesise the control logic to the kit's cells
ctrl: $(CTRL)

build/ctrl/cerastep_ctrl.blif: rtl/cerastep_ctrl.sv scripts/ctrl_synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c scripts/ctrl_synth.tcl

$(CTRL): build/ctrl/cerastep_ctrl.blif scripts/ctrl_spice.tcl
	$(TCLSH) scripts/ctrl_spice.tcl $< $@

# Unit tests of the scripts and the logic netlist
test: build
	$(TCLSH) tests/test_measure.tcl
	$(TCLSH) tests/test_release.tcl
	$(TCLSH) tests/ctrl_netlist.tcl $(CTRL)
	$(TCLSH) tests/test_model.tcl
	$(TCLSH) tests/test_logic.tcl
	$(TCLSH) tests/test_datasheet.tcl
	$(TCLSH) tests/test_symbols.tcl

# One bench at one corner, for example: make sweep CORNER=slow_cold
$(BENCHES): build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/bench/$@_$(CORNER)

# Self-checking bench around the model and reset test of the mapped logic
logic: ctrl
	$(SIGNOFF) sim $(CONFIG) logic --out build/bench/logic

# Control logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(SIGNOFF) sim $(CONFIG) flow --out build/bench/flow

# Main job: the gain table at the typical corner
gains: build
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt --samples 0 --out build/gains
	@echo "step word, code, gain at 1 MHz (dB):"
	@cat build/gains/spec/sweep/tt/gains.txt

# IM3 of the last sections, S1's mux and the buffer, each levelled to 50 mV per tone
im3-split: build
	$(SIGNOFF) sim benches/design.toml im3_split --corner $(CORNER) --samples 0 --out build/bench/im3_split_$(CORNER)

# Crossings of the ranges and 200 mismatch samples, outside CI, recorded in doc/crossings.md
crossings: build
	$(TCLSH) scripts/crossings.tcl crossings $(CORES)

mismatch-long: build
	$(TCLSH) scripts/crossings.tcl mismatch-long $(CORES)

# Whole sign-off: the drawn core, then every row at every corner
signoff: build
	$(SIGNOFF) run signoff/pga_group4.toml
	$(SIGNOFF) run $(CONFIG)

# Model over every code and step word from 1 kHz to 1 GHz, with each corner's parameters from the sign-off run
RUN ?= build/signoff/cerastep
model-sweep:
	$(TCLSH) scripts/model_sweep.tcl $(RUN) build/model_sweep

# Datasheet from the last sign-off run of both configurations
datasheet: model-sweep
	$(TCLSH) scripts/datasheet.tcl $(RUN) build/signoff/pga_group4 build/model_sweep

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# Test command of the project
check: test signoff datasheet pending

clean:
	rm -rf build

# Settle pairs of the couplings in schematic: raised corners at slow_cold, off leakage at fast_hot
.PHONY: settle-pair
settle-pair: build
	$(SIGNOFF) sim benches/design.toml settle_pair --corner slow_cold --schematic --samples 0 --out build/bench/settle_pair_slow_cold
	$(SIGNOFF) sim benches/design.toml settle_pair --corner fast_hot --schematic --samples 0 --out build/bench/settle_pair_fast_hot
