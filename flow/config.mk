FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell

# DESIGN
export DESIGN_NAME = shaper
export DESIGN_NICKNAME = shaper
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/shaper.sv
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# LIBERTY
# The kit's Liberty, which the bench times against, replaces the platform's older copy.
export TYP_LIB_FILES = $(KIT_LIBERTY)_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIBERTY)_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)_fast_1p32V_m40C.lib
export CORNERS = slow fast

# FLOORPLAN
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl

# PLACEMENT AND CLOCK TREE
export PLACE_DENSITY = 0.6
# Liberty's fanout limit of 8 binds the clock tree too. CTS would balance the gated domains against each
# other with about 40 delay buffers, most of them on the 40 MHz clock, which tripled the shaper's current.
# -no_insertion_delay leaves them out (-delay_buffer_derate 0 did not), and the flow's hold repair covers
# the skew between the domains.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_2 -no_insertion_delay -dont_use_dummy_load
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export NUM_CORES = 1
