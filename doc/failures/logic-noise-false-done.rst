Training reports success on a CAL_RES that is pure noise
=========================================================

With half of the CAL_RES samples wrong, the logic bench's 50 % case ended in ``train_done`` at ``dly_b`` 2
while the crossing lay at ``dly_ac`` 30. Every majority decision is then a coin toss, so a flip is found
after about two steps and confirmed by the next code half of the time, long before four disagreements add
up. The training twin over 2000 seeds (``python3 -m ratetrio.logic --noise-trials 2000``) ended within one
code in none of them, in ``train_fail`` in 54 and at a wrong code in 1946. A confirmation over more codes or
a stricter majority for the flip costs the 5 % case more than it gains here, while a noisy input shows
plainly in the votes: with half the samples wrong only one decision in sixteen is unanimous, and with 5 %
wrong about three in four are.

The training sequence now fails at the confirmed flip when more than half of all its decisions were split
votes. ``trio_decide`` flags a decision whose samples did not all agree, and ``trio_train`` counts decisions
and split votes from the start and compares them, the confirming decision included. The twin does the same.
The 50 % case now ends in ``train_fail`` after 420 cycles in the logic bench, and the twin over the same
2000 seeds gives 1988 fails and 12 wrong codes at 50 % and, as before, 1998 runs within one code and 2 wrong
codes at 5 %.
