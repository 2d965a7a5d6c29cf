Control logic layout
====================

``trio_tx_ctrl`` is placed and routed on sky130hd by the stock OpenROAD flow scripts (ORFS) as installed in
``$FLOW_HOME``. The project adds only a design configuration, the constraints and a few Tcl steps in
``flow/``, and the bench ``flow`` runs them with ``ratetrio/flow.py``:

.. code-block:: sh

   signoff sim signoff/ratetrio.toml flow      # or: python3 -m ratetrio.flow

The script works in ``$SIGNOFF_DIR`` (``build/flow`` when that is unset) and starts each run from an empty
``orfs`` folder there, so that make redoes every step. It calls ``make`` in ``$FLOW_HOME`` with our
``flow/config.mk`` and ``WORK_HOME`` in the run folder, through synthesis, floorplan, placement, clock tree,
routing and the final report, on one thread. Nothing is written into ``$FLOW_HOME``. Yosys reads
``rtl/*.sv`` with its built-in ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``). The flow's ``make lvs``
fails as installed and is not run.

Corners and constraints
-----------------------

The flow repairs timing at two Liberty corners at once. The kit has no Liberty at the lane's own slow and
fast points, so we take the nearest ones beyond them:

====== =============================== ======================================
Corner Liberty (sky130_fd_sc_hd)        Lane corner that it covers
====== =============================== ======================================
slow   ``ss_100C_1v60``                ss, 1.71 V, 85 C
fast   ``ff_n40C_1v95``                ff, 1.89 V, -20 C
====== =============================== ======================================

Synthesis maps onto the typical Liberty, which is the platform's own. ``flow/constraint.sdc`` holds the
following. Every time carries a derate of 5 % (0.95 early, 1.05 late) and a clock uncertainty of 0.10 ns for
setup and 0.05 ns for hold.

========================================= ========= ============ ============ =====================================
Ports                                     Clock     Max (ns)     Min (ns)     Note
========================================= ========= ============ ============ =====================================
``ck250``                                 own       period 4.0                master of the 2:1 stage
``ck125``                                 own       period 8.0                same source, rising edges coincide
``rail_*`` (out)                          ``ck250`` 2.0          0.2          ser5 loads on ph3 (DR-9)
``reg_*`` ``sym_*`` (in)                  ``ck125`` 2.0          0.5
``reg_rdata`` and the code outputs        ``ck125`` 2.0          0.0
``cal_res`` ``zcal_out`` ``rst_n`` (in)   none      4.0 bound    no hold      synchronisers
========================================= ========= ============ ============ =====================================

The two clocks are created on their own ports and are not split into asynchronous groups, so the ``ck125`` to
``ck250`` paths of the 2:1 stage are timed as single-cycle paths. Port delays count from the mean clock
arrival at the registers (``at_mean_arrival`` from ``/opt/signoff/sdc.tcl``), because ser5's phases and the
register bus line up with the clock that the registers see. Before the clock tree that is the clock at its
port. The flow therefore skips its repair in the clock tree step (``SKIP_CTS_REPAIR_TIMING``), and
``flow/post_cts.tcl`` reads the SDC again once the tree is built, then repairs timing and legalises. Inputs
are driven by ``sky130_fd_sc_hd__buf_2`` and every output carries 10 fF.

Placement and routing
---------------------

The core is floorplanned at 40 % utilisation. Every cell is placed with one free site on either side
(``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``), at a target density of
0.62 that counts the padding, so that the access vias of neighbouring cells keep apart on met1. Global placement
is timing driven but not routability driven.

Cell pins are on li1 and reach met1 through their access vias, right beside the met1 rails. Global routing
therefore gets only a fifth of met1 and half of met2 (``flow/fastroute.tcl``, read at the floorplan), and
sends the long horizontal runs to met3. Left to the platform's even reduction on every layer, it had put
almost everything on met1 and met2, and the detailed router then needed many iterations to clear the met1
shorts (see the failure note on the flow's CPU time). Clocks are routed on met3 to met5 as before.

Pin access is computed once, in global routing, which keeps the access points up to date through its
repairs. The detailed router takes them from the database (``-no_pin_access`` in ``DETAILED_ROUTE_ARGS``).
Antennas are repaired with diodes only, and with a 10 % margin on the ratio, right after global routing
(``flow/post_grt.tcl``), in place of the flow's own repair, which mostly moved long runs to another layer
that the detailed router did not keep. That repair judges each net by its global route, which sometimes
reaches a gate through a short hop on a higher layer. The detailed router often leaves such a hop out and
stays on the lower layer, and the gate then sees lower metal that the repair saw joined to it only at the
higher layer, together with the driver. The same step therefore runs ``flow/antenna_guard.py`` on the route
guides. It takes every guide on a higher layer that spans at most two gcells as part of the layer below, and
puts a diode beside each gate whose metal on one layer then reaches neither the driver nor a diode and
exceeds a side-area ratio of 360 (the rule's 400 less the same margin).

Diodes put in after detailed routing would have no access points, so the flow's antenna loop there is
switched off too, and ``flow/post_drt.tcl`` runs the same loop with a routing pass that computes access
points afresh. It costs 6 to 8 CPU minutes, only when a net is still over an antenna ratio after detailed
routing, and stays as the safety net. Until the guard was added, it ran in every bench run for one net (the
failure note on the antenna repair).

Timing at each corner
---------------------

The flow's own report times both corners in one OpenSTA run, which mixes their clock latencies. After routing,
the script therefore opens the final database once for each corner with only that corner's Liberty, the
flow's OpenRCX parasitics (``6_final.spef``) and the SDC (``flow/corner_sta.tcl``), and takes the worst
setup and hold slack over every path group, recovery and removal included. Router violations and the cell
count come from the flow's own metrics of the routing and final steps.

Results
-------

The figures below come from the bench ``flow`` in the clean-clone run of commit 0aa20bb (no transistor
corner applies), on the routed layout, with the parasitics that OpenRCX extracted from it. That RTL has the
training sequence of R5-1, R5-2 and R5-18, the driver codes' follow window of R5-3, and the encoder's input
register (``doc/failures/flow-encoder-fold-input.rst``). The earlier figures of this table, from commit 3fc1b53
and the clean-clone run of ad88fb6, were 0.138 and 0.256 ns at the slow corner, 1.489 and 0.085 ns at the
fast one, 6721 cells and 56084 um2.

=============================== ============ ==============================================================
Figure                          Value        Note
=============================== ============ ==============================================================
``route_violations``            0            after detailed routing
``antenna_nets``                0            after detailed routing
``setup_slack_slow_ns``         0.135        ``trio_deemph`` partial product into ``partial_high[9]``
``hold_slack_slow_ns``          0.311
``setup_slack_fast_ns``         1.482
``hold_slack_fast_ns``          0.110
``cells``                       7481
``area_um2``                    61129        cells only, floorplanned at 40 %
``cpu_seconds``                 1742         the whole flow and both timing runs, on a shared machine
``wall_seconds``                983          on 4 threads
=============================== ============ ==============================================================

Every slack row is met. At the slow corner the next ``ck125`` paths are the other de-emphasis partial
products (0.21 and 0.28 ns in a timing run on the same routed block of commit b325da1), and the rail outputs
meet their 2.0 ns budget with about 0.6 ns to spare. The worst paths of the earlier runs and their fixes are in the failure
note on the missed ``ck125`` paths.

.. image:: plots/flow_trio_tx_ctrl.png
   :width: 60 %

The picture shows metal 1 to 5 of the final GDS of the bench run with the antenna guard on this branch
before merge, whose figures are given at the end of this section (``$PYTHON_EXE flow/plot.py RUN_FOLDER``,
KLayout, with the ``orfs`` folder as ``RUN_FOLDER``). The steps took the following CPU time in the
clean-clone run of 0aa20bb:

=================================== ======== ====================================================
Step                                CPU (s)  Where it goes
=================================== ======== ====================================================
synthesis                           29
floorplan                           22
placement                           101      global placement without routability mode
clock tree and repair               32
global routing                      327      pin access 251, timing repair, 20 diodes
detailed routing                    468      four iterations (1009, 111, 73 and 0 violations)
fill, GDS and final report          45
timing at the two corners           49
=================================== ======== ====================================================

Global routing used 77 % of the met1 capacity that it is given, 54 % of met2, 36 % of met3, 17 % of met4
and 7 % of met5, and the detailed router laid 40.6 mm of wire on met1, 55.2 mm on met2 and 46.7 mm on
met3 to met5. Its first iteration still leaves about a thousand violations, and the router then rips up
most of the block in each of the next two iterations, which is now the largest cost after pin access.
Before these settings the flow took 3406 CPU seconds and 1428 s of wall time (the failure note on the
flow's CPU time).

The flow ran on four threads until the CPU budget of CI was rebuilt (the failure note on CI's CPU budget). On
this branch before merge (commit 53b9d77, the same RTL and settings as 0aa20bb), bench ``flow`` gave the
figures of the table above on one, two and four threads, the same to the last digit among the three runs, with
the same router iterations (1172, 159, 130, 12 and 0 violations, then 2, 1 and 0 in the antenna pass):

================================== ============ ============ ==============================================
Threads                            CPU (s)      wall (s)     cores it ran on (shared with other runs)
================================== ============ ============ ==============================================
4, clean-clone run of 0aa20bb      1742         983          8, with up to 18 processes at the start
4, ``OMP_WAIT_POLICY=PASSIVE``     1503         2405         1
2, ``OMP_WAIT_POLICY=PASSIVE``     1635         1901         2
1                                  1400         1916         1
================================== ============ ============ ==============================================

One thread needs the least CPU time. The routing step (``5_2_route`` with the antenna pass) took 938 CPU
seconds on one thread and 1032 on four, global routing 247 and 271. Its wall time of 1916 s on a shared core
is within the 34 minutes that each transistor lane bench took in the clean-clone run, so a sign-off run on
8 cores should not get longer, but no clean-clone run has checked that yet.

The antenna guard after global routing took the pass after detailed routing out of the bench. We ran bench
``flow`` (``signoff sim``, one thread, one shared core) on this branch before merge, first without the guard
(commit 63c4951, the same RTL and settings as 0aa20bb) and then with it, one run after the other:

=============================== ============ ============ ==========================================
Figure                          without      with guard   Note
=============================== ============ ============ ==========================================
``route_violations``            0            0
``antenna_nets``                0            0            after the pass, and with no pass
``setup_slack_slow_ns``         0.1347       0.1320
``hold_slack_slow_ns``          0.3113       0.3105
``setup_slack_fast_ns``         1.4821       1.4817
``hold_slack_fast_ns``          0.1101       0.1099
``cells``                       7481         7482         28 and 29 diodes
``area_um2``                    61129        61131
``cpu_seconds``                 1529         1131
``wall_seconds``                1550         1137
global routing (CPU s)          250          244          the guard about 6 s of it
routing step (CPU s)            1060         634          of it 467 and 17 s (wall) after the router
=============================== ============ ============ ==========================================

The guard put diodes on ``net670`` and ``net542`` (ratios 446 and 491 in its model), and no net was over a
ratio after detailed routing, which took four iterations (1232, 135, 108 and 0 violations) against five
before. The block is legalised again around the two diodes, so every route can move, and the slow setup
slack came out 2.7 ps lower. A run in between, which folded only hops of one gcell, guarded ``net670``
alone, and the pass after detailed routing then repaired ``net542`` (1415 CPU s). A second run with the
guard, of commit 7e3a67a, gave the same figures and router iterations in 1117 CPU s and 1120 s of wall time.

What is not done
----------------

The GDS is not checked with Magic or Netgen here. The bench prints the nets left over an antenna ratio, but
no row judges them, and the flow's IR-drop report is not judged.
There is no gate-level simulation of the routed netlist. Sign-off's own timing checks of a digital block
(kind ``block``) are not run on this layout, and the corners above are Liberty corners, not the lane's
transistor corners.
