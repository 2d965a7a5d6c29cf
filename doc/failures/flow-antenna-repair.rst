Antenna repair after detailed routing fails on stored access points
===================================================================

With ``-no_pin_access`` in ``DETAILED_ROUTE_ARGS``, the flow's own antenna repair after detailed routing
crashed the router (bench ``flow``, two runs). The repair found two and three nets over the side-area
ratio of met3 and met5, put in diodes and routed again with the same arguments. The new diodes had no
access points, and the router aborted with signal 6 in its guide processing.

A repair with a 20 % ratio margin after global routing did not help. It put in six more diodes, yet
three nets still broke the rule after detailed routing (``reg_wdata[20]`` at 1245 against 400 on met3,
``reg_wdata[18]`` on met5 and one internal net), because the detailed routes of those nets lay on other
layers than their global routes.

The fix is ``flow/post_drt.tcl``. The flow's loop is switched off (``SKIP_ANTENNA_REPAIR_POST_DRT``), and
our step after detailed routing runs the same loop of check, repair and routing, with the routing pass
computing access points afresh. The bench prints the nets still over an antenna ratio as
``antenna_nets``.
