Retime needed 75 to 95 ps of setup
==================================

After the master inverter was widened to 6/3 µm for a short clock-to-output, the 1.26/0.84 µm master gate
charged its input slowly, and a data edge 74 ps before the clock was not captured at tt. The master gate is
now 3/2 µm, and the flip-flop captures a data edge 61 ps before the clock, with a hold time below 0 ps.
