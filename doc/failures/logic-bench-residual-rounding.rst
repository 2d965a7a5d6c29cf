A residual of exactly one step failed the matched-board cases
=============================================================

The detector noise cases with B on A failed 9 of 20 trainings at tt and at ff, all stored at code 1 of
``dly_b``. Both lines share one delay table there, so the clean residual at ``dly_b`` 1 is the step into code 1
itself, and the quotient of the two came out a hair above 1. At ss it happened to round the other way.

The residual is now taken as within one step up to 1e-9 of a step, and all three cases pass.
