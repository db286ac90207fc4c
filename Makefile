# ============================================================================
# Makefile                      whalepump build, simulation and checks
# ============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG   := signoff/whalepump.toml
SIMDIR   := build/signoff/whalepump.sim.regulate/spec/regulate/tt

.PHONY: all sequencer flow test test-python test-rtl sim datasheet datasheet-runs layout \
        crossings signoff tables check clean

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
# Datasheet plots from their own bench runs
# ----------------------------------------------------------------------------
# Each run is named BENCH.CORNER. signoff empties its --out folder, so the
# logs are kept beside the run folders. The sub-make holds the runs to two
# at once whatever -j the caller gives. signoff sim exits 1 when a row is
# missed (the open recycling ratio), so such a run is kept when it printed
# its figures and no error; the plot script still checks every waveform.

DATASHEET      := build/datasheet
DATASHEET_RUNS := load_step.tt startup.tt startup.ss_cold startup.ff_hot regulate.tt recycle.tt \
                  model.tt
DATASHEET_LOGS := $(DATASHEET_RUNS:%=$(DATASHEET)/logs/%.log)
run_folder      = $(DATASHEET)/runs/$(1)/spec/$(basename $(1))/$(subst .,,$(suffix $(1)))

datasheet: datasheet-runs
	$(PYTHON) scripts/plot_datasheet.py --out doc \
	    --startup tt=$(call run_folder,startup.tt) \
	              ss_cold=$(call run_folder,startup.ss_cold) \
	              ff_hot=$(call run_folder,startup.ff_hot) \
	    --regulate  $(call run_folder,regulate.tt) \
	    --recycle   $(call run_folder,recycle.tt) \
	    --load-step $(call run_folder,load_step.tt) \
	    --model     $(call run_folder,model.tt)

datasheet-runs: sequencer build/gds/switch_array.gds
	$(MAKE) -j2 $(DATASHEET_LOGS)

$(DATASHEET)/logs/%.log: build/sequencer.spice build/gds/switch_array.gds $(CONFIG)
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 \
	    --out $(DATASHEET)/runs/$* > $@.part 2>&1 \
	|| { grep -q '^$(basename $*) $(subst .,,$(suffix $*)): ' $@.part \
	     && grep -q '^row .*, missed on' $@.part && ! grep -qi 'error' $@.part; } \
	|| { tail -n 20 $@.part; exit 1; }
	mv $@.part $@

# ----------------------------------------------------------------------------
# Block benches, regulate and startup at the crossed corners, outside CI
# ----------------------------------------------------------------------------

crossings: sequencer build/gds/switch_array.gds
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

# ----------------------------------------------------------------------------
# Datasheet tables from the last sign-off run of the generator
# ----------------------------------------------------------------------------

SPECDIR := build/signoff/whalepump/spec

tables:
	$(PYTHON) scripts/datasheet_tables.py $(SPECDIR)/values.csv $(SPECDIR)/model
