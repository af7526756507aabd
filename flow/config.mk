ISABO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ISABO_ROOT := $(abspath $(ISABO_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = isabo_cal
export DESIGN_NICKNAME = isabo_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ISABO_ROOT)/rtl/isabo_cal.sv
# the standby flag as the kit's set-reset cell
export VERILOG_DEFINES = -DISABO_CELLS
export SDC_FILE = $(ISABO_FLOW)/constraint.sdc

# keep the state encoding of the source: leaving ARM must change one bit only,
# and one-hot recoding would change two
export SYNTH_ARGS = -nofsm

# the kit's own views at the ends of the 1.08 to 1.32 V logic supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(ISABO_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(ISABO_FLOW)/fastroute.tcl

# clock tree: the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# fillers only, because the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
