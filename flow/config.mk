#==============================================================================
# config.mk  stock OpenROAD flow settings of the sequencer
#==============================================================================

ifndef VIBRA_ROOT
VIBRA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = vibra_sequencer
export DESIGN_NICKNAME    = vibra_sequencer
export PLATFORM           = sky130hd

#------------------------------------------------------------------------------
# Sources
#------------------------------------------------------------------------------

# The RTL is SystemVerilog, which Yosys reads through its built-in slang.
export VERILOG_FILES      = $(VIBRA_ROOT)/rtl/vibra_sequencer.sv
export SDC_FILE           = $(VIBRA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------

# Placement, tree and routing repair against both, not the platform's typical
# view alone.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.5

#------------------------------------------------------------------------------
# Reports
#------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(VIBRA_ROOT)/flow/corner_report.tcl
