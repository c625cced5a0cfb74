# A net that still breaks an antenna rule gets a diode, and the router then runs its own pin
# access, because the new diode has no access point from global routing.
set passes 0
while {[check_antennas] && $passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  if {![repair_antennas]} {
    break
  }
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -output_maze $::env(RESULTS_DIR)/maze.log \
    -verbose 1
  incr passes
}
