Antenna repair after detailed routing fails on stored access points
===================================================================

With ``-no_pin_access`` in ``DETAILED_ROUTE_ARGS``, the flow's own antenna repair after detailed routing
crashed the router, once in the bench ``flow`` and once in a run of the flow steps. The repair found two
nets and one net over an antenna ratio, put in diodes and routed again with the same arguments. The new diodes had no
access points, and the router aborted with signal 6 in its guide processing.

In the runs we looked at, two of those nets were register bus inputs whose pin lies on the right edge
while their input buffer sits near the middle of the block, 140 to 160 um away on met3 (``reg_wdata[20]``
came to a side-area ratio of 1245 against 400). The flow's repair after global routing had found 16 nets
and fixed 13 of them without diodes, by moving part of the route to another layer, which the detailed
router did not keep. A second repair with a 20 % margin after global routing went the same way and
still left three nets over a ratio after detailed routing.

The fix has two parts. After global routing, ``flow/post_grt.tcl`` repairs antennas with diodes only and
a 10 % margin, in place of the flow's own repair (``SKIP_ANTENNA_REPAIR``). A diode holds whatever layers
the detailed route takes, and the router still finds access points for it, since global routing keeps
them up to date. In the bench run given in the control logic layout document it put in 20 diodes, and
no net was over a ratio after detailed routing. After detailed routing, ``flow/post_drt.tcl`` replaces
the flow's loop (``SKIP_ANTENNA_REPAIR_POST_DRT``) with the same check, repair and routing, where the
routing pass computes access points afresh. In a bench run with only the second part, it repaired two
nets, and the bench took 1672 CPU seconds instead of 1074. The bench prints the nets still over a ratio as
``antenna_nets``.
