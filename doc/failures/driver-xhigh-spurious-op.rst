Leg array settled at 31.7 V in the operating point
==================================================

The first unit leg used ``res_xhigh_po``. With 16 legs pulling down into 500 Ohm, the operating
point came out at 31.7 V on the output and 235 mA from a 1.8 V supply. The kit's ``res_xhigh_po``
model scales its body by a voltage term that turns negative beyond about 30 V across the resistor,
so a non-physical solution exists and the DC solve can find it. The legs now use ``res_high_po``,
whose kit model has no voltage term. Its corner spread over the unit leg is the same (6.6 to 9.8 kOhm).
