export DESIGN_NAME = vicra_ctrl
export PLATFORM    = sky130hd

VICRA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(abspath $(VICRA_FLOW)/../rtl/vicra_ctrl.sv)
export SDC_FILE           = $(VICRA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# timing corners
# The kit has no Liberty at 1.5 V, the block's lowest supply, so the slow corner
# is the next lower one (1.40 V, 100 C) and slower still. The fast one is 1.95 V
# against the block's 1.98 V, which the hold margin covers.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
# The modes grew the synthesised controller from 1251 to 1889 um2, which filled
# the old 48.8 um core to 94% after placement. The core is 128 sites by 22 rows.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.70

# tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL             = $(VICRA_FLOW)/conb_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(VICRA_FLOW)/conb_padding.tcl
export PRE_CTS_TCL                      = $(VICRA_FLOW)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(VICRA_FLOW)/conb_padding.tcl
