#==============================================================================
# Makefile  vibra-invert build, benches and sign-off
#==============================================================================

PDK_ROOT  ?= /opt/pdk
HD        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
PYTHON    ?= python3
CONFIG    ?= signoff/vibra.toml
BENCH     ?= harvest
CORNER    ?= tt
JOBS      ?= 8

RTL       := rtl/vibra_sequencer.sv
COSIM     := rtl/vibra_sequencer_cosim.sv

.PHONY: all build rtl gl layout layout-plot flow deps test sim signoff crossings pending plots model-plots datasheet clean

all: build

build: rtl gl layout

#------------------------------------------------------------------------------
# Sequencer views
#------------------------------------------------------------------------------

rtl: build/rtl/vibra_sequencer.vvp

build/rtl/vibra_sequencer.vvp: $(RTL) $(COSIM)
	mkdir -p $(@D)
	iverilog -g2012 -s vibra_sequencer_cosim -o $@ $(RTL) $(COSIM)

gl: build/gl/vibra_logic.spice

build/gl/sky130_fd_sc_hd__tt_025C_1v80.lib: $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(@D)
	cp $< $@

build/gl/vibra_sequencer.json: $(RTL) scripts/synth.ys build/gl/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l build/gl/synth.log scripts/synth.ys

build/gl/vibra_logic.spice: build/gl/vibra_sequencer.json scripts/gl2spice.py
	$(PYTHON) scripts/gl2spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

# The stock OpenROAD flow at the slow and fast corners, into build/flow
flow:
	bash flow/run.sh

#------------------------------------------------------------------------------
# Drawn peak detector
#------------------------------------------------------------------------------

# Magic draws the devices from the PDK's generators, klayout.db places and
# wires them.
layout: build/layout/vibra_peakdet.gds

build/layout/vibra_peakdet.gds: layout/vibra_peakdet.py cells/vibra_peakdet.spice
	$(PYTHON) layout/vibra_peakdet.py build/layout

layout-plot: build/layout/vibra_peakdet.gds
	$(PYTHON) layout/vibra_peakdet.py --png $< doc/plots/peakdet_layout.png

#------------------------------------------------------------------------------
# Tests and benches
#------------------------------------------------------------------------------

# The packages go into the same interpreter that runs the tests and the
# measurement scripts, so that a new clone works with nothing installed
# beforehand.
deps:
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: build deps
	$(PYTHON) -m pytest -q tests

sim: build deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

# Every configuration, drawn detector first; the last line of each run is
# its verdict.
CONFIGS := signoff/peakdet.toml signoff/vibra.toml

signoff: build deps
	status=0; for config in $(CONFIGS); do \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# The block benches at the crossings of the operating range, outside CI.
# Two jobs leave the rest of the machine to other runs.
CROSSINGS_OUT ?= build/crossings
CROSSINGS     := startup track comptrip release inversion vddl vddl_loop \
                 vhi ovknee zcs_turnoff idle

crossings: rtl gl
	signoff sim crossings/crossings.toml $(CROSSINGS) -j 2 --out $(CROSSINGS_OUT)

pending:
	@cat signoff/pending

clean:
	rm -rf build

#------------------------------------------------------------------------------
# Datasheet plots
#------------------------------------------------------------------------------

# Drawn from the harvest runs of the last signoff run, whose folders it names.
RUNS := build/signoff/vibra/spec/harvest

plots:
	$(PYTHON) scripts/plot_harvest.py $(RUNS)/tt_rci_0_vdd_2.7_vp0_2.0 \
	    "harvest, 2.0 V, RCI off, VST 2.7 V, tt (schematic)" doc/plots/harvest_rci_off.png
	$(PYTHON) scripts/plot_harvest.py $(RUNS)/tt_rci_1_vdd_2.2_vp0_1.0 \
	    "harvest, 1.0 V, RCI on, VST 2.2 V, tt (schematic)" doc/plots/harvest_rci_on.png

# The model bench at both storage voltages of every corner, then the model's
# curves against amplitude with the transistor figures of the last sign-off
# run marked, from its values.csv where there is one.
MODEL_RUNS  ?= build/model
TRANSISTORS ?= build/signoff/vibra/spec/values.csv

model-plots: build deps
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) model --corner $$corner -j 2 \
	        --out $(MODEL_RUNS)/$$corner || exit 1; \
	done
	$(PYTHON) scripts/plot_model.py $(MODEL_RUNS) $(TRANSISTORS) doc/plots

# The datasheet's table of rows from the last whole sign-off run; RUN names
# that run in the table's title.
RUN ?= the last sign-off run

datasheet:
	$(PYTHON) scripts/datasheet_table.py \
	    --config signoff/vibra.toml --run build/signoff/vibra \
	    --config signoff/peakdet.toml --run build/signoff/peakdet \
	    --label "$(RUN)" --out doc/datasheet_rows.rst
