Latch margins timed on the first toggle
=======================================

``benches/retime_margin.sp`` times each latch on the first ``ckd`` rise after a fixed time, and takes the
data change in the period before that rise as the setup and the one after it as the hold. With ``ser5`` on
the fixed clock relation, at ss and code 63 the latch inputs first toggled about 160 ps after the first
``ckd`` rise past 5.6 ns, so no change lay in the period before it. The deck printed −160.6 ps of setup and
160.6 ps of hold for ``E_lo``, which are the same change seen from both sides. The bits at ``main`` were
right, so only the timing window was wrong.

The deck now times the latches on the first ``ckd`` rise after 6.4 ns and runs to 10 ns, so that the bits
at ``main`` are still checked over at least six UI.
