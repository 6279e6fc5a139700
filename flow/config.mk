# trim_search on ihp-sg13g2

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2

# sources
FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
export VERILOG_FILES = $(TRIM_SEARCH_RTL)
export SDC_FILE = $(FLOW_DIR)trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# corners, with hold repaired to 0.1 ns
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# Widen the margin from 17.5 um, so that the pins' routes can turn between the
# die edge and the via stacks of the power ring.
export CORE_MARGIN = 25

# clock tree: the kit's fanout limit of 8 holds on clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill with plain fillers only. Fill is placed after detailed routing, and the
# decap cells carry metal of their own that the finished routes never saw.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst paths at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_checks.tcl
