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
