E and O pulses on main were 437 and 272 ps wide
===============================================

With ``ckdb`` one inverter from ``h2`` and ``ckdl`` two, ``ckdb`` led by 55 ps and both transmission gates of a
multiplexer conducted together, so each output edge came early or late with the data. The weak latch inverters
that fed the multiplexers also dipped through vdd/2 when the multiplexer node was connected, and the inverter on
E was too weak for the larger main multiplexer. ``ckdb`` now has a weak driver and a cross-coupled pair that
holds it until ``ckdl`` switches (skew below 15 ps), the multiplexers are fed by their own inverters (6/2.4 µm
for main), and the widths are 362 and 396 ps.
