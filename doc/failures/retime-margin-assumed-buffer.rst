Retime hold edges placed from an assumed clock delay
====================================================

``benches/retime_margin.sp`` placed the data edges of its setup and hold flip-flops around the second rise
of ``ck_c``, which it took as the source edge plus a fixed buffer delay of 118 ps. The deck had been written
for fewer clock pins on ``ck_c``. With twelve retimes on it, ``ck_c`` rose 52 ps later at tt, so every hold
edge fell before the clock, no flip-flop kept its one, and the deck printed its starting value of 1 ps as
the hold. At ss and ff the error would have been larger again, because the buffer delay grows with the
corner.

The deck now runs 2.6 ns at code 0 first, measures the second rise of ``ck_c`` at the flip-flops, and places
the data edges from it with ``alter`` on the sources. It prints whether the widest offset passed and the
narrowest failed, so a requirement outside the offsets shows as unresolved.
