# ============================================================================
# Makefile                      whalepump build, simulation and checks
# ============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG   := signoff/whalepump.toml
SIMDIR   := build/signoff/whalepump.sim.regulate/spec/regulate/tt

.PHONY: all setup sequencer flow test test-python test-rtl sim datasheet datasheet-runs \
        layout crossings ramps mim-check signoff tables check clean

all: sequencer build/gds/switch_array.gds

# ----------------------------------------------------------------------------
# Set-up: the Python packages that the scripts import
# ----------------------------------------------------------------------------
# The layout scripts run under PYTHON_EXE where it has the klayout module,
# and under PYTHON otherwise, after klayout is installed there.

PYTHON_EXE ?= $(PYTHON)
LAYOUT_PY  := $(shell $(PYTHON_EXE) -c "import klayout.db" 2>/dev/null && echo $(PYTHON_EXE) || echo $(PYTHON))
PIP        := $(PYTHON) -m pip install -q --disable-pip-version-check

setup:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || $(PIP) numpy matplotlib pytest
	@$(LAYOUT_PY) -c "import klayout.db" 2>/dev/null || $(PIP) klayout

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

test-python: | setup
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

sim: sequencer build/gds/switch_array.gds | setup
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
                  model.tt clock_stop.tt supply_ramp.tt
DATASHEET_LOGS := $(DATASHEET_RUNS:%=$(DATASHEET)/logs/%.log)
run_folder      = $(DATASHEET)/runs/$(1)/spec/$(basename $(1))/$(subst .,,$(suffix $(1)))

datasheet: datasheet-runs | setup
	$(PYTHON) scripts/plot_datasheet.py --out doc \
	    --startup tt=$(call run_folder,startup.tt) \
	              ss_cold=$(call run_folder,startup.ss_cold) \
	              ff_hot=$(call run_folder,startup.ff_hot) \
	    --regulate  $(call run_folder,regulate.tt) \
	    --recycle   $(call run_folder,recycle.tt) \
	    --load-step $(call run_folder,load_step.tt) \
	    --model     $(call run_folder,model.tt) \
	    --clock-stop  $(call run_folder,clock_stop.tt) \
	    --supply-ramp $(call run_folder,supply_ramp.tt)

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

crossings: sequencer build/gds/switch_array.gds | setup
	$(PYTHON) scripts/crossings.py --jobs 2 | tee build/crossings.log

# ----------------------------------------------------------------------------
# Slow supply ramps, outside CI
# ----------------------------------------------------------------------------
# CI ramps VDD and VDRV in 1 us. This target ramps them in 10 us at each
# corner, about 11 us of simulated time a run.

ramps: sequencer build/gds/switch_array.gds | setup
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) supply_ramp --corner $$corner --samples 0 --at tramp=10e-6 \
	        --out build/ramps/$$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# MIM check: the switch array with its MIM units shielded, outside CI
# ----------------------------------------------------------------------------
# The kit's Magic technology file orders the MIM plane after metal4, so every
# MIM unit also gets the whole metal4-over-metal3 overlap between its plates.
# Sign-off keeps that extraction. This target extracts with a corrected copy
# of the file and reruns the pump and start-up benches at ss_cold on it.

MIM_CHECK  := build/mim_check
MIM_CONFIG := signoff/variants/mim_corrected.toml

mim-check: sequencer build/gds/switch_array.gds | setup
	$(PYTHON) scripts/mim_check.py --gds build/gds/switch_array.gds --out $(MIM_CHECK)
	signoff sim $(MIM_CONFIG) pump --corner ss_cold --samples 0 --out $(MIM_CHECK)/runs/pump.ss_cold
	signoff sim $(MIM_CONFIG) startup --corner ss_cold --samples 0 \
	    --out $(MIM_CHECK)/runs/startup.ss_cold

# ----------------------------------------------------------------------------
# Layout: the drawn switch array and its picture
# ----------------------------------------------------------------------------

layout: build/gds/switch_array.gds doc/switch_array.png

build/gds/switch_array.gds: layout/switch_array.py | setup
	@mkdir -p build/gds
	$(LAYOUT_PY) layout/switch_array.py $@

doc/switch_array.png: build/gds/switch_array.gds layout/plot_layout.py
	$(LAYOUT_PY) layout/plot_layout.py build/gds/switch_array.gds $@

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: sequencer build/gds/switch_array.gds | setup
	signoff run signoff/switch_array.toml
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Datasheet tables from the last sign-off run of the generator
# ----------------------------------------------------------------------------

SPECDIR := build/signoff/whalepump/spec

tables: | setup
	$(PYTHON) scripts/datasheet_tables.py $(SPECDIR)/values.csv $(SPECDIR)/model
