# ============================================================================
# Makefile  build rules for netlists, logic and benches
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists cosim model test lock-tt clean

all: netlists cosim model

# ---- Tests and the main job -------------------------------------------------

# Python packages the benches and tests import
build/.deps:
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	touch $@

test: build/.deps all
	python3 -m pytest -q tests

# Whole transistor loop at tt, then its lock-transient plot
# signoff sim exits non-zero while any row of the bench is open, so the job checks
# the lock row itself before it plots.
lock-tt: build/.deps all
	-signoff sim signoff/pistil.toml loop --corner tt | tee build/lock-tt.log
	grep -q "^row lock_tt, met" build/lock-tt.log
	python3 benches/plot_lock.py build/signoff/pistil.sim.loop/spec/loop/tt doc/lock_tt.png

# ---- Whole transistor loop at slow and fast, outside CI --------------------------

# About 35 CPU-minutes a corner, both corners at once. CI runs the two runs that
# stand in for it there. Each corner's figures go to build/lock-corners/CORNER.log,
# and the target fails unless both locked.
.PHONY: lock-corners
lock-corners: build/.deps all
	@mkdir -p build/lock-corners
	python3 benches/loop.py --whole --corner slow --dir build/lock-corners/slow > build/lock-corners/slow.log & \
	python3 benches/loop.py --whole --corner fast --dir build/lock-corners/fast > build/lock-corners/fast.log ; \
	wait
	grep -H "^locked = \|^settle_ns = \|^release_offset_units = " build/lock-corners/slow.log build/lock-corners/fast.log
	grep -q "^locked = 1" build/lock-corners/slow.log
	grep -q "^locked = 1" build/lock-corners/fast.log

# ---- Low-gear deterministic jitter, long form outside CI --------------------------

# About 113 CPU-minutes at slow. CI runs the short form as bench dj.
.PHONY: dj
dj: build/.deps all
	signoff sim benches/dj.toml dj_long --corner slow | tee build/dj.log

# ---- Range crossings, outside CI ----------------------------------------------

# Each block's shortest bench, about 90 CPU-minutes at the four crossings, of
# which osc takes about 65, as many at once as the machine has cores. The logic has no analog corner, so no crossing.
# CROSSING_FLAGS=--keep reads crossings that an interrupted run already finished.
CROSSING_BENCHES ?= reg div bbpd startup osc
CROSSING_REPORT  ?= doc/crossings.md
CROSSING_FLAGS   ?=

.PHONY: crossings
crossings: build/.deps all
	python3 benches/crossings.py --report $(CROSSING_REPORT) $(CROSSING_FLAGS) $(CROSSING_BENCHES)

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends lines, so restore them
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath build/netlist/raw) $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/netlist/raw/$*.spice > $@

# d_cosim library for the loop logic
COSIM_SRC := rtl/loop_filter.sv rtl/sdm1.sv rtl/pistil_cosim.sv

cosim: build/cosim/pistil_cosim.so

# vlnggen names its library after the first .v argument, so the sources enter
# through a generated pistil_cosim.v that includes them
build/cosim/pistil_cosim.so: $(COSIM_SRC)
	rm -rf build/cosim
	@mkdir -p build/cosim
	printf '`include "%s"\n' $(abspath $(COSIM_SRC)) > build/cosim/pistil_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module pistil_cosim \
	  pistil_cosim.v < /dev/null > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

# ---- Loop model -------------------------------------------------------------

MODEL_OSDI  := build/model/pistil_osc.osdi
MODEL_LOGIC := build/model/lib/pistil_model.so
MODEL_SRC   := $(filter-out rtl/pistil_cosim.sv,$(wildcard rtl/*.sv)) model/pistil_model.sv

model: $(MODEL_OSDI) $(MODEL_LOGIC)

$(MODEL_OSDI): model/pistil_osc.va
	@mkdir -p build/model
	openvaf $< -o $@

# The model's logic gets a folder of its own, apart from the transistor loop's
$(MODEL_LOGIC): $(MODEL_SRC)
	rm -rf build/model/lib
	@mkdir -p build/model/lib
	printf '`include "%s"\n' $(abspath $(MODEL_SRC)) > build/model/lib/pistil_model.v
	cd build/model/lib && ngspice vlnggen -- -sv --top-module pistil_model \
	  pistil_model.v < /dev/null > vlnggen.log 2>&1
	@test -f $@ || { cat build/model/lib/vlnggen.log; exit 1; }

# ---- Logic ------------------------------------------------------------------

LOGIC_SRC := rtl/loop_filter.sv rtl/sdm1.sv rtl/band_search.sv rtl/lock_detect.sv \
             rtl/sequencer.sv rtl/regs.sv rtl/pistil_logic.sv
LOGIC_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib

.PHONY: logic logic-synth osc-table

# Logic testbench and reset test, as the logic bench runs them
logic:
	python3 benches/logic.py

# Synthesis to the kit's cells, to check that every flop maps
logic-synth: $(LOGIC_SRC)
	@mkdir -p build/logic/synth
	yosys -q -l build/logic/synth/synth.log -p "read_slang $(LOGIC_SRC) --top pistil_logic; \
	  synth -top pistil_logic -flatten; dfflibmap -liberty $(LOGIC_LIB); \
	  abc -liberty $(LOGIC_LIB); opt_clean; stat -liberty $(LOGIC_LIB); \
	  write_verilog -noattr build/logic/synth/pistil_logic.v"
	! grep 'Area for cell type .* is unknown' build/logic/synth/synth.log

# Oscillator table of the logic testbench, from a tt transistor run (about 2 minutes)
osc-table: netlists
	python3 tb/osc_table.py --source "$(OSC_TABLE_SOURCE)"

OSC_TABLE_SOURCE ?= build/netlist of commit $(shell git rev-parse --short HEAD 2>/dev/null)

# ---- Noise ------------------------------------------------------------------

.PHONY: phase-noise

# Noise bench at tt outside signoff, with its phase noise by source drawn (about 15 CPU-minutes)
phase-noise: build/.deps netlists
	python3 benches/noise.py --corner tt --dir build/noise/tt --plot doc/phase_noise.png

clean:
	rm -rf build
