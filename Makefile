# jalcmx build
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

# Python packages in a virtual environment
# A current Debian python3 refuses pip installs outside one, so every Python step of make and
# signoff runs from build/venv, whose bin comes first on PATH.
VENV := $(CURDIR)/build/venv
# The stock flow's scripts import yaml and run on the python3 that PATH gives, so pyyaml is here too.
PYTHON_PACKAGES := numpy scipy pytest matplotlib klayout pyyaml
export PATH := $(VENV)/bin:$(PATH)
PYTHON_EXE := $(VENV)/bin/python

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: venv all netlists ctrl logic layout plots datasheet-plots schematics test typical model switches crossings miller-sweep cmfb-comparison cm-mismatch sine cm-shares flow check clean
all: netlists ctrl

venv: $(VENV)/installed

$(VENV)/installed: Makefile
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q $(PYTHON_PACKAGES)
	touch $@

netlists: $(NETLISTS) build/xschem/jalcmx_core.spice

# the drawn core's schematic with its three leaves, for the layout match
CORE_LEAVES := $(foreach cell,jalcmx_ota jalcmx_cmfb jalcmx_caps,build/xschem/$(cell).spice)
build/xschem/jalcmx_core.spice: spice/jalcmx_core.spice $(CORE_LEAVES)
	cat $(CORE_LEAVES) spice/jalcmx_core.spice | grep -v '^\.end$$' > $@

ctrl: build/ctrl/jalcmx_ctrl.spice build/ctrl/jalcmx_ctrl_cosim.spice build/ctrl/jalcmx_ctrl_cosim.vvp

# run the control logic's reset test and its bench around the model in Icarus
logic:
	scripts/logic_bench.sh logic_reset
	scripts/logic_bench.sh logic

layout: build/layout/jalcmx_core.gds

# draw the core with the kit's device generators
# Magic's GDS lacks the resistors' EXTBlock, which extblock.py adds.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
build/layout/jalcmx_core.gds: layout/jalcmx_core.tcl layout/extblock.py | venv
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/jalcmx_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep 'jalcmx_core:' build/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py $@

# draw the layout picture for the documents
plots: doc/plots/jalcmx_core_layout.png

doc/plots/jalcmx_core_layout.png: build/layout/jalcmx_core.gds scripts/layout_plot.py | venv
	$(PYTHON_EXE) scripts/layout_plot.py $< $@

# draw the datasheet's curves from the last signoff run of the stage
RUNS := build/signoff/jalcmx/spec
datasheet-plots: venv
	python3 scripts/plots.py --settle $(RUNS)/settle/tt/settle.txt \
		--startup-low $(RUNS)/startup/tt_start_high_0/startup.txt \
		--startup-high $(RUNS)/startup/tt_start_high_1/startup.txt \
		--loop $(RUNS)/loop/tt --noise $(RUNS)/noise/tt/noise_amplify.txt \
		--model $(RUNS)/model/tt/model_records.txt --gain $(RUNS)/gain/tt/gain.txt

# map the control logic to the kit cells
build/ctrl/jalcmx_ctrl.spice: rtl/jalcmx_ctrl.sv scripts/ctrl_netlist.sh
	scripts/ctrl_netlist.sh

# compile the control logic for ngspice's d_cosim
build/ctrl/jalcmx_ctrl_cosim.vvp: rtl/jalcmx_ctrl.sv benches/jalcmx_ctrl_cosim.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -o $@ -s jalcmx_ctrl_cosim benches/jalcmx_ctrl_cosim.sv rtl/jalcmx_ctrl.sv

# time its outputs from the kit's Liberty
# The decks find the compiled model under $$ROOT, which signoff sets to the project's root.
STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
build/ctrl/jalcmx_ctrl_cosim.spice: build/ctrl/jalcmx_ctrl.spice scripts/ctrl_cosim.py | venv
	python3 scripts/ctrl_cosim.py --liberty $(STDCELL)/lib --cells $(STDCELL)/spice/sg13g2_stdcell.spice \
		--netlist $< --vvp '$$ROOT/build/ctrl/jalcmx_ctrl_cosim.vvp' --out $@

# place and route the control logic with the stock flow
flow: venv rtl/jalcmx_ctrl.sv scripts/flow.sh
	scripts/flow.sh

# rewrite the schematics and decks that scripts type out
schematics:
	sh xschem/draw_cmfb.sh
	python3 xschem/draw_sampler_caps.py
	python3 xschem/draw_clkgen.py
	python3 xschem/draw_gdrv.py
	python3 xschem/draw_pump.py
	python3 benches/held_decks.py
	python3 benches/gain_deck.py
	python3 benches/stress_deck.py
	python3 benches/sine_deck.py

test: venv
	python3 -m pytest -v tests

# run the whole stage once at typical
typical: venv all layout
	signoff sim signoff/jalcmx.toml function --corner tt --samples 0

# fit and run the real-number model once at typical
model: venv netlists layout
	signoff sim signoff/jalcmx.toml model --corner tt --samples 0 -j 1 --out build/signoff/model

# run the shortest benches once at the crossings of the ranges, outside CI
crossings: venv all
	PYTHONPATH=. python3 scripts/crossings.py --out build/crossings

# run the gain bench on the extraction with the Miller bank's resistors and switches scaled, at one
# corner (slow_cold unless MILLER_CORNER names another), outside CI
MILLER_CORNER ?= slow_cold
miller-sweep: venv all layout
	PYTHONPATH=. python3 scripts/miller_sweep.py --corner $(MILLER_CORNER) --out build/miller-sweep/$(MILLER_CORNER) -j 2

# compare the dual-bank CMFB with a single bank of the same capacitance at one corner, outside CI
# Both cores are the schematic's, so the two CMFBs meet on an equal footing.
CMFB_CORNER ?= tt
cmfb-comparison: venv all build/comparison/jalcmx_core_dual.spice build/comparison/jalcmx_core_single.spice
	PYTHONPATH=. python3 scripts/cmfb_comparison.py --corner $(CMFB_CORNER) --out build/comparison/$(CMFB_CORNER)

build/comparison/jalcmx_core_dual.spice: build/xschem/jalcmx_core.spice
	@mkdir -p build/comparison
	cp $< $@

# swap the CMFB leaf of the core for the single-bank one
SINGLE_LEAVES := build/xschem/jalcmx_ota.spice benches/comparison/jalcmx_cmfb_single.spice build/xschem/jalcmx_caps.spice
build/comparison/jalcmx_core_single.spice: spice/jalcmx_core.spice $(SINGLE_LEAVES)
	@mkdir -p build/comparison
	grep -q ' jalcmx_cmfb$$' spice/jalcmx_core.spice
	{ cat $(SINGLE_LEAVES); sed 's/ jalcmx_cmfb$$/ jalcmx_cmfb_single/' spice/jalcmx_core.spice; } | grep -v '^\.end$$' > $@

# run the function bench at tt with mismatch at three seeds, one after another, outside CI
# Seed 0 is the one that signoff run uses. A seed whose run fails a row still goes on to the
# table, and the script fails on any run or sample that gave no figures.
CM_SEEDS := 0 1 2
CM_SAMPLES ?= 20
CM_JOBS ?= 8
cm-mismatch: venv all layout
	@mkdir -p build/cm-mismatch
	rm -f build/cm-mismatch/table.rst
	for seed in $(CM_SEEDS); do \
		echo "cm-mismatch: seed $$seed, $(CM_SAMPLES) samples"; \
		signoff sim signoff/jalcmx.toml function --corner tt --samples $(CM_SAMPLES) --seed $$seed \
			--out build/cm-mismatch/seed-$$seed -j $(CM_JOBS) || echo "cm-mismatch: signoff sim exited $$? at seed $$seed"; \
	done
	PYTHONPATH=. python3 scripts/cm_mismatch.py --out build/cm-mismatch --seeds $(CM_SEEDS) --samples $(CM_SAMPLES)

# tabulate each device group's share of the control path's offset sigma, outside CI
cm-shares: venv netlists
	for corner in tt slow fast; do python3 scripts/cm_shares.py --corner $$corner || exit 1; done

# run the stage's sine on transistors at the four corners, as signoff run does for the row
# sfdr_transistors, alone
SINE_JOBS ?= 2
sine: venv all layout
	signoff sim signoff/jalcmx.toml sine --corner tt,slow,slow_cold,fast --samples 0 --out build/sine -j $(SINE_JOBS)

# print each mid-rail switch's resistance and RC at the four corners
# The switch bench has no rows yet, so signoff run leaves it out.
switches: venv all layout
	signoff sim signoff/jalcmx.toml switch --corner tt,slow,slow_cold,fast --out build/switches

# everything that CI runs after the installs
# The pytest suite, whose model tests spend about four minutes of one core in Icarus, runs beside
# the two sign-off runs; its log is printed after them, and either failing fails the target.
check: venv all layout
	python3 -m pytest -v tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/jalcmx_core.toml && signoff run signoff/jalcmx.toml; signed=$$?; \
	wait $$tests; tested=$$?; \
	echo "check: pytest suite (exit $$tested):"; cat build/pytest.log; \
	[ $$signed -eq 0 ] && [ $$tested -eq 0 ]
	$(MAKE) switches

# netlist one leaf cell
# xschem comments out the top .subckt line and its continuation, so both are restored here for
# the stage top to include.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.subckt/,/^\*\./ s/^\*+/+/' build/xschem/$*.raw.spice > $@
	rm -f build/xschem/$*.raw.spice

clean:
	rm -rf build
