# fosse-thermo build and test
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
# Forty runs start at once and the kernel shares the cores among them, because signoff starts
# runs in the order of the rows and the longest ones (conversions, start-up ramps) come after 12 others.
SIGNOFF_JOBS ?= 40
export PDK_ROOT

LEAVES := thermo_core offset_ref trim_subtractor relax_osc
SCHEMATICS := $(LEAVES:%=xschem/%.sch)
NETLISTS := $(LEAVES:%=build/%.spice)
LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# xschem wants a writable home with a .xschem folder, and an undo buffer in memory when runs overlap
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layout conversion test pytest signoff mismatch-budget time-constants clean
.DELETE_ON_ERROR:
.PRECIOUS: xschem/%.sch

all: netlists layout conversion

netlists: $(NETLISTS) build/offset_ref_open.spice build/thermo_ctrl.vvp build/thermo_ctrl_cells.spice

xschem/%.sch: spice/leaf/%.spice xschem/typeout.py
	$(PYTHON) xschem/typeout.py $< -o $@

build/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

build/offset_ref_open.spice: build/offset_ref.spice scripts/break_loop.py
	$(PYTHON) scripts/break_loop.py $< --subckt offset_ref --device XIN_FB --net fb --pin fb_gate -o $@

build/thermo_ctrl.vvp: rtl/thermo_ctrl.sv benches/thermo_ctrl_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ -s thermo_ctrl_cosim $^

build/synth/thermo_ctrl.json: rtl/thermo_ctrl.sv rtl/synth.tcl
	@mkdir -p build/synth
	LIBERTY=$(LIBERTY_TT) yosys -q -c rtl/synth.tcl

build/thermo_ctrl_cells.spice: build/synth/thermo_ctrl.json scripts/cells_netlist.py
	$(PYTHON) scripts/cells_netlist.py $< --top thermo_ctrl --subckt thermo_ctrl_cells -o $@

# The whole-circuit benches simulate the core's extraction with its parallel units merged (scripts/merge_parallel.py):
# the same circuit in 131 transistor instances in place of 223, which takes about a third off every front-end run.
MERGED := build/layout/thermo_core.merged.spice

layout: build/layout/thermo_core.gds $(MERGED)

$(MERGED): build/layout/thermo_core.gds build/thermo_core.spice scripts/merge_parallel.py signoff/thermo_core.toml
	$(SIGNOFF) extract signoff/thermo_core.toml thermo_core
	$(PYTHON) scripts/merge_parallel.py build/extracted/thermo_core.spice -o $@

# Magic falls back to its prompt after a script error, so it reads no stdin, and only a written GDS counts
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }
	@grep -h " cells, " build/layout/$*.log

conversion: netlists
	$(SIGNOFF) sim signoff/fosse_thermo.toml conversion --corner tt

# Each device of the core, offset_ref and the subtractor moved alone by its own sigma; not part of CI.
mismatch-budget: netlists
	$(PYTHON) scripts/mismatch_budget.py --jobs 2 --out build/mismatch_budget

# C, g_m and C / g_m of the front end's first-order nodes at ss_cold after a transient from enable, not part of CI
time-constants: netlists layout
	$(PYTHON) scripts/time_constants.py --corner ss_cold --out build/time_constants

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed when both are done. Benches
# that simulate the same deck at the same corner (the trim's reads in the trim and model benches, the
# resolution runs that signoff asks for twice at one supply) share one run of it through SHARED_RUNS, which
# is emptied first, so nothing is shared between two `make test` runs.
SHARED_RUNS := $(CURDIR)/build/shared_runs

signoff: netlists layout
	@rm -rf $(SHARED_RUNS); pids=; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( FOSSE_SHARED_RUNS=$(SHARED_RUNS) $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config > build/$$name.signoff.log 2>&1; \
		  echo $$? > build/$$name.signoff.status ) & \
		pids="$$pids $$!"; \
	done; \
	wait $$pids; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config"; cat build/$$name.signoff.log; \
		[ "$$(cat build/$$name.signoff.status)" = 0 ] || status=1; \
	done; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
