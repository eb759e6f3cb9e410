# sar_ctrl on the ihp-sg13g2 platform

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

# synthesis
export VERILOG_FILES          = $(PROJECT_DIR)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 416667

# Repair against both Liberty corners, since one corner alone leaves the other's
# hold misses in place.
export CORNERS = slow fast

# floorplan
# The core edges sit on multiples of the track pitches (0.48 and 0.42), and the 20 um
# margin holds the power ring, which needs a core of at least 100 um. Synthesis gives
# about 7100 um2 of cells, so the 120 um core is about half full.
export DIE_AREA    = 0 0 160.32 161.28
export CORE_AREA   = 20.16 20.16 140.16 141.12
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

export PLACE_DENSITY = 0.60

# clock tree
# Liberty limits every net to a fanout of 8, the clock too. With 100 um between
# buffers the root drove 16 leaf buffers, so the spacing is halved. The clock runs at
# only 2.4 MHz, so the smallest buffer is enough, and the clock gates get no delay
# buffers of their own to match the registers' latency (hold repair covers the skew).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 50 -buf_list sg13g2_buf_1 -no_insertion_delay

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill
# Decap cells carry Metal1 that the router never saw, so only plain fill cells go
# into the gaps after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL   = 1
