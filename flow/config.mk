export DESIGN_NAME = idac_seq
export DESIGN_NICKNAME = idac_seq
export PLATFORM = ihp-sg13g2

export SEQUENCER_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/idac_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 10
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl

# CLOCK TREE AND REPAIR
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
