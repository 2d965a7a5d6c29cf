Bit 0 showed the previous word at the start of its window
=========================================================

In the first cut, bit 0 came from a flip-flop clocked on the ph3 rise, and the selector opened bit 0 on the same
edge. For about 120 ps after the ph3 rise the selector passed the old register value, so q carried a full-swing
pulse of the previous word's bit 0 whenever it differed from the new one, as a prototype run on one-hot words
showed. A centre-sampling flip-flop did not see it, but it cost valid time and supply noise.
We now read bit 0 from a latch that is transparent while ph3 is low and closed while it is high. Its output holds
the new bit 0 before the ph3 rise, so the selector can open on the phase edge with no race.
