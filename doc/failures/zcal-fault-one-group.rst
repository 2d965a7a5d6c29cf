A replica slip in one group stayed inside the limit
===================================================

The first planted replica fault drew only the 64-unit group of the pull-up replica against R_ext
with 14.43 um resistors instead of 11.43 um. That group's legs were 20 % weaker, the loop stored 90
instead of 81 at tt and 102 instead of 93 at ss, and the calibrated driver read 45.5 Ohm at tt and
46.6 Ohm at ss, which still passes the 45 Ohm limit. The fault now carries the wrong length in all
seven groups of that replica, as a length entered once and copied along the array would, and the
driver reads 43.1 Ohm at tt, 44.0 Ohm at ss and 42.7 Ohm at ff (bench ``driver``, schematic), so
``zout_pullup`` and ``zout_pulldown`` fail at every corner.
