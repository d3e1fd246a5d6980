#------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the sequencer
#------------------------------------------------------------------------------

SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQUENCER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME       = az_sequencer
export PLATFORM          = sky130hd
export VERILOG_FILES     = $(SEQUENCER_FLOW)/../rtl/az_sequencer.sv
export SDC_FILE          = $(SEQUENCER_FLOW)/constraint.sdc

# Repair at both ends of the supply and temperature range
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The power straps on met4 and met5 repeat every 27 um, so the core is
# kept a little wider than two of them.
export DIE_AREA          = 0 0 70 70
export CORE_AREA         = 5.52 5.44 64.4 64.6
export PLACE_DENSITY     = 0.5

export NUM_CORES         = 2
