# sar_logic on ihp-sg13g2, stock ORFS stages
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

# The SystemVerilog goes through the slang frontend that is built into this yosys.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path travels under its own name.
export SAR_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# repair effort
# No last gasp. With the late decision paths of the first RTL, full effort kept
# repair busy for 12 CPU-minutes, over the flow's 10-minute share of CI.
export SKIP_LAST_GASP = 1

# no port buffers, which would add a stage to the analog controls' clock to
# output delay and to the late decision
export DONT_BUFFER_PORTS = 1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree, Liberty's fanout limit of 8 holds on the clock too
# buf_2 and buf_4 drive a leaf of eight sinks well within the slew limit, where the
# flow's own choice of buf_8 and buf_16 doubled the tree's power. Buffers every 100 um
# instead of 60 um take out repeaters that the small die does not need. The tree is not
# balanced across the clock gates, because that delayed every ungated register, and
# the analog controls with them, by the gate's delay.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -sink_clustering_buffer sg13g2_buf_2 \
  -buf_list {sg13g2_buf_2 sg13g2_buf_4} -root_buf sg13g2_buf_4 \
  -dont_use_dummy_load -no_insertion_delay
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The clock gates are sg13g2_lgcp_1, which the platform lists as don't-use.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# fill without decap cells, which are not clean before detailed routing
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
