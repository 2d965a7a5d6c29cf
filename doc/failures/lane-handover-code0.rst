Delayed clock too early for the first retime
============================================

With the transistor ``retime`` in the lane and every other block a stand-in, the PRBS part of wires B
and C arrived two UI late and 67 of 138 symbols were wrong. The stand-in delay line put ``ckd`` only
60 ps after ``ck`` at code 0, which is less than the flip-flop's clock-to-output delay, so the second
retime sampled the first one's previous bit on some wires and the current bit on others. The hand-over
needs ``ckd`` between the first retime's clock-to-output plus hold and a bit later minus setup at every
code, so the intrinsic delay of the line was set to about 300 ps in the stand-in, as in the transistor
``delay_mux``.
