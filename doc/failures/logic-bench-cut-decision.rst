A decision cut short by the time-out stopped the logic bench
============================================================

The first whole run of the bench with the new training cases ended with ``logic: samples of a decision must
be 0 or 1, got []`` and printed no figures. The time-out case ends training in the middle of a decision, and
the job recorded that decision from its ``go`` with no samples taken, which the count of close votes could
not read.

The testbench now flags each decision once ``trio_decide`` has decided, and the job drops a last decision
that was not, one cycle after training ends so that the flag has settled. The time-out case records its 7
finished decisions.
