export DESIGN_NAME = mbasp_trim_search
export DESIGN_NICKNAME = mbasp_trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_SEARCH_ROOT)/rtl/mbasp_trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_SEARCH_ROOT)/flow/constraint.sdc
# the flow unsets SDC_FILE before the clock tree, so post_cts.tcl reads it under this name
export TRIM_SEARCH_SDC = $(SDC_FILE)

# both corners repaired in one session
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_SEARCH_ROOT)/flow/post_cts.tcl

# about a hundred cells, on a core just large enough for the platform's power ring
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(TRIM_SEARCH_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_SEARCH_ROOT)/flow/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
