# Coulisse build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := comparator ladder_dac sampler residue_amp bias clock_gen dac_decoder
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test unit signoff sim clean switch-ron flow

all: netlists rtl

include rtl/rtl.mk

# Netlist the leaf cells from xschem
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

# Run the converter at the typical corner and print its codes and SNDR
sim: netlists rtl layout
	@tclsh scripts/sim.tcl

# Build everything, run the script tests, then sign off every configuration
test: netlists rtl layout unit signoff

unit: rtl
	tclsh tests/all.tcl

signoff: netlists rtl layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# Place and route the output stage with the stock flow, in build/flow
flow:
	tclsh flow/run_flow.tcl

# Switch on-resistance over 0.85 to 1.35 V at slow_cold
switch-ron:
	@mkdir -p doc/results
	ngspice -b benches/char/switch_ron.sp 2>&1 | grep -E '^(node_v|[01]\.[0-9]+ |.*_max_ohm)' > doc/results/switch_ron_slow_cold.txt
	@cat doc/results/switch_ron_slow_cold.txt

# clock_gen phases at three corners, failures included
.PHONY: clock-timing
clock-timing: netlists
	@mkdir -p doc/results
	-tclsh scripts/run_char.tcl benches/char/clock_gen_timing.sp tt slow_cold fast_hot > doc/results/clock_gen_timing.txt 2>&1
	@cat doc/results/clock_gen_timing.txt

# Comparator threshold, preamplifier, current and decision time at four corners, then offset at five seeds
COMPARATOR_DECKS := comparator_threshold comparator_decision comparator_input
COMPARATOR_CORNERS := tt slow_cold fast_hot fast_hot_low_supply

.PHONY: comparator-char
comparator-char: netlists
	@mkdir -p doc/results
	@status=0; results=doc/results/comparator_char.txt; \
	echo "Comparator cell, schematic, decks in benches/char, corners from benches/char/corners" > $$results; \
	for corner in $(COMPARATOR_CORNERS); do \
	    folder=build/char/comparator/$$corner; mkdir -p $$folder; \
	    header=benches/char/corners/$$corner.spice; \
	    temp=$$(sed -n 's/^\.temp //p' $$header); \
	    vdd=$$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' $$header); \
	    grep -v '^\.temp\|^\.param vdd' $$header > $$folder/models.spice; \
	    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $$folder/.spiceinit; \
	    echo "" >> $$results; head -1 $$header | sed 's/^\* //' >> $$results; \
	    for deck in $(COMPARATOR_DECKS); do \
	        echo "comparator-char: $$deck at $$corner"; \
	        sed -e "/^\.lib /r $$folder/models.spice" -e '/^\.lib /d' \
	            -e "s/^\.temp .*/.temp $$temp/" -e "s/^\.param vdd=1.8/.param vdd=$$vdd/" \
	            -e "s|build/xschem/|$(CURDIR)/build/xschem/|" benches/char/$$deck.sp > $$folder/$$deck.sp; \
	        (cd $$folder && ngspice -b $$deck.sp > $$deck.log 2>&1) || status=1; \
	        grep -E '^[a-z0-9_]+ = |never set|failed|Error|Timestep too small' $$folder/$$deck.log \
	            | sed "s/^/  $$deck: /" >> $$results || status=1; \
	    done; \
	done; \
	echo "" >> $$results; echo "Offset alone, tt_mm, 2.3 kOhm references" >> $$results; \
	folder=build/char/comparator/mismatch; mkdir -p $$folder; \
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $$folder/.spiceinit; \
	for seed in 1 2 3 4 5; do \
	    echo "comparator-char: comparator_offset seed $$seed"; \
	    sed -e "s/^\.option seed=.*/.option seed=$$seed/" -e "s|build/xschem/|$(CURDIR)/build/xschem/|" \
	        benches/char/comparator_offset.sp > $$folder/seed$$seed.sp; \
	    (cd $$folder && ngspice -b seed$$seed.sp > seed$$seed.log 2>&1) || status=1; \
	    grep -E '^offset_mv = |failed|Error' $$folder/seed$$seed.log | sed "s/^/  seed $$seed: /" >> $$results || status=1; \
	done; \
	cat $$results; exit $$status

# Draw ladder_dac in Magic, then its picture for the documents
.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ladder_dac.tcl >magic.log 2>&1 </dev/null
	@grep '^ladder_dac:' build/layout/magic.log
	@test -s build/layout/ladder_dac.gds -a -s build/layout/ladder_dac.mag || { tail -20 build/layout/magic.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ladder_dac.gds doc/ladder_dac_layout.png

# Effective coarse-to-main skew on a fast ramp at the extreme corners
skew-run: netlists
	@mkdir -p doc/results
	@status=0; : > doc/results/skew.txt; \
	for corner in slow_cold fast_hot; do \
	    tclsh scripts/run_char.tcl benches/char/skew.sp $$corner >/dev/null || status=1; \
	    echo "$$corner:" >> doc/results/skew.txt; \
	    grep '^row' build/char/skew/$$corner/run.log >> doc/results/skew.txt; \
	    tclsh scripts/skew.tcl build/char/skew/$$corner/run.log >> doc/results/skew.txt 2>&1 || status=1; \
	done; cat doc/results/skew.txt; exit $$status

# Each block's shortest bench at the crossings the three corners leave out, failures included
CROSSING_CORNERS := slow_cold_high_supply fast_hot_low_supply fast_passives_high slow_passives_low
CROSSING_RUNS := \
	"benches/bias.sp $(CROSSING_CORNERS)" \
	"benches/cmfb.sp $(CROSSING_CORNERS)" \
	"benches/gain.sp $(CROSSING_CORNERS)" \
	"benches/char/clock_gen_timing.sp $(CROSSING_CORNERS)" \
	"benches/kick.sp $(CROSSING_CORNERS) common_mode_low common_mode_high" \
	"benches/ladder.sp common_mode_low common_mode_high"

.PHONY: crossings
crossings: netlists rtl layout
	@mkdir -p doc/results build/char/crossings
	@printf '%s\n' $(CROSSING_RUNS) | xargs -P 3 -I{} sh -c \
	    'set -- {}; tclsh scripts/run_char.tcl "$$@" > build/char/crossings/$$(basename $$1 .sp).txt 2>&1; echo "$$1: exit $$?"' \
	    > build/char/crossings/status.txt
	@{ echo "Crossing runs, schematic cells, corner headers in benches/char/corners"; \
	   for run in $(CROSSING_RUNS); do \
	       deck=$$(echo $$run | cut -d' ' -f1); name=$$(basename $$deck .sp); \
	       echo; echo "== $$deck ($$(grep "^$$deck:" build/char/crossings/status.txt | cut -d' ' -f2-))"; \
	       grep -v '^run_char:' build/char/crossings/$$name.txt; \
	   done; } > doc/results/crossings.txt
	@cat doc/results/crossings.txt

# Model spectrum, DNL and INL, and the ramp against the model, from the tt runs of the last
# signoff run of signoff/coulisse.toml (make test). matplotlib comes from PyPI into a venv of
# its own. doc/results/plots.txt records the figures of the runs plotted.
.PHONY: plots
PLOT_VENV := build/plot-venv
PLOT_RUNS := build/signoff/coulisse/spec
plots:
	@test -d $(PLOT_RUNS)/model/tt -a -d $(PLOT_RUNS)/ramp/tt || \
	    { echo "plots: no tt runs of the model and ramp benches under $(PLOT_RUNS); run make test first"; exit 1; }
	@test -x $(PLOT_VENV)/bin/python || { python3 -m venv $(PLOT_VENV) && $(PLOT_VENV)/bin/pip install -q matplotlib numpy; }
	@mkdir -p doc/results
	$(PLOT_VENV)/bin/python scripts/plots.py $(PLOT_RUNS)/model/tt $(PLOT_RUNS)/ramp/tt doc
	@{ echo "Plots in doc/ from the tt runs of the model and ramp benches in signoff run signoff/coulisse.toml"; \
	   echo "(block parameters from the schematics with ladder_dac extracted)"; \
	   grep -E '^(sndr|dnl_stretch|agreement|missing_codes),tt,' $(PLOT_RUNS)/values.csv; } > doc/results/plots.txt
	@cat doc/results/plots.txt

# Overall residue gain against r at the three corners and both crossings, from the gain
# bench runs of the last make test (GAIN_RUNS names another sign-off run's folder)
.PHONY: gain-plot
GAIN_RUNS ?= $(PLOT_RUNS)/gain
gain-plot:
	@test -d $(GAIN_RUNS)/tt || { echo "gain-plot: no gain runs under $(GAIN_RUNS); run make test first"; exit 1; }
	@test -x $(PLOT_VENV)/bin/python || { python3 -m venv $(PLOT_VENV) && $(PLOT_VENV)/bin/pip install -q matplotlib numpy; }
	$(PLOT_VENV)/bin/python scripts/gain_plot.py $(GAIN_RUNS) doc/residue_gain.png
