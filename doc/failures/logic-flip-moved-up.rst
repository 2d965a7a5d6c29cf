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
