Retime clock-to-output was 97 and 129 ps
========================================

The first retime used minimum keepers, a 1.26/0.84 µm local clock inverter and a 3/1.5 µm output inverter,
and took 97 ps to a rising and 129 ps to a falling ``q`` at tt. A falling ``q`` waits for ``s1`` to rise
through the slave nfet, whose pfet partner opens only after the local clock inverter. A wider clock inverter
(4/2 µm), a stronger master inverter and slave gate, and an output inverter with equal pfet and nfet widths,
which switches as soon as ``s1`` passes about 0.8 V, brought it to 69 and 80 ps. The wider master gate
that setup needed later loads the clock more, and the final figures are 77 and 87 ps.
