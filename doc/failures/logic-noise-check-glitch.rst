The noise check fails training on one wrong sample in every vote
=================================================================

After the noise check was added to training, the logic bench's case with one wrong CAL_RES sample in every
five ended in ``train_fail`` at the correct flip (codes 30 and 31) instead of ``train_done`` at ``dly_ac`` 30.
Five consecutive samples always hold exactly one of the wrong ones, so all 32 votes are 4 to 1. Every
majority is right, but no vote is unanimous, and the check takes more than half split votes for a CAL_RES
that is noise. Random errors between the 5 % and 50 % that the check was tuned on behave alike: the twin
study (``python3 -m ratetrio.logic --noise-trials 2000``) fails 246 of 2000 runs at 10 % and 1924 at 20 %.

No fix is made here. The check is part of the training sequence fixed between the parts of the lane, and
the case is kept as it is, so it stands as a listed miss. A fix needs a change of the sequence, for example
a check that counts only close votes (3 to 2) or uses a larger share, weighed against how many 50 % runs it
still catches.
