Training fails a matched board, and a wrong first direction ends in success
===========================================================================

With B within a few ps of A the crossing lies next to code 0, so training takes only three or four
decisions, and the votes near the crossing are close by nature. The sequence failed training when more than
a quarter of all its decisions were close, so one close vote among three or four ended a matched board in
``train_fail`` (R5-1). The first decision, which picks the line to step, was never checked either. A wrong
one stepped the line that needs no delay, flipped at code 1, was confirmed at code 2 and stored a code with
the whole skew left (R5-2).

The new cases of the logic bench were run with the training RTL of main before the change (``trio_train``
and ``trio_decide``, everything else as at commit 01585a5). Every detector noise case
missed, 2 to 14 of its 20 trainings each and 86 of the 300 in all, 85 of them in ``train_fail``. The inverted
first decision stored ``dly_b`` 1 with 104 ps left. The error-rate runs gave 19 false successes at
10 % and 59 at 20 % (none and 5 on the wrong line), with 14 and 554 trainings in ``train_fail``. The 50 % case
ended in ``train_fail`` there as well, and it failed only because the new twin decides otherwise, as did the
cases with one wrong sample in five and with 5 % errors.

A flip is now accepted only when two codes in a row win firmly in the new sign, close votes are judged only
on the decisions before the crossing and only once there are six of them, and code 0 is decided again after
a flip at code 1, where a firm opposite result restarts training once the other way. On the same bench every
case passes. The price is at high error rates: at 20 % the error-rate runs end in ``train_fail`` 85 times
instead of 554, but give 198 false successes, 28 of them on the wrong line. Those 28 are runs whose first
decision was wrong and whose code 0 did not read firmly the other way, or whose flip at code 1 was broken and
found again at code 2 to 5, which is not rechecked. The old sequence caught most of them with the close-vote
rule that failed the matched boards.

The refinements in ``doc/failures/logic-flip-moved-up.rst`` then took the false successes at 20 % to 24, 5 of
them on the wrong line, with 106 trainings in ``train_fail`` (commit 8eaece7).
