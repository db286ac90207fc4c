# ============================================================================
# Makefile                      whalepump build, simulation and checks
# ============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG   := signoff/whalepump.toml
SIMDIR   := build/signoff/whalepump.sim.regulate/spec/regulate/tt

.PHONY: all sequencer flow test test-python test-rtl sim layout crossings signoff check clean

all: sequencer

# ----------------------------------------------------------------------------
# Sequencer: RTL to kit cells to a SPICE netlist
# ----------------------------------------------------------------------------

sequencer: build/sequencer.spice

build/sequencer.v: rtl/sequencer.sv rtl/synth.ys
	@mkdir -p build
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/sequencer_synth.log -c rtl/synth.ys

build/sequencer.spice: build/sequencer.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py build/sequencer.v $(HD_SPICE) -o $@

# ----------------------------------------------------------------------------
# Sequencer through ORFS: routed block and its timing, into build/flow
# ----------------------------------------------------------------------------

flow:
	SIGNOFF_DIR= bash scripts/sequencer_flow.sh

# ----------------------------------------------------------------------------
# Tests of the project's own code
# ----------------------------------------------------------------------------

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl:
	@mkdir -p build/sequencer_sim
	bash scripts/sequencer_sim.sh > build/sequencer_sim/figures.txt
	@cat build/sequencer_sim/figures.txt
	@grep -qx 'failures = 0' build/sequencer_sim/figures.txt
	@grep -qx 'reset_unknowns = 0' build/sequencer_sim/figures.txt

# ----------------------------------------------------------------------------
# Main simulation: regulation at typical, with a plot of both rails
# ----------------------------------------------------------------------------

sim: sequencer
	signoff sim $(CONFIG) regulate --corner tt --samples 0
	$(PYTHON) scripts/plot_rails.py $(SIMDIR)/regulate.dat doc/regulate_tt.png \
	    --title "regulate at tt, extracted switch array (make sim)"

# ----------------------------------------------------------------------------
# Block benches at the crossed corners, outside CI
# ----------------------------------------------------------------------------

crossings: sequencer
	$(PYTHON) scripts/crossings.py --jobs 2 | tee build/crossings.log

# ----------------------------------------------------------------------------
# Layout: the drawn switch array and its picture
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3

layout: build/gds/switch_array.gds doc/switch_array.png

build/gds/switch_array.gds: layout/switch_array.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/switch_array.py $@

doc/switch_array.png: build/gds/switch_array.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/gds/switch_array.gds $@

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: sequencer build/gds/switch_array.gds
	signoff run signoff/switch_array.toml
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
