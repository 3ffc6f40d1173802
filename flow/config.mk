# OpenROAD-flow-scripts configuration of the sequencer on IHP SG13G2

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
ANAPHIX_RTL ?= $(abspath $(FLOW_FOLDER)/../rtl)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = anaphix
export PLATFORM = ihp-sg13g2

# design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ANAPHIX_RTL)/sequencer.sv
export VERILOG_INCLUDE_DIRS = $(ANAPHIX_RTL)
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# corners
# The flow repairs at the kit's own slow and fast Liberty, the views that the timing is judged with, and not
# at the older copies in the platform folder.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05

# synthesis
# The period is given here because the platform reads it from the SDC only where it is a literal.
export ABC_CLOCK_PERIOD_IN_PS = 8000

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl

# clock tree
# The Liberty's fanout limit of 8 binds the tree as well. Clusters are kept at 8 sinks, and a buffer every 50 um
# keeps the root of sclk's tree at 8 (at 100 and 200 um it drove 16).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_FOLDER)/global_route.tcl
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -min_access_points 1 -verbose 1

# finishing
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CPU
export NUM_CORES ?= 1
export SKIP_LAST_GASP = 1
