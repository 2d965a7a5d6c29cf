Mux outputs left later after a falling ckd than after a rising one
==================================================================

Bench ``edges`` put the rails' parity term (``rail_parity_ps``) at 10.8, 14.3 and 12.6 ps at tt, ss and ff
on the balanced line, at the codes trained for A (25, 16 and 43). That is what the rails add to the even
toggle of the wire against the odd one, measured from ``ck_in``. It is the multiplexers' own term less the
split of ``ckd``, which rises 7.2, 1.0 and 14.3 ps later than it falls in the same runs.

The cause is the local clocks at a falling ``ckd``. There ``ckdb`` has to rise through its 2.5 µm pfet
against the aligner's 0.8 µm nfet, which stays on until ``ckdl`` has fallen, so ``ckdb`` rose 21, 17 and
23 ps after ``ckdl`` at tt, ss and ff. At a rising ``ckd`` its 1 µm nfet wins against the aligner's pfet,
and it followed ``ckdl`` by 5, 14 and 1 ps. While ``ckdb`` is still low after a falling edge, the nfet of
the E gate is off and the pfet of the O gate still conducts, so a falling output waits for ``ckdb`` and a
rising one fights the old level. In the deck below ``main`` fell 163.3 ps and rose 168.9 ps after a falling
``ckd`` at tt, against 138.7 and 160.7 ps after a rising one.

We timed the attempts on a deck of ``ck_buf``, ``delay_mux`` and its four retimes on ``ckd``, with the
clock source of bench ``edges``, 47 and 17 fF on the outputs and six periods of each toggle parity, on
netlist edits of ``delay_mux`` (not kept). A parity is the mean delay of ``main`` after a falling ``ckd``
less that after a rising one, and the rails' term is that less the split of ``ckd``, as the bench reads
it. The deck gave 10.9, 14.4 and 12.8 ps for the rails' term before the change. The split is the mean
rising less falling delay of ``main``, the part that the pre-driver stacks were trimmed against, and it
should not move.

.. table:: Attempts at tt, code 25 (ps)

   ============================================== ========== =========== ==========
   Local clocks                                   parity     rails' term split
   ============================================== ========== =========== ==========
   as drawn                                       16.7       10.9        13.8
   aligner nfet 0.5 µm                            8.8        2.9         16.6
   aligner nfet 0.6 µm                            11.4       5.6         15.6
   ``ckdb`` pfet 4 µm                             −9.7       −16.2       22.8
   ``ckdb`` pfet 4 µm, aligner nfet 0.5 µm        −19.0      −25.6       26.9
   ``ckdl`` nfet 2.6 µm                           4.6        −1.2        11.6
   ``ckdl`` pfet 4 µm                             3.1        −2.7        12.2
   ``ckdl`` nfet 2.6 µm, aligner nfet 0.6 µm      0.5        −5.3        13.4
   ``ckdl`` nfet 2.4 µm, aligner nfet 0.65 µm     4.8        −1.0        13.5
   ============================================== ========== =========== ==========

A stronger ``ckdb`` pull-up or a weaker aligner nfet lets ``ckdb`` rise sooner, but it speeds the falling
outputs more than the rising ones and moves the split by about one third of the parity. A stronger ``ckdl``
pull-down brings the rising outputs along and moves the split the other way, so the two together leave it
where it was. With ``ckdl`` at 2.6 µm and the aligner at 0.6 µm the rails' term was −5.3, −7.1 and −0.3 ps
at tt, ss and ff, and with 2.4 and 0.65 µm it is −1.0, −1.2 and 3.3 ps. We kept the second.

``ckdl``'s pull-down nfet is now 2.4 µm and the aligner's nfet 0.65 µm. At a falling ``ckd`` both local
clocks switch 5 to 10 ps sooner, and ``ckdl`` rises 2 to 4 ps later. Note that ``ckdb`` still trails
``ckdl`` by 16 to 21 ps at a falling edge, so the change trims the duty cycle of the local clocks rather
than their skew. Neither device hangs on ``h2``, so the line and ``ckd`` do not move.

The toggle did not follow. In bench ``edges --toggle`` the rails' term went from 10.8, 14.3 and 12.6 ps
to −1.0, −1.0 and 3.3 ps at tt, ss and ff, but the worse of the rising and falling BC-to-CA delays went
from 5.9, 3.9 and 9.8 ps to 5.5, 4.2 and 9.8 ps. A and B send opposite levels from the same multiplexer
gates on the same ``ckd`` edge, so their parity terms cancel in the BC-to-CA delay as far as they agree,
and at the codes 0 and 25, 16 or 43 they agree within 1 ps. What is left at ff is mostly the wire's own
split, −7.7 ps at the far-end pad, which the rising and the falling delay carry with opposite signs.

The change is kept for a single wire's timing. In a PRBS stream a wire's transitions follow either edge of
``ckd``, and the even toggle less the odd one at the far-end pad went from 13.9, 17.9 and 19.9 ps to −4.4,
−6.6 and 5.1 ps. The bench runs are on the schematics of commit 3986f74 and of this branch before merge.

We tried to move that split with the mux as well. On top of the kept change, with the ``main`` and ``post`` first-stage nfets at
0.8 and 0.42 µm (from 1 and 0.5 µm) the split grew by 9.1, 13.1 and 7.0 ps at tt, ss and ff, so ss moves
most and ff least, the wrong way round for a far-end split of −2.2, −2.0 and −7.7 ps. It was not kept.
