export DESIGN_NAME = zifamp_cal
export PLATFORM    = ihp-sg13g2
export NUM_CORES   = 2

CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(CONFIG_DIR)/../rtl/zifamp_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONFIG_DIR)zifamp_cal.sdc

# floorplan: the tracker's counters and thresholds bring the cells to about 12,800 um2, which needs a
# core of 155 x 155 um to stay near half full
export DIE_AREA  = 0 0 190 190
export CORE_AREA = 17.5 17.5 172.5 172.5
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(CONFIG_DIR)make_tracks.tcl

# repair at the platform's slow and fast Liberty, with hold over-repaired
# because the flow's parasitics are estimates until the final extraction
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# clock tree, with timing repair once the port delays follow the tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONFIG_DIR)post_cts.tcl
# SDC_FILE is unset in the CTS step, so the repair reads it under this name
export ZIFAMP_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(CONFIG_DIR)fastroute.tcl

# the platform's list has decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
