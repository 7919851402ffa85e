# ==================================================================================================
# config.mk  ORFS design configuration of the weight loader
# ==================================================================================================
LOADER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# design
export DESIGN_NAME     = mul_loader
export DESIGN_NICKNAME = mul_loader
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(LOADER_ROOT)/rtl/mul_loader.sv
export SDC_FILE        = $(LOADER_ROOT)/flow/mul_loader.sdc

# kit views under PDK_ROOT, newer than the platform's copies
export TECH_LEF       = $(KIT_CELLS)/lef/sg13g2_tech.lef
export SC_LEF         = $(KIT_CELLS)/lef/sg13g2_stdcell.lef
export GDS_FILES      = $(KIT_CELLS)/gds/sg13g2_stdcell.gds
export SLOW_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export CDL_FILE       = $(KIT_CELLS)/spice/sg13g2_stdcell.spice

# timing repaired at both ends
# Hold is repaired to 100 ps because the flow's slack can sit up to 25 ps from sign-off's, and at
# 50 ps the fast corner was left with 52 ps.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6
export MAKE_TRACKS       = $(LOADER_ROOT)/flow/make_tracks.tcl

# clock tree
# Liberty allows a fanout of 8, so leaf clusters stay at 8 and the root is rebuffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOADER_ROOT)/flow/post_cts.tcl
export LOADER_SDC             = $(SDC_FILE)

# slack of each corner beside the flow's final report
export POST_FINAL_REPORT_TCL = $(LOADER_ROOT)/flow/corner_slack.tcl

# routing
export FASTROUTE_TCL = $(LOADER_ROOT)/flow/fastroute.tcl

# The fill goes in after detailed routing, so decap cells, which carry Metal1 inside the cell where
# routes may already run, are left out.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# one thread for a repeatable result
export NUM_CORES = 1
