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

Hops that the detailed router leaves out
----------------------------------------

With both parts in place, the pass after detailed routing still ran in every bench run, for one net. In the
two one-thread runs we have of commits 53b9d77 and 63c4951, it took 386 and 467 of the 1400 and 1529 CPU
seconds of the bench. On the RTL of commit 0aa20bb it was ``net670``, from the repair buffer ``wire671`` to
the ``B1`` input of an ``o22ai_1``. Global routing sent it on a detour to the west over met3 and met2, and
reached the gate from the detour through one gcell of met4. The repair after global routing therefore saw
the detour joined to the gate only at met4, where the driver's diffusion is joined as well. Its ratios were
4.6 on met3, and 500 on met4, where the diffusion allows 2956. The detailed router kept to the guides but
stayed on met2 where the route went up to met4, so the gate saw 62 um of met3 without the driver, a
side-area ratio of 412 against 400. The warning GRT-0243 that the repair prints does not concern this net,
which was never over a ratio in global routing.

We could not have caught it with a larger margin, since the repair's own figure for met3 was 4.6. Instead,
``flow/post_grt.tcl`` now runs ``flow/antenna_guard.py`` after the repair. It follows the route guides of
every net, takes each guide on a higher layer that spans at most two gcells as part of the layer below, and
gives a diode to each gate whose metal on one layer then reaches neither the driver nor a diode and exceeds
a side-area ratio of 360. A pin joins the guides that its outline touches, because a pin often straddles two
gcells. With the pin's centre point instead, the guard found 24 gates, and 23 of them had been within every
ratio after detailed routing in the run before.

Folding hops of one gcell only caught ``net670``. The pass then repaired ``net542`` instead, whose route
reached its gate through met4 over three gcells. With hops of two gcells the guard finds both nets (446 and
491), no net is over a ratio after detailed routing, and the bench took 1131 CPU seconds instead of 1529
(the control logic layout document, section Results). The pass after detailed routing stays, as the safety
net for a route that the guard does not foresee.
