# ------------------------------------------------------------------
# config.mk   stock OpenROAD flow settings for the sequencer
# ------------------------------------------------------------------
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export SEQUENCER_HOME  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(SEQUENCER_HOME)/../../rtl/sequencer.sv
export SDC_FILE        = $(SEQUENCER_HOME)/constraint.sdc

# floorplan
export DIE_AREA        = 0 0 80 80
export CORE_AREA       = 10 10 70 70
export PLACE_DENSITY   = 0.55

# corners
export KIT_LIB         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hit clock and ports
# hit gets no clock tree and no port buffers are placed, because run must
# fall within 1.0 ns of the strobe at the slow corner. The run_stop flop and
# the run gate leave no room for either.
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -clk_nets clk
export DONT_BUFFER_PORTS = 1

# repair
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
