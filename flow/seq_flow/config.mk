SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
SEQ_STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = thoramp_seq
export DESIGN_NICKNAME = thoramp_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_FLOW_DIR)/../../rtl/thoramp_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/thoramp_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair at both ends, on the kit's own Liberty rather than the platform's copies.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SEQ_STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE AND FILL
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl
# Fillers only, without the platform's decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
