The encoder's fold misses ck125 again after the training changes
================================================================

The training sequence gained a third firm code, a second recheck of code 0 and a check of the code below
the flip (commit 8eaece7), and the block grew from 6881 to 7279 cells. Routed and timed as before (bench
``flow``), the slow corner then missed setup by 0.281 ns. None of the failing paths ran through training.
The worst ran from ``mode`` through the decode and the symbol source's multiplexer into the fold and the
first prefix level of the encoder (``rotation_q[14]``, -0.281 ns), the next from the PRBS7 state through
the generator's parallel output into the same stage (``rotation_q[25]``, -0.110 ns). The ``mode`` register
alone took 1.15 ns from clock to output at a fanout of eight, and its capture register saw its clock
0.16 ns earlier than the launch. The run of the mode-change fixes (commit 1f54671) had met the same paths
by 0.30 ns, so the margin of this stage moves with the placement of the rest of the block.

The encoder now registers its 20-symbol word and its kind on entry, ahead of the fold, so the selection
and the PRBS output have a cycle of their own. The rails leave one ``ck125`` cycle later, 4.5 cycles after
the CTRL write instead of 3.5. Nothing downstream counts on that latency but the logic bench's recording
of the rails, which moved by the same cycle. The logic bench gives 58 cases and no failure after the change.

Routed and timed again on commit b325da1 (bench ``flow`` through ``signoff sim``), every path meets the slow
corner, by 0.135 ns at worst on the de-emphasis partial product ``partial_high[9]`` as before the training
changes, and the encoder's paths no longer come among the worst three.
