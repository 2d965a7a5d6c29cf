Training reports success on a CAL_RES that is pure noise
=========================================================

With half of the CAL_RES samples wrong, the logic bench's 50 % case ended in ``train_done`` at ``dly_b`` 2
while the crossing lay at ``dly_ac`` 30. Every majority decision is then a coin toss, so a flip is found
after about two steps and confirmed by the next code half of the time, long before four disagreements add
up. The training twin over 2000 seeds (``python3 -m ratetrio.logic --noise-trials 2000``) ended within one
code in none of them, in ``train_fail`` in 54 and at a wrong code in 1946. A confirmation over more codes or
a stricter majority for the flip costs the 5 % case more than it gains here, while a noisy input shows
plainly in the votes: with half the samples wrong, five votes in eight are won by a single sample.

Training now fails at the confirmed flip when more than a quarter of all its decisions were close votes,
won by one sample (3 to 2 of five). ``trio_decide`` flags a close decision, and ``trio_train`` counts
decisions and close votes from the start and compares them, the confirming decision included. The twin
does the same. A first version counted every vote that was not unanimous against half of the decisions,
which failed a CAL_RES with one wrong sample in every vote (see "The noise check fails training on one wrong
sample in every vote").

In the logic bench the 50 % case now ends in ``train_fail`` after 420 cycles, with 3 of its 4 votes close.
The twin over the same 2000 seeds gives 1896 fails and 104 wrong codes at 50 %, 1998 runs within one code
and 2 wrong codes at 5 %, and 16 fails at 10 %.
