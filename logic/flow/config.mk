# basim_logic in the kit's stock OpenROAD flow; BASIM_ROOT is the project's root
export DESIGN_NAME = basim_logic
export DESIGN_NICKNAME = basim_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BASIM_ROOT)/logic/basim_logic.sv
export SDC_FILE = $(BASIM_ROOT)/logic/flow/basim_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, each timed and repaired; scripts/logic_flow.py times the same files
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Nine cells would fit in 20 um, but the kit's power grid needs a core of about
# 60 um for its TopMetal straps.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.6
export NUM_CORES = 1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(BASIM_ROOT)/logic/flow/tracks.tcl
export FASTROUTE_TCL = $(BASIM_ROOT)/logic/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
