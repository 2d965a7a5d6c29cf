A replica of the code-0 line moved the hand-over problem into the first retime
===============================================================================

The NAND-selected line (``delay_mux-handover-spread.rst``) met every delay row but its code-0 delay spreads
by about 700 ps from ff to ss, and the single hand-over from ``ck`` to ``ckd`` has one 800 ps bit for that
spread and the 433 ps code range together. As the third attempt we clocked the first retime from a replica
of the line instead of from ``ck``: a second ``delay_mux`` with its code tied to 0, on its own ``ck_buf``
branch, with its ``ckd`` inverted into the first retimes. The hand-over onto ``ckd`` then sees half a period
plus the code's delay, whatever the corner.

The runs were copies of ``benches/dr1_chain.sp`` (ser5, both retimes and the NAND ``delay_mux`` of the
second attempt, 60 PRBS7 rail bits at codes 0, 32 and 63) with the replica added, at the sign-off tt, ss and
ff corners, outside CI. Variant A kept the line's launch delay and inverted the replica with a 6/3 µm
inverter into 150 fF. Variant B took the launch delay out of both lines and used a 14/6.5 µm inverter.

======================================================= ==================== ====================
Figure at code 0, tt / ss / ff                          variant A            variant B
======================================================= ==================== ====================
rail bits in error, of 60                               13 / 16 / 0          0 / 0 / 0
first retime, data change before its clock (ps)         565 / 91 / 250       73 / 323 / 695
first retime, data change after its clock (ps)          136 / 597 / 467      632 / 338 / 39
hand-over onto ``ckd``, data change before (ps)         52 / 6 / 107         159 / 112 / 209
======================================================= ==================== ====================

In variant A the inverter was slow (149 ps at tt), so ``ckd`` followed the replica by only 223 ps and the
hand-over failed at code 0. Variant B brought the hand-over onto ``ckd`` above 100 ps at every corner, but
the first retime now moves through the ser5 bit by the replica's own spread: it sampled 73 ps before the
data changed at tt and 39 ps after it at ff. So one of the two steps always takes the line's code-0 spread.

The fix is to make the five phase windows, and with them the ser5 load, from the replica's clock as well, so
that the first retime keeps its place in the bit at every corner and only the 250 MHz word into ``ser5``
(a 4 ns bit) sees the code-0 delay. That is how the lane is built now, with the replica as its own block
``ck_rep`` (section Line replica of the delay path notes). Run the same way as variant B, with the clock
source moved as the lane bench moves it, the chain gave at code 0:

======================================================= =======================
Figure at code 0, tt / ss / ff                          phases on the replica
======================================================= =======================
rail bits in error, of 60                               0 / 0 / 0
first retime, data change before its clock (ps)         260 / 219 / 281
first retime, data change after its clock (ps)          420 / 437 / 425
hand-over onto ``ckd``, data change before (ps)         201 / 125 / 241
======================================================= =======================
