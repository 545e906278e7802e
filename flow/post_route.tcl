# ==============================================================================
# post_route.tcl    antenna repair after detailed routing
# ==============================================================================

# Detailed routing reads the pin access saved by global routing, so a diode
# inserted here has none. Every reroute after a repair therefore searches the
# pin access again.
set arguments [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]
set arguments [concat [list -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
                           -output_maze $::env(RESULTS_DIR)/maze.log] $arguments]

set repairs 0
while { [check_antennas] && $repairs < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
  repair_antennas
  detailed_route {*}$arguments
  incr repairs
}
