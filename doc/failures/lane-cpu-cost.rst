Transistor lane over its CPU budget
===================================

Our first budget allowed about one CPU second per simulated bit, or 6 CPU minutes for 127 symbols a corner.
The whole transistor lane costs about ten times that. With every block but the flip-flops on
stand-ins the lane took 13 CPU minutes, and the pre-drivers and unit legs added another 29, because
every unit pre-driver of a wire switches with its rail whether its group is enabled or not. KLU and a
10 ps step limit took about 20 % off, and the stream was cut to one toggle word and 13 PRBS words.
The three corners run in parallel in sign-off, so the wall time stays within CI's limit, but the
benches that are still to come must not add another whole lane.

With one pre-driver an array and the kit's start-up file beside the deck, the transistor part of the
lane took 1148 CPU seconds at tt (``doc/lane.rst``).
