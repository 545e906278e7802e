# ==============================================================================
# fastroute.tcl    global routing layers and capacities of the controller
# ==============================================================================

source $::env(PLATFORM_DIR)/fastroute.tcl

# Half of met1 is kept for the pins of the cells, so the global routes take
# met3 for more of their horizontal runs and detailed routing starts with
# fewer shorts on met1.
set_global_routing_layer_adjustment met1 0.5
