# ============================================================================
# Makefile  build rules for netlists, logic and benches
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists cosim test lock-tt clean

all: netlists cosim

# ---- Tests and the main job -------------------------------------------------

# Python packages the benches and tests import
build/.deps:
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	touch $@

test: build/.deps
	python3 -m pytest -q tests

# Whole transistor loop at tt, then its lock-transient plot
# signoff sim exits non-zero while any row of the bench is open, so the job checks
# the lock row itself before it plots.
lock-tt: build/.deps all
	-signoff sim signoff/pistil.toml loop --corner tt | tee build/lock-tt.log
	grep -q "^row lock_tt, met" build/lock-tt.log
	python3 benches/plot_lock.py build/signoff/pistil.sim.loop/spec/loop/tt doc/lock_tt.png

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

clean:
	rm -rf build
