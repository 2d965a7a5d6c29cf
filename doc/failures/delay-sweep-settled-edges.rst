The delay sweep timed edges that had not settled
================================================

Bench ``delay`` timed the second rising and the first falling edge of ``ckd`` after a first clock pulse
a whole period wide, with a 10 ps step limit. At ss the first falling edge still carries the wide pulse,
and on the line of this round's start it gave a split of 49.7 ps at code 63 and a duty cycle of
42.1 %, against 71.8 ps and 39.3 % on the third edges (codes 0, 8 and 63 of the sweep deck, third and
fourth edges within 0.2 ps). On the balanced line the split at code 63 at ss was −2.0 ps on the second
edges, −0.38 ps on the third and −0.19 ps on the fourth.

The 10 ps step limit moved single codes by up to 0.46 ps at ff against runs with 2 ps steps, while 5 ps
stayed within 0.02 ps there (codes 0, 1, 55 and 63).

The sweep now times the third rising and falling edges with a 5 ps limit. Each code runs about 1.2 ns
longer, and the bench takes about three times its CPU time of before (484 to 517 s a corner). The third
edges have not settled all the way. At ss the rising delay of code 0 was 0.17 ps shorter on the fourth edge
and 0.64 ps shorter on the tenth, while code 63 stayed within 0.05 ps (failure note on the delay sweep's CPU
time).
