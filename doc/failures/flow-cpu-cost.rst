The flow takes twice its share of CI
====================================

Our CPU budget gave the logic bench and the flow about 10 minutes of CI together. The last run of bench
``flow`` before the fix took 3406 CPU seconds and 1428 s of wall time on 4 threads, 741 CPU seconds of
it in global routing and 2279 in detailed routing, and the router's first iteration left 2361
violations on a block of 7181 cells.

Cause
-----

Global routing put almost every wire on met1 and met2. The platform takes the same 20 % off the
capacity of every layer, so met1 and met2 were only 39 % and 35 % used and met3, met4 and met5 4 %,
8 % and 0 %, and global routing saw no overflow anywhere. But met1 also carries the rails and the
access via of every cell pin. In a run of the same steps with the old settings on the logic with the
``trio_zcal`` mean register (build folder, not the bench), the detailed router laid 71.6 mm of wire on
met1, 61.3 mm on met2 and 11.6 mm on met3 to met5 together. Its first iteration left 2150 violations,
1732 of them on met1 (1003 shorts), and every further iteration ripped up and routed most of the block
again. Where we mapped them, after the second iteration of later runs, the violations were spread over
the block and did not gather at the 60 rail outputs or at the register ports, which the pin placer had
spread over all four sides.

Pin access came second. It was computed once in global routing and again in detailed routing, 7.0 and
7.8 CPU minutes for 18 600 pins. In one run, 56 of its 130 s of wall time went into the rows of
abutting cells, whose access vias the router has to fit together.

Fix
---

All of it is in ``flow/config.mk`` and the flow's own Tcl steps.

============================================ ====================================================
Setting                                      Effect
============================================ ====================================================
``FASTROUTE_TCL`` (``flow/fastroute.tcl``)   met1 capacity reduced by 80 %, met2 by 50 %, met3 to
                                             met5 by 20 %, so horizontal runs go to met3
``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1``   a free site on either side of every cell, so
``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1``   neighbours' access vias no longer meet
``PLACE_DENSITY = 0.62``                     the target density counts the padding
``DETAILED_ROUTE_ARGS = -no_pin_access ...`` detailed routing takes the access points that global
                                             routing computed and kept up to date
``SKIP_ANTENNA_REPAIR = 1`` and              antenna repair in our own steps, with diodes after
``POST_GLOBAL_ROUTE_TCL``,                   global routing, see the note on the antenna repair
``SKIP_ANTENNA_REPAIR_POST_DRT = 1`` and     after detailed routing
``POST_DETAIL_ROUTE_TCL``
============================================ ====================================================

The effect of each step, in runs of the flow steps in the build folder:

* The layer capacities alone brought the first iteration down from 2150 to 1208 violations (770 on
  met1) and the routing iterations, pin access aside, from about 1800 to 660 CPU seconds, four
  iterations in all. met1 kept 41.2 mm of wire and met3 took 35.6 mm.
* The padding cut pin access in global routing from 8.0 to 5.0 CPU minutes, because the rows of
  abutting cells are gone, and the first iteration to 999 violations.
* The stored access points take pin access out of detailed routing altogether.

With all of it, the bench took 1074 CPU seconds and 481 s of wall time, 327 in global routing (251 of
them pin access) and 468 in detailed routing, with route violations 0 and every slack row met (the
control logic layout document, section Results). What remains is mostly the pin access in global
routing and the router's first three iterations, because the thousand violations left after the first
one make it rip up most of the block twice more.
