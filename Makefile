# Cerastep build and runs

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG   := signoff/cerastep.toml
CORNER   ?= tt
TCLSH    ?= tclsh
SIGNOFF  ?= signoff

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BENCHES  := sweep mismatch passband two_tone noise power gain_step startup loop step_dac
CTRL     := build/ctrl/cerastep_ctrl.spice

.PHONY: all build netlists ctrl test gains plots signoff check pending clean $(BENCHES)

all: build

build: netlists ctrl

# Netlist leaf cells from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist.tcl
	@mkdir -p $(@D)
	$(TCLSH) scripts/netlist.tcl $< $@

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
	$(TCLSH) tests/ctrl_netlist.tcl $(CTRL)

# One bench at one corner, for example: make sweep CORNER=slow_cold
$(BENCHES): build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/bench/$@_$(CORNER)

# Main job: the gain table at the typical corner
gains: build
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt --samples 0 --out build/gains
	@echo "step word, code, gain at 1 MHz (dB):"
	@cat build/gains/spec/sweep/tt/gains.txt

# Datasheet plots at the typical corner, copied into doc/
plots: build
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt --samples 0 --out build/plots/sweep
	$(SIGNOFF) sim $(CONFIG) passband --corner tt --samples 0 --out build/plots/passband
	$(TCLSH) scripts/plots.tcl build/plots/sweep/spec/sweep/tt/gains.txt \
		build/plots/passband/spec/passband/tt/passband.txt build/plots
	cp build/plots/gain_tt.png build/plots/passband_tt.png doc/

# Whole sign-off, every row at every corner
signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Test command of the project
check: test signoff pending

clean:
	rm -rf build
