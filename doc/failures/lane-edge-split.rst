Wires rise later than they fall
===============================

Taken at the worse edge, the lane's residual skew is 19.1 ps at tt and 24.0 ps at ss, over the limit of
15 ps, and 9.2 ps at ff (rising-only skew each time). The averaged figure that the row read before was 4.2, 2.4
and 2.9 ps. These are the lane waveforms of the clean-clone run of commit 0aa20bb read again with today's
measurement; the lane was not simulated again.

Each wire's timing from the PRBS edges gives the cause. At the far-end pads every wire's rising transitions
arrive 27 to 32 ps after its falling ones at tt, 42 to 48 ps at ss and 11 to 14 ps at ff, on A and C at their
trained code as on B at code 0. At the near-end pads of the same runs the split is 10 to 16 ps at tt, 16 to
29 ps at ss and 1 to 8 ps at ff, so it starts in the driver or before it and grows in the channel. In the
toggle, B rises while A falls, so the rising BC-to-CA crossings carry the split one way and the falling ones
the other. The averaged detector cancels it, which is why training and the averaged figure did not show it.
The model has one pulse response per wire, rising and falling alike, and does not show it either.

The fix is not made yet. The driver's pull-up and pull-down edges (pre-driver, slices and pad) have to be
brought together, and then the model needs a rising and a falling response per wire to follow. The lane
prints each wire's rising and falling timing, so the split can be followed. The row stays in the pending
list until then.
