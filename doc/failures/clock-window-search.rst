The clock window search took a clean bit slip for a pass
=======================================================

The first search for the window of the ``ck_in`` delay began each edge at the zero-margin point of one run,
where a ser5 change meets the ``ckr`` rise, and judged a run by its bit errors and clock-to-output. At tt the
late edge was "still sampled" 30 ps beyond that point, and the search stopped with an error. Two things were
wrong. Past the window's edge a first retime takes the next bit instead, and with a pattern of alternate bits
that reads as a clean stream one bit later, so the best-latency comparison found no error. Also, a ser5
output drives the master node of its retime while the retime's clock is low, so the ser5 edges move with the
clock relation. In two runs at tt with ``ck_in`` at 673 ps and 275 ps the same change came up to 28 ps apart,
and a zero-margin point read from one run is off by that much in another.

A run now passes only if the ``ckr`` edge that takes the first bit moves with the clock, the search brackets
reach 40 to 160 ps on either side of the zero-margin points, and a bracket end that is never crossed is run
and checked as well.

The first full run then stopped at ss with ``clock rises are not evenly spaced (795.2 to 920.3 ps apart)``.
The deck loaded its first word at 2.4 ns, and at ss the replica's first pulse came 920 ps before the next one,
inside the measured span. The first load is now at 4 ns, as in ``dr1_chain.sp``, and every corner ran.
