A close vote after a flip moved the stored code past the crossing
=================================================================

The first version of the two-firm-codes rule took a close vote in the new sign after a flip as a new flip,
whose own next two codes then had to win firmly, and stored that later code. At a 10 % sample error rate a
vote after the crossing is close 7 % of the time, so the stored code often moved one code past the crossing
and left more than one step. The training twin over seeds 0 to 1999 of B 100 ps late at tt gave 322
trainings with more than one step left at 10 % and 867 at 20 %.

A close vote in the new sign now keeps the flip where it began and only asks for the two firm codes after
it, so the first code of the run of new-sign decisions is stored, which is the first code past the crossing.
A vote in the old sign still refuses the flip. The same twin run now gives 57 at 10 % and 375 at 20 %.

A refused flip then still moved the stored code up. After a vote in the old sign training stepped on from
the refusing code, so when that vote was a wrong sample on a code past a true crossing, the crossing was
found again one or two codes further on and stored there. The flip's code is now decided again after a
refusal, as a code is before a flip, and stepping goes on from the code after it only when it reads the old
sign too. The twin over the same seeds gives 21 at 10 % and 117 at 20 %, and the logic bench's 1000 RTL
trainings at each rate give 9 and 69, against 27 and 198 before.

Two more refinements were weighed on the same twin run before the bench took them (commit 8eaece7). The code
below an accepted flip is decided once more and kept when it reads the new sign firmly, so a wrong vote on
the first code past the crossing no longer leaves the flip a code late (21 and 117 became 2 and 41), and a
close recheck of code 0 is decided a second time (26 trainings on the wrong line at 20 % became 14). A flip
among the first six decisions, which the close-vote rule cannot judge, needs a third firm code, so a dead
CAL_RES ends in ``train_done`` in 44 of 2000 runs instead of 171. The bench's 1000 RTL trainings at each rate
then give 1 and 24 false successes. On the way, the third firm code alone reshuffled the samples of the
detector noise cases and one training at ff, B 2 ps late, stored code 1 of ``dly_b`` after a close recheck
(1.78 steps from zero). The second decision of a close recheck, added for the wrong-line runs, removed that
miss as well.
