# Coulisse build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := comparator ladder_dac sampler residue_amp bias clock_gen dac_decoder
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test unit signoff sim clean schematics switch-ron

all: netlists rtl

include rtl/rtl.mk

# Netlist the leaf cells from xschem
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

# Run the converter at the typical corner and print its codes and SNDR
sim: netlists rtl
	signoff sim signoff/coulisse.toml sine --corner tt
	@cat build/signoff/coulisse.sim.sine/spec/sine/tt/codes.log

# Build everything, run the script tests, then sign off every configuration
test: netlists rtl unit signoff

unit: rtl
	tclsh tests/all.tcl

signoff: netlists rtl
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# Switch on-resistance over 0.85 to 1.35 V at slow_cold
switch-ron:
	@mkdir -p doc/results
	ngspice -b benches/char/switch_ron.sp 2>&1 | grep -E '^(node_v|[01]\.[0-9]+ |.*_max_ohm)' > doc/results/switch_ron_slow_cold.txt
	@cat doc/results/switch_ron_slow_cold.txt

# Regenerate the schematics that are drawn from a device list
DRAFTS := $(wildcard xschem/draft/*.py)
schematics:
	@for draft in $(DRAFTS); do \
	    cell=$$(basename $$draft .py); \
	    python3 $$draft xschem/$$cell.sch || exit 1; \
	done

