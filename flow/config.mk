#----------------------------------------------------------------------
# config.mk  Sequencer settings for the stock ORFS flow
#----------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# design
export DESIGN_NAME         = sequencer
export DESIGN_NICKNAME     = sequencer
export PLATFORM            = ihp-sg13g2
export VERILOG_FILES       = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang
export ABC_AREA            = 1

# The kit's Liberty replaces the platform's older copy, so the flow
# repairs against the same views that flow/timing.tcl reads.
export LIB_FILES           = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS             = slow fast

# Detailed routing is most of the run time. A 30 % core routes in
# about half the time of a 40 % one.
export CORE_UTILIZATION    = 30
export PLACE_DENSITY       = 0.50
export MAKE_TRACKS         = $(FLOW_DIR)/tracks.tcl

# The Liberty fanout limit of 8 holds on the clock tree too, so leaf
# clusters stay at 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE    = 8
export CTS_BUF_DISTANCE    = 100
export HOLD_SLACK_MARGIN   = 0.1

# routing, and fill without decap cells
export FASTROUTE_TCL       = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2

# Figures come from flow/timing.tcl, so the flow's metric reports are
# skipped to save run time.
export SKIP_REPORT_METRICS = 1
