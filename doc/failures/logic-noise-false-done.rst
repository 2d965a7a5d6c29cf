Training reports success on a CAL_RES that is pure noise
=========================================================

With half of the CAL_RES samples wrong, the logic bench's 50 % case ended in ``train_done`` at ``dly_b`` 2
while the crossing lay at ``dly_ac`` 30. Every majority decision is then a coin toss, so a flip is found
after about two steps and confirmed by the next code half of the time, long before four disagreements add
up. The training twin over 2000 seeds (``python3 -m ratetrio.logic --noise-trials 2000``) ends within one
code in none of them, in ``train_fail`` in 54 and at a wrong code in 1946. The sequence is fixed between the
parts of the lane, so the case stays in as a listed miss. A fix needs a change of the sequence itself. A
confirmation over more codes or a stricter majority for the flip costs the 5 % case more than it gains here,
while a noisy input shows plainly in the votes: with half the samples wrong only one decision in sixteen is
unanimous, and with 5 % wrong about three in four are. A fail at the confirmed flip when most decisions so
far were split votes would catch it.
