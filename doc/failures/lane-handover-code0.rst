Delayed clock too early for the second retime
=============================================

With the transistor ``retime`` in the lane and every other block a stand-in, the PRBS part of wires B
and C arrived two UI late and 67 of 138 symbols were wrong. The stand-in delay line put ``ckd`` only
60 ps after ``ck`` at code 0, which is less than the flip-flop's clock-to-output delay, so the second
retime took the first one's previous bit on some wires and the current bit on others. With the stand-in
moved to 300 ps the lane ran clean, until the transistor ``ck_buf`` came in. Its 110 ps delay shortened
the hand-over of wire B (code 0) to 190 ps, less than the flip-flop's clock-to-output delay plus its
setup, and 81 symbols were wrong. The hand-over needs ``ckd`` near the middle of the first retime's
output bit at every code, so the stand-in now adds 400 ps to the bench clock. The transistor
``delay_mux`` has 467 ps at code 0 from the ``ck_buf`` input, and ``benches/dr1_chain.sp`` shows at
least 241 ps of setup and 303 ps of hold at the second retime over codes 0, 32 and 63.
