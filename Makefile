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

.PHONY: all build rtl gl test sim signoff pending clean

all: build

build: rtl gl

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

#------------------------------------------------------------------------------
# Tests and benches
#------------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

signoff: build
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
