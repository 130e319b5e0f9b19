# sawladder build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/ctrl.spice build/netlist/ctrl.vvp
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)

.PHONY: all netlists layout synthesis sim flow sweep plots test unit signoff crossings clean

all: netlists layout

netlists: $(NETLISTS)

# Netlist one leaf cell
# xschem comments out its top cell's .subckt lines, so restore them.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no subcircuit $*"; rm -f $@; exit 1; }

# Synthesise the sequencer to kit cells
# The rule also compiles the synthesised gates with the kit's cell Verilog into the Icarus
# program that the whole-filter benches co-simulate. Icarus names every timing path of the kit's
# models that it skips, so its messages go to a log that is printed only when it fails.
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
build/netlist/ctrl.spice build/netlist/ctrl.vvp &: rtl/ctrl.sv synth/ctrl.tcl benches/ctrl_cosim.sv
	@mkdir -p build/netlist build/ctrl
	yosys -q -c synth/ctrl.tcl
	iverilog -g2012 -s ctrl_cosim -o build/netlist/ctrl.vvp benches/ctrl_cosim.sv build/netlist/ctrl.v \
		$(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> build/ctrl/iverilog.log \
		|| { cat build/ctrl/iverilog.log; rm -f build/netlist/ctrl.vvp; exit 1; }

# Draw the integrator core
# Magic leaves rppd's EXTBlock layer out of its GDS, so extblock.py adds it with KLayout's
# Python module, as does the picture, since KLayout has no Tcl interface.
layout: build/layout/intcore.gds build/layout/intcore_extracted.spice layout/intcore.png

build/netlist/intcore.spice: xschem/opamp.sch xschem/cmfb.sch xschem/opamp.sym xschem/cmfb.sym

build/layout/intcore.gds: layout/intcore.tcl layout/devices.tcl layout/netlist.tcl layout/extblock.py build/netlist/intcore.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/intcore.tcl
	$(PYTHON_EXE) layout/extblock.py $@

# Extract the integrator core with its fingers merged
# A Tcl error leaves Magic with status 0, so the rule checks that the netlist was written.
build/layout/intcore_extracted.spice: build/layout/intcore.gds layout/extract.tcl layout/merge.tcl layout/netlist.tcl build/netlist/intcore.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
	@test -s $@ || { echo "extract: $@ was not written"; exit 1; }

# Draw the core's picture
layout/intcore.png: build/layout/intcore.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# Write the ladder's capacitors again
synthesis:
	tclsh synthesis/ladder.tcl

# Place and route the sequencer at the slow and fast corners
flow:
	tclsh flow/ctrl_flow.tcl

# Sweep the model over every corner
# Its long records stay outside CI. Each corner runs in its own folder, side by side, and
# doc/sweep.md records the figures with the date of the run, misses too.
SWEEP_CORNERS := tt ss_hot ss_cold ff_cold
sweep: netlists
	@rm -rf build/sweep
	@status=0; pids=""; \
	for corner in $(SWEEP_CORNERS); do \
		echo "sweep: model at $$corner"; \
		signoff sim sweep/sweep.toml model_sweep --corner $$corner -j 1 --out build/sweep/$$corner \
			> build/sweep-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(SWEEP_CORNERS); do cat build/sweep-$$corner.log; done; \
	exit $$status
	@mkdir -p build/sweep/all
	@for corner in $(SWEEP_CORNERS); do \
		cp -r build/sweep/$$corner/spec/model_sweep/$$corner build/sweep/all/$$corner; \
	done
	tclsh scripts/sweep.tcl build/sweep/all $$(date +%F) doc/sweep.md

# Draw the datasheet's plots from the last sign-off run
plots:
	tclsh doc/plots.tcl build/signoff/sawladder/spec

# Run the whole filter at typical
sim: netlists
	signoff sim signoff/sawladder.toml filter_impulse --corner tt

# Run the crossings beyond the CI corners
# This takes about three CPU hours, so it stays outside CI and writes doc/crossings.md.
crossings: netlists
	tclsh crossings/crossings.tcl

# Run the unit tests beside the sign-off runs
# The suites take two CPU minutes and write nothing that the sign-off runs read, so they run
# while the whole filter's long runs start, and their log is printed once both have ended.
test: netlists layout
	@mkdir -p build/logs
	@echo "unit tests, logged in build/logs/unit.log"
	@tclsh tests/all.tcl > build/logs/unit.log 2>&1 & unit=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	wait $$unit || { echo "unit tests failed"; status=1; }; \
	echo "unit tests:"; cat build/logs/unit.log; \
	exit $$status

unit:
	tclsh tests/all.tcl

# Run every configuration but the locked limits it includes
# Runs go side by side. The last one prints as it runs on every core. The others take one
# core each, so that they hold back the whole filter's long runs little, and their logs go
# to build/logs and are printed once every run has ended.
RUNS := $(filter-out $(LOCKED),$(CONFIGS))
LAST := $(lastword $(RUNS))
BESIDE := $(filter-out $(LAST),$(RUNS))

# Each run's CPU time is read from /proc by scripts/cputime.tcl while the runs go on, and the
# table of CPU minutes is printed at the end.
signoff: netlists layout
	@echo "pending rows:"; cat signoff/pending
	@mkdir -p build/logs
	@rm -f build/cputime.stop build/cputime.txt
	@tclsh scripts/cputime.tcl watch $$$$ build/cputime.txt build/cputime.stop & watcher=$$!; \
	status=0; pids=""; \
	for config in $(BESIDE); do \
		echo "signoff run $$config, logged in build/logs/$$(basename $$config .toml).log"; \
		signoff run -j 1 $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "signoff run $(LAST)"; \
	signoff run $(LAST) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BESIDE); do \
		echo "signoff run $$config:"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	touch build/cputime.stop; wait $$watcher || status=1; \
	for config in $(RUNS); do \
		echo "CPU minutes of $$config:"; \
		tclsh scripts/runtimes.tcl --cpu build/cputime.txt build/signoff/$$(basename $$config .toml)/spec \
			tt ss_hot ss_cold ff_cold || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
