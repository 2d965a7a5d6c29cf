The noise check fails training on one wrong sample in every vote
=================================================================

After the noise check was first added to training, the logic bench's case with one wrong CAL_RES sample in
every five ended in ``train_fail`` at the correct flip (codes 30 and 31) instead of ``train_done`` at
``dly_ac`` 30. Five consecutive samples always hold exactly one of the wrong ones, so all 32 votes are 4 to
1. Every majority is right, but no vote is unanimous, and that check took more than half of the votes not
being unanimous for a CAL_RES that is noise. Random errors between 5 % and 50 % behaved alike: the twin
study (``python3 -m ratetrio.logic --noise-trials 2000``) failed 246 of 2000 runs at 10 % and 1924 at 20 %.

The training sequence now counts only close votes, won by a single sample (3 to 2 of five), and fails at
the confirmed flip when more than a quarter of all decisions were close. A 4 to 1 vote is a reliable
majority and no longer counts. In the logic bench the case ends in ``train_done`` at ``dly_ac`` 30 with none
of its 32 votes close, and the bench prints ``failures = 0``. The twin study now fails 16 runs at 10 % and
967 at 20 %, where a vote is close with a probability just above a quarter.
