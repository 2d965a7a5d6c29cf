The testbench played a stale CAL_RES queue when the answer repeated
===================================================================

Training's plant fills a queue in ``tb_trio`` once a decision, and the testbench plays it onto ``cal_res`` a
bit a cycle. The first version shifted the 512-bit queue every cycle, which cost Icarus about a third more
time a cycle (3.7 against 2.7 s for 100000 cycles with the design in reset). The second kept an index and
cleared it whenever the queue's value changed. With B 100 ps late at ff the queue held all ones at code 40
and again at 41, so the write at 41 changed nothing, the index ran on past the filled bits into zeros, and
training refused the true flip and ended in ``train_fail`` at code 63.

The cocotb job now clears the index itself with every fill, and the case stores ``dly_ac`` 40 at the
crossing. ``tests/test_logic.py`` checks that a plant with one wrong sample in every two gives each decision
alternating samples, at the default TIMING and at the short one of the error-rate runs.
