# Antenna repair after detailed routing
# This replaces the flow's own loop (SKIP_ANTENNA_REPAIR_POST_DRT), whose second routing pass takes
# the stored access points too and fails on the new diodes, which have none. Here that pass
# computes them afresh, so the cost is paid only when there is an antenna to repair.
set repair_passes 0
while {[check_antennas] && $repair_passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  repair_antennas
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt -output_maze $::env(RESULTS_DIR)/maze.log \
    -droute_end_iter 64 -verbose 1
  incr repair_passes
}
