# ==============================================================================
# config.mk    OpenROAD flow settings of the umaring controller
# ==============================================================================

UMARING_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
UMARING_RTL  := $(abspath $(UMARING_FLOW)/../rtl)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = umaring_controller
export DESIGN_NICKNAME = umaring_controller
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(UMARING_RTL)/, \
                              synchronizer.sv reset_sync.sv fb_counter.sv frequency_counter.sv \
                              divider.sv band_search.sv gain_check.sv ratio_step.sv trim_search.sv \
                              lock_detector.sv registers.sv sequencer.sv umaring_controller.sv)
export SDC_FILE           = $(UMARING_FLOW)/umaring_controller.sdc

# SDC_FILE is erased before the CTS hook runs, so the hook finds it here
export UMARING_SDC        = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The slow view (1.60 V, 100 C) and the fast view (1.95 V, -40 C) are the
# kit's nearest outside the supply range of 1.71 to 1.89 V. The kit has no
# slow view above 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60

# A site of padding on either side keeps the pins of neighbouring cells
# apart, so pin access and detailed routing converge in fewer passes
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export TNS_END_PERCENT        = 100
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1

# The stock repair after the tree times the pre-tree budgets, so it is
# skipped and the hook repairs against the SDC read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(UMARING_FLOW)/post_cts.tcl

export NUM_CORES              = 1

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL          = $(UMARING_FLOW)/fastroute.tcl

# Global routing finds the pin access points, keeps them up to date through
# its own repairs and saves them with the design, so detailed routing reads
# them rather than searching again.
export DETAILED_ROUTE_ARGS    = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# The stock antenna repair would reroute without pin access for its diodes,
# so the hook repairs and reroutes instead
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL  = $(UMARING_FLOW)/post_route.tcl
