Unit leg current read with the wrong sign
=========================================

The first replica model took the pull-up current as ``-i(vup)`` and read ngspice's printed table as
three columns. The print also carries the sweep column, so no point was read, and once it was, every
pull-up current was negative and the model refused the table because current must rise with
voltage. The current through the fixture source is now taken with the sign that makes a conducting
leg positive on both sides (``i(vup)`` and ``-i(vdown)``), and the reader takes four columns. The
model gives 7998 Ohm on both sides at 0.45 V at tt, against 8.0 kOhm in the driver document.
