# Antenna repair after global routing, with diodes only
# The flow's own repair here is skipped (SKIP_ANTENNA_REPAIR). It fixes most nets with jumpers to
# another layer, which the detailed router does not keep, so the same nets broke the rule again
# after detailed routing and cost a second routing pass. A diode holds whatever layers the route
# takes, and the margin covers routes that come out a little longer.
repair_antennas -diode_only -ratio_margin 10 -iterations 5
check_placement -verbose
