Clock path: A against C
=======================

Wires A and C take their clocks from two branches of ``ck_buf`` and share one delay code, ``dly_ac``.
Training moves B against A and C together, and the toggle pattern holds C at mid, so nothing in the
logic sees a difference between the A and C paths. The two paths are drawn alike, so that difference
comes from device mismatch, and whatever it is stays in the lane as skew. The skew budget gives it a term
of 2 ps at 3 sigma.

Since the two paths are independent draws of the same circuit, the spread between them is sqrt(2) times
the sigma of one path. We therefore simulate one wire's clock path over mismatch and hold 3·sqrt(2) times
its sigma to 2 ps, which leaves one path a sigma of at most 0.471 ps.

Bench
-----

Bench ``clockpath`` (``python3 -m ratetrio.clockpath``) runs one transient of one wire's clock path, from
``ck_in`` to the slice output, with the delay line at the trained code. The clock is 1.25 GHz with a 50 %
duty cycle and 40 ps edges, through 100 Ohm, as in the lane.

=================== ==========================================================================================
Part                In the bench
=================== ==========================================================================================
``ck_buf``          the whole block, with the path and 15 fF of wire on branch A, and 35 and 25 fF on branches
                    B and C for their ``delay_mux`` inputs, their wire and the line replica on B
``delay_mux``       at ``dly_ac`` as the logic trained it on the model in the clean-clone run of commit 0aa20bb:
                    25 at tt, 16 at ss and 43 at ff
retimes on ``ckd``  the four of the wire, with their data inputs held, and 10 fF of wire on ``ckd``
data                E high and O low on the up rail and the reverse on the down rail, so that ``up_main``
                    toggles on every ``ckd`` edge
other outputs       ``up_post``, ``dn_main`` and ``dn_post`` as capacitors for their wire and pre-driver pins
                    (17, 47 and 17 fF)
pre-driver          half U's main pre-driver with its wire, as the lane's wire driver instantiates it
slices              the 64-unit group of half U's main array switched on, with its wire, and one instance of
                    the other 63 units switched off on the same nets
pad and far end     183 fF for ``tx_pad``, then 200 fF and 50 Ohm to vdd/2
=================== ==========================================================================================

The pre-driver, the 64-unit group and their wire capacitors are copied from ``spice/wire_drv.spice``, so
the bench follows the lane's driver. ``tx_pad`` is lumped into its capacitance at the levels of this run
(0.64 to 1.16 V), because its reverse-biased diodes made ngspice take up to eight times the Newton iterations
(see the failure note on the pad diodes). The trained code of each corner is fixed in the bench and can
be overridden with ``--code``.

Every delay is taken at vdd/2 in the third clock cycle, after the first two have set the retimes and the
latches. The line passes every clock edge, so the n-th edge of ``ckd`` belongs to the n-th edge of
``ck_in``. A rising ``ckd`` edge makes ``up_main``, the pre-driver output ``d_um`` and the slice output
``core`` fall, and a falling ``ckd`` edge makes them rise. The bench checks each of these senses, and each
stage figure is named by its own output edge:

=========================== ===================================================================
Printed as                  Delay
=========================== ===================================================================
``path_rise_ps``            ``ck_in`` falling to the slice output rising
``path_fall_ps``            ``ck_in`` rising to the slice output falling
``ckd_rise_ps``             ``ck_in`` rising to ``ckd`` rising
``ckd_fall_ps``             ``ck_in`` falling to ``ckd`` falling
``main_rise_ps``            ``ckd`` falling to ``up_main`` rising
``main_fall_ps``            ``ckd`` rising to ``up_main`` falling
``predrv_rise_ps``          ``up_main`` rising to ``d_um`` rising
``predrv_fall_ps``          ``up_main`` falling to ``d_um`` falling
``slice_rise_ps``           ``d_um`` rising to ``core`` rising
``slice_fall_ps``           ``d_um`` falling to ``core`` falling
=========================== ===================================================================

``path_rise_ps`` is therefore the sum of ``ckd_fall_ps``, ``main_rise_ps``, ``predrv_rise_ps`` and
``slice_rise_ps``, and likewise for the falling output.

The transient runs 4.5 ns with a 5 ps step limit. At tt that limit puts the path delays 0.9 and 1.0 ps and
the ``ckd`` delays 0.5 ps above those of a 1 ps limit, in a quarter of the iterations. Six mismatch samples
at 5 ps and at 2 ps differed by 0.79 to 0.87 ps on the path figures, and their sigmas agreed within
0.01 ps, so the limit adds an offset and no spread.

Rows
----

``signoff/ratetrio.toml`` holds two rows on this bench, ``ac_path_rise`` and ``ac_path_fall``. Each takes
the sigma of one path figure over 20 mismatch samples at tt, which signoff draws from the kit's
statistical models with fixed seeds, and allows at most 0.471 ps.

Results
-------

All figures are from the schematics of commit 7a191bd, unchanged at 53b9d77, through ``signoff sim
signoff/ratetrio.toml clockpath`` on this branch before merge. The mismatch run was repeated on commit
2c89d99 with the same figures to every printed digit. The first table is one run at each corner without
mismatch.

=========================== ======== ======== ========
Figure (ps)                 tt       ss       ff
=========================== ======== ======== ========
``path_rise_ps``            1676.6   2116.3   1345.1
``path_fall_ps``            1628.6   2075.6   1294.6
``ckd_rise_ps``             1124.6   1428.2   894.4
``ckd_fall_ps``             1115.3   1396.5   892.7
``main_rise_ps``            162.2    204.5    135.8
``main_fall_ps``            123.1    162.1    92.0
``predrv_rise_ps``          310.4    400.6    248.9
``predrv_fall_ps``          280.3    359.7    226.9
``slice_rise_ps``           88.7     114.6    67.8
``slice_fall_ps``           100.6    125.6    81.3
=========================== ======== ======== ========

The second table is the mismatch run, 20 samples at tt (``--samples 20``). The sigmas are signoff's. The
last column multiplies each by 3·sqrt(2).

=========================== ============ ==================
Figure                      sigma (ps)   A to C, 3 sigma
                                         (ps)
=========================== ============ ==================
``path_rise_ps``            4.71         20.0
``path_fall_ps``            4.98         21.1
``ckd_rise_ps``             2.31         9.8
``ckd_fall_ps``             2.57         10.9
``main_rise_ps``            1.27
``main_fall_ps``            3.16
``predrv_rise_ps``          2.98
``predrv_fall_ps``          2.98
``slice_rise_ps``           2.57
``slice_fall_ps``           1.40
=========================== ============ ==================

Both rows fail. A against C at 3 sigma is 20.0 ps for the rising and 21.1 ps for the falling output edge,
ten times the 2 ps term, and more than the whole 15 ps skew budget. A sigma from 20 samples is known to
about ±16 %, which does not change this.

In the clean-clone run of commit bfbe914 (pre-driver NAND stacks at 0.53 µm, the slice groups weighted on
the kit devices' ``mult``, the mux's local clocks) the same bench gave:

=========================== ============ ==================
Figure                      sigma (ps)   A to C, 3 sigma
                                         (ps)
=========================== ============ ==================
``path_rise_ps``            7.47         31.7
``path_fall_ps``            4.60         19.5
``ckd_rise_ps``             2.43         10.3
``ckd_fall_ps``             3.30         14.0
``main_rise_ps``            1.21
``main_fall_ps``            3.57
``predrv_rise_ps``          6.20
``predrv_fall_ps``          4.19
``slice_rise_ps``           0.38
``slice_fall_ps``           0.26
=========================== ============ ==================

The slice group's share fell to a few tenths of a picosecond once its weight reached the kit devices, and the
pre-driver's became the largest. The main pre-driver was then still weighted by ``m=4`` on its instance in
``spice/wire_drv.spice``, so it was one mismatch draw where four devices in parallel would average (finding
R6-5). ``predrv`` now takes the parameter ``units``, passed to every kit device's ``mult`` and to its wire
capacitors, and the main arrays place it at ``units=4``. In the clean-clone run of commit b7437a0 the bench
gave:

=========================== ============ ==================
Figure                      sigma (ps)   A to C, 3 sigma
                                         (ps)
=========================== ============ ==================
``path_rise_ps``            5.01         21.3
``path_fall_ps``            3.79         16.1
``ckd_rise_ps``             2.43         10.3
``ckd_fall_ps``             3.30         14.0
``main_rise_ps``            1.22
``main_fall_ps``            3.57
``predrv_rise_ps``          3.10
``predrv_fall_ps``          2.11
``slice_rise_ps``           0.36
``slice_fall_ps``           0.24
=========================== ============ ==================

The pre-driver's sigma halved, as four draws in parallel should, and no other stage moved by more than
0.02 ps. At nominal the change leaves the circuit as it was, and the lane at tt gave the same figures to every
printed digit before and after it (lane notes, section Numerical error).

One part of the figure is still too large. The shared input stage of ``ck_buf`` sits in both paths and cancels
between A and C, but the bench counts it in each (finding R6-6), so the A and C paths are to be simulated in one
deck with the second training phase. It cannot bring the figure near 2 ps. ``ckd``, which holds only ``ck_buf``
and the line, gives 10.3 and 14.0 ps, and the six ``delay_mux`` lines of R5-6 gave a sigma of 3.8 and 2.2 ps
without ``ck_buf``.

A and C cannot share a code, then. Finding R5-17 gives the way out. ``dly_ac`` splits into ``dly_a`` and
``dly_c``, A and C are trained together against B as today, and C is then trained alone against B with A
at mid. That step comes after the specification is built and is not part of this bench. Until then both
rows stand in ``signoff/pending`` with these figures.

Cost
----

The two runs of 20 samples took 249 and 279 CPU s, 9.5 to 21.7 s a sample, with 3407 to 3458 Newton
iterations and a peak of 340 MB a sample. The deck holds 438 kit device instances. The machine was running
about 12 to 15 processes on its 8 cores at the time, so the CPU time is high by an unknown share, while the
iteration count does not depend on the load. In the clean-clone run of commit b7437a0 the 20 samples took
196 CPU s, 6.1 to 13.7 s a sample, with 3425 to 3498 Newton iterations, a deck of 502 kit device instances and a
peak of 380 MB a sample.

On the drawn line
-----------------

Since commit 5126b64 the bench simulates the extraction of ``delay_mux`` (``layout`` key in
``signoff/ratetrio.toml``), so every transistor finger of the drawn line, latches and muxes is a mismatch draw
of its own, and the block carries its drawn wiring and the larger local clock drivers and buffers that the
wiring needs (failure note on the drawn latches). In the clean-clone run of that commit the 20 samples gave a
sigma of 4.51 ps for the rising and 4.45 ps for the falling output, so A against C at 3 sigma is 19.1 and
18.9 ps, against 4.90 and 3.69 ps on the schematic (runs of 234bd79 and d4fdafb). The 20 samples took 210 CPU s.
Both rows stay in ``signoff/pending``.
