# Antenna repair with margin, ahead of detailed routing
# The flow's repair after detailed routing is skipped, because its second routing pass would need
# access points for the new diodes. With a 20 % margin here the routed nets keep below the limit,
# and the bench fails on any antenna violation that is left.
repair_antennas -iterations 5 -ratio_margin 20
check_placement -verbose
