# Hydrel: build, benches and tests

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias osc div2 sampler pump comparator dzac pfd fll_pump div16 loop_filter outbuf
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/%.spice)
CONFIG := signoff/hydrel.toml

.PHONY: all deps netlist layout layout-plots test signoff loop loop-full loop-region2 close benches crossings param-check plots clean

all: netlist layout

# Python packages, then every import, so a missing one stops a run before its first simulation
PYTHON_IMPORTS := $(shell sed -e 's/\#.*//' requirements.txt)
deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -c 'import importlib, sys; [importlib.import_module(name) for name in sys.argv[1:]]' $(PYTHON_IMPORTS)

netlist: $(NETLISTS)

# xschem needs its user folder before the first batch run
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build -N $*.spice $<

# drawn blocks: each script draws its cell in Magic and writes GDS and .mag into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := sampler pump
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null

# the pump's script places the pulser that its own script draws
build/layout/pump.gds: layout/pump_pulser.tcl

# pictures of the drawn blocks for the documents; another block is one more name in LAYOUT_PLOTS
LAYOUT_PLOTS := sampler pump
layout-plots: $(LAYOUT_PLOTS:%=doc/plots/layout_%.png)

doc/plots/layout_%.png: build/layout/%.gds layout/plot.py
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py $< $@

# what CI runs
test: deps netlist layout
	python3 -m pytest -q
	$(MAKE) signoff

# signoff shares its cores among the faults: with nine, each of hydrel's three faults runs its corners at once.
# The drawn blocks' configurations run beside the loop's, each into its own log, which is printed once the loop's run
# has ended; a missing exit code counts as a failure. Each runs DRAWN_JOBS benches at once and holds as many of the
# machine's slots (benches/deck.py), so that the benches' own ngspice runs leave those cores to it.
SIGNOFF_CORES ?= 9
DRAWN_JOBS ?= 2
DRAWN_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlist layout
	@mkdir -p build
	@status=0; \
	for config in $(DRAWN_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/$$name.signoff.rc; \
	  (python3 benches/deck.py hold-slots $(DRAWN_JOBS) signoff run -j $(DRAWN_JOBS) $$config \
	    > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.rc) & \
	done; \
	signoff run -j $(SIGNOFF_CORES) $(CONFIG) || status=1; \
	wait; \
	for config in $(DRAWN_CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/$$name.signoff.log; \
	  [ "$$(cat build/$$name.signoff.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# the loop bench at tt: settling run and ten transistor cycles, with their plots
LOOP_RUN := build/signoff/hydrel.sim.loop/spec/loop/tt
loop: deps netlist
	signoff sim $(CONFIG) loop --corner tt
	@mkdir -p doc/plots
	cp $(LOOP_RUN)/lock_transient.png doc/plots/lock_transient.png
	cp $(LOOP_RUN)/transistor_cycles.png doc/plots/transistor_cycles.png

# the 40-cycle whole-transistor loop at tt, outside CI
loop-full: deps netlist
	signoff sim $(CONFIG) loop_full --corner tt
	@mkdir -p doc/plots
	cp build/signoff/hydrel.sim.loop_full/spec/loop_full/tt/loop_full.png doc/plots/loop_full.png

# the whole core started at the CLOSE hand-over at every corner, outside CI; each corner's figures end in close_locked
CLOSE_RUN := build/signoff/hydrel.sim.close
close: deps netlist layout
	signoff sim $(CONFIG) close --corner tt,slow,fast -j 3 --out $(CLOSE_RUN)
	@for corner in tt slow fast; do echo "$$corner:"; grep -E '^(close_|lock_error|en_cycles|passed_total|fb_offset)' \
	  $(CLOSE_RUN)/spec/close/$$corner/command.log || exit 1; done

# one region-II run, outside CI
loop-region2: deps netlist
	signoff sim $(CONFIG) loop_region2 --corner tt
	@mkdir -p doc/plots
	cp build/signoff/hydrel.sim.loop_region2/spec/loop_region2/tt/region2.png doc/plots/region2.png

# every block bench at tt, outside CI
BENCHES := bias osc div2 div2_slope sampler pump comparator dzac pfd fll_pump div16 loop_filter outbuf
benches: netlist
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# each block's bench at the range's crossings, outside CI, recorded in doc/crossings.md
crossings: deps netlist
	python3 benches/crossings.py

# the blocks bench at tt on this tree and on a copy with the pump pair's tail at half width, outside CI: the gains
# and rows of the copy must follow its netlist
CHECK_COPY := build/param-check/tree
CHECK_RUNS := build/param-check/runs
param-check: deps netlist
	rm -rf build/param-check
	mkdir -p $(CHECK_COPY)
	git archive HEAD | tar -x -C $(CHECK_COPY)
	cd $(CHECK_COPY) && patch -p1 < $(CURDIR)/tests/cases/pump_tail_half_width.patch && $(MAKE) netlist
	signoff sim $(CONFIG) blocks --corner tt --out $(CHECK_RUNS)/base
	cd $(CHECK_COPY) && signoff sim $(CONFIG) blocks --corner tt --out $(CURDIR)/$(CHECK_RUNS)/half
	@for run in base half; do echo "$$run:"; grep -E '^(kd_fc_ps|bandwidth_mhz|phase_margin_deg|lock_time_us) =' \
	  $(CHECK_RUNS)/$$run/spec/blocks/tt/command.log || exit 1; done

# tuning curves from the last signoff run's osc bench
OSC_RUNS := build/signoff/hydrel/spec/osc
plots: deps
	@mkdir -p doc/plots
	python3 benches/plot_tuning.py doc/plots/tuning_curves.png \
	  tt=$(OSC_RUNS)/tt/run.log slow=$(OSC_RUNS)/slow/run.log fast=$(OSC_RUNS)/fast/run.log

clean:
	rm -rf build
