export DESIGN_NAME = napix_fsm
export DESIGN_NICKNAME = napix_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NAPIX_ROOT)/rtl/napix_fsm.sv
export SDC_FILE = $(NAPIX_ROOT)/flow/napix_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# repair both timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Build the tree behind the clock gate only, so that no buffer toggles in power-down.
# The clusters stay within Liberty's fanout limit of 8.
export CTS_ARGS = -clk_nets core_clock -sink_clustering_enable -sink_clustering_size 8 \
    -distance_between_buffers 20 -repair_clock_nets

# Put the tracks on the cells' grid, which the platform's pitches miss.
export MAKE_TRACKS = $(NAPIX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NAPIX_ROOT)/flow/fastroute.tcl

# Leave out the decap cells, which the detailed router cannot reach cleanly.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Insert the platform's metal fill, which meets the top-metal and Metal5 coverage rules of the block.
export USE_FILL = 1
