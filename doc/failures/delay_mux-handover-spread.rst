The NAND-selected delay line moved the hand-over out of the first retime's bit
==============================================================================

The delay line was redrawn as seven NAND-selected coarse segments of eight MIM units and a fine stage of
one, two and four units, all from one unit cell (a 1 x 1 um ``cap_mim_m3_1`` with a 0.42 um nfet switch).
On the schematic it met every delay row at the sign-off corners (bench ``delay``):

========================= ======= ======= =======
Figure                    tt      ss      ff
========================= ======= ======= =======
range (ps)                275.5   433.4   157.3
largest step (ps)         4.81    7.85    2.98
reversals                 0       0       0
code-0 delay (ps)         1409    1808    1095
========================= ======= ======= =======

The segments and the fine stage put 16 gates in the clock path at every code. The hand-over from ``ck`` to
``ckd`` sees the code-0 delay less the first retime's clock-to-output delay, modulo the 800 ps bit, and that
difference grows by about 400 ps from ff to ss, while the band left for it at ss is 800 ps less the 433 ps
range and about 200 ps of setup and hold. With a launch delay of four inverters (about 390 ps at tt) the
hand-over kept at least 100 ps of setup and hold over codes 0 and 63 at tt and ff, but at ss the hold at
code 0 was 49 ps, and from about code 7 up the second retime took the next bit, so those codes would send
every bit one 800 ps period early (``benches/retime_margin.sp`` and ``benches/dr1_chain.sp`` at ss).
Without the launch delay tt failed instead (4.7 ps of setup at code 0).

A line that wraps at ss would break the lane's PRBS rows there, which the first lane met, so the lane keeps
the first line of MIM loads for now. The lasting fix changes how the hand-over is clocked. One way is to
retime the data a second time on a copy of the line's code-0 path shortened by a few gates, so that the
hand-over onto ``ckd`` sees only the code range plus a fixed offset that tracks the corners.
