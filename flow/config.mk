# vdac_ctrl on sg13g2_stdcell at 100 MHz, through the kit's stock OpenROAD flow
export VDAC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VDAC_ROOT := $(abspath $(VDAC_FLOW)/..)

export DESIGN_NAME = vdac_ctrl
export PLATFORM    = ihp-sg13g2
export WORK_HOME   = $(VDAC_ROOT)/build/flow
export NUM_CORES  ?= 2

export VERILOG_FILES = $(VDAC_ROOT)/rtl/vdac_ctrl.sv
export SDC_FILE      = $(VDAC_FLOW)/vdac_ctrl.sdc
# The SDC is sourced again once the tree is built, when the flow has unset SDC_FILE.
export VDAC_SDC      = $(SDC_FILE)

# Liberty of the kit, at the slow and fast corners
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(VDAC_FLOW)/tracks.tcl
# Pins stay off the side edges, where the ring's via stacks cross Metal2 and Metal3 at every row.
export IO_CONSTRAINTS   = $(VDAC_FLOW)/pins.tcl

# repair margins
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# clock tree
# The kit's Liberty allows a fanout of 8, clock pins included.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50
# Repair runs in POST_CTS_TCL instead, after the SDC has put the port delays on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(VDAC_FLOW)/post_cts.tcl

# routing and fill
export FASTROUTE_TCL        = $(VDAC_FLOW)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(VDAC_FLOW)/fill.tcl
