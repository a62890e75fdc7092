# Chobrel build
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
XSCHEM_HOME := build/xschem-home
JOBS ?= $(shell nproc)

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
LEVELS := $(basename $(notdir $(wildcard spice/*.spice)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice) $(LEVELS:%=build/netlist/%.spice)
SYMBOLS := $(wildcard xschem/asap7/*.sym) xschem/xschemrc

.PHONY: all netlists venv test pytest signoff pending library bringup loop-tt loop-ff-whole osc-tt capture-tt wire-loads crossings logic rtl-lint schematic-png block-diagram datasheet flow logic-layout-png clean
.SECONDARY:

all: netlists venv

netlists: $(NETLISTS)

# Netlist a leaf schematic, then add its wire loads
build/netlist/%.spice: cells/%.sch $(SYMBOLS) tools/wireload.py
	@mkdir -p build/xschem/$* $(XSCHEM_HOME)/.xschem $(@D)
	@rm -f build/xschem/$*/$*.spice
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory' -o $(abspath build/xschem/$*) -N $*.spice $<
	@test -s build/xschem/$*/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	$(PYTHON) tools/wireload.py build/xschem/$*/$*.spice $@

# Add wire loads to a hand-written level
build/netlist/%.spice: spice/%.spice tools/wireload.py
	@mkdir -p $(@D)
	$(PYTHON) tools/wireload.py $< $@

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

pytest: all
	$(PY) -m pytest -q tests

signoff: all
	signoff run signoff/chobrel.toml -j $(JOBS)

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

test: pytest pending bringup signoff

# Run the locked loop at the typical corner and plot its lock transient beside the model's
# signoff sim exits 1 where a row misses, so go on to the plot, which fails where the run wrote no edge errors
loop-tt: all
	-signoff sim signoff/chobrel.toml loop --corner tt
	$(PY) -m chobrel.plot_lock build/signoff/chobrel.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# Run the whole transistor deck at ff, where the bench takes the two-run form, outside CI
loop-ff-whole: all
	CHOBREL_LOOP_FORM=whole signoff sim signoff/chobrel.toml loop --corner ff

# Run the osc bench at the typical corner and plot every band's tuning curve
osc-tt: all
	signoff sim signoff/chobrel.toml osc --corner tt
	$(PY) -m chobrel.plot_tuning build/signoff/chobrel.sim.osc/spec/osc/tt doc/plots/tuning_tt.png

# Start capture at the narrow zone's edges with the sampler's lock point swept over a ring period, at tt, outside CI
capture-tt: all
	signoff sim signoff/capture.toml capture --corner tt

# Run the benches with nominal and doubled wire loads at every corner, outside CI, and report the change
# signoff sim exits 1 where a row misses, so go on to the report, which fails where a run crashed or left a figure out
WIRE_LOADS := cwire=0.15e-15,0.3e-15
WIRE_BENCHES_tt := osc gain noise loop
WIRE_BENCHES_ss := osc gain noise
WIRE_BENCHES_ff := osc gain noise

wire-loads: wire-loads-tt wire-loads-ss wire-loads-ff
	$(PY) -m chobrel.wire_loads build/wire_loads doc/wire_loads.rst doc/plots/wire_loads.png

# Run one corner's benches at both loads; make -j 3 runs the corners side by side
wire-loads-%: all
	-signoff sim signoff/chobrel.toml $(WIRE_BENCHES_$*) --corner $* --at $(WIRE_LOADS) -j $(JOBS) --out build/wire_loads/$*

CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
BLOCK_BENCHES := vco_bands vco_start bias_start pulser pump pump_dc filter divider prescaler pfd fll_pump fll_kick out_buffer

# Run every block bench once at the four crossing corners, outside CI, and write their table
# Record the tree before the runs, because the cells can change while they run
# signoff sim exits 1 where a row misses, so go on to the table, which fails where a bench gave no figure
crossings: all
	@mkdir -p build/crossings
	git rev-parse --short HEAD > build/crossings/tree.txt
	git status --porcelain -- cells spice benches/blocks tools/wireload.py >> build/crossings/tree.txt
	-for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings.toml $(BLOCK_BENCHES) --corner $$corner -j $(JOBS) --out build/crossings/$$corner; \
	done
	$(PY) -m chobrel.crossings signoff/crossings.toml build/crossings doc/crossings.rst

# Run the logic bench (cocotb cases around the plant and the reset test)
logic: venv
	$(PY) -m chobrel.logic

# Build the bring-up library with g++, as C++ so that one build serves C and C++ hosts
LIBRARY := build/bringup/libchobrel_bringup.so

library: $(LIBRARY)

$(LIBRARY): $(wildcard bringup/*.c) bringup/chobrel_bringup.h
	@mkdir -p $(@D)
	g++ -x c++ -O2 -fPIC -shared -Wall -Wextra -Werror -o $@ $(filter %.c,$^)

# Run the library's smoke test in C, then its cases in cocotb around the plant
bringup: library venv
	g++ -x c++ -O2 -Wall -Wextra -Werror -Ibringup -o build/bringup/smoke tests/bringup/smoke.c \
	  -x none -Wl,-rpath,$(abspath build/bringup) -Lbuild/bringup -lchobrel_bringup
	build/bringup/smoke
	$(PY) -m chobrel.bringup

# Synthesise the control logic with yosys to show that it maps
rtl-lint:
	yosys -q -p "read_slang rtl/chobrel_pkg.sv $(filter-out rtl/chobrel_pkg.sv,$(wildcard rtl/*.sv)) --top chobrel_ctrl; synth -top chobrel_ctrl; check -assert"

# Draw the ring stage schematic for the datasheet
schematic-png: venv
	$(PY) tools/schematic_png.py cells/ring_stage.sch doc/plots/ring_stage.png

# Draw the block diagram for the datasheet
block-diagram: venv
	$(PY) tools/block_diagram.py doc/plots/block_diagram.png

# Write the datasheet's results table from a whole sign-off's figures, named by RUN
# For example: make datasheet RUN="whole sign-off of 5c56288"
DATASHEET_VALUES ?= build/signoff/chobrel/spec/values.csv

datasheet: venv
	@test -n "$(RUN)" || { echo 'name the run: make datasheet RUN="whole sign-off of COMMIT"'; exit 1; }
	$(PY) -m chobrel.datasheet $(DATASHEET_VALUES) doc/datasheet_table.rst --run "$(RUN)"

# Run the flow bench by hand (the logic through the stock OpenROAD flow, and its timing)
flow: venv
	signoff sim signoff/chobrel.toml flow

# Draw the routed logic from the flow bench's last run, with the klayout module of PYTHON_EXE
FLOW_GDS ?= $(firstword $(wildcard build/signoff/chobrel.sim.flow/spec/flow/*/results/asap7/chobrel_ctrl/base/6_final.gds) build/flow/results/asap7/chobrel_ctrl/base/6_final.gds)

logic-layout-png:
	"$${PYTHON_EXE:?PYTHON_EXE is not set}" tools/logic_layout_png.py $(FLOW_GDS) doc/plots/logic_layout.png

clean:
	rm -rf build
