Output driver
=============

Each wire is driven by two halves of identical unit legs. Half U follows the up rail and half D
the inverted down rail, so a wire is high when both halves pull up, low when both pull down and
at mid level when half U pulls down while half D pulls up. Every unit leg is one ``sst_seg`` with
its own ``predrv``. A half holds a main array of binary groups 1 to 64 and a post array of groups
1 to 16, each group being one ``predrv`` and one ``sst_seg`` instance at the same multiplicity
``m``. About 80 enabled units give the 100 Ohm of a half at tt, and the two halves in parallel give
the wire's 50 Ohm.

Unit leg
--------

``sst_seg`` is a pull-up pfet in series with a poly resistor from ``vdd`` to ``out`` and a poly
resistor in series with a pull-down nfet from ``out`` to ``vss``. The resistors sit on the pad
side, so the transistors see a fraction of any pad event and the leg stays close to linear.

=======  =========  ==========================================
Port     Direction  Function
=======  =========  ==========================================
g_pu     in         pull-up gate, leg pulls up while low
g_pd     in         pull-down gate, leg pulls down while high
out      inout      leg output, joined to the pad bus
vdd      inout      supply
vss      inout      ground
=======  =========  ==========================================

======  ======================  =======================  ================================
Device  Model                   Size (um)                Share of the leg at tt
======  ======================  =======================  ================================
M1      pfet_01v8               W 2, L 0.15              26 %
R1      res_high_po             W 0.69, L 11.43          74 %
R2      res_high_po             W 0.69, L 11.65          75 %
M2      nfet_01v8               W 0.6, L 0.15            25 %
======  ======================  =======================  ================================

Each side reads 8.0 kOhm at tt with 0.45 V across it, which is the pull-up at ``out`` = 1.35 V
and the pull-down at ``out`` = 0.45 V, as in the high and low wire states. The two sides differ by
0.01 %. We use ``res_high_po`` because the kit's ``res_xhigh_po`` model has a voltage term that
goes negative beyond about 30 V, and an array of legs found that false operating point. The
high-resistance poly has no such term and matches better, with a mismatch coefficient of 2.1 %
against 4.6 % for one square micron in the kit's models.

The leg resistance sets the code that calibration must find. The table gives the units needed for
100 Ohm per half, all inside the code range of 56 to 112.

==========================  =======  ======  ==============  ================  =================
Corner                      vdd (V)  T (°C)  Pull-up (kOhm)  Pull-down (kOhm)  Units, up / down
==========================  =======  ======  ==============  ================  =================
tt                          1.80     27      8.00            8.00              80.0 / 80.0
ss                          1.71     85      8.45            8.94              84.5 / 89.4
ff                          1.89     −20     7.70            7.47              77.0 / 74.7
ss, high resistor corner    1.71     85      9.26            9.76              92.6 / 97.6
ff, low resistor corner     1.89     −20     6.85            6.60              68.5 / 66.0
==========================  =======  ======  ==============  ================  =================

These figures are from the schematic, from the operating-point part of
``benches/driver_levels.sp`` (``unit_up_ohm``, ``unit_down_ohm``) run with the kit's ``tt``,
``ss`` and ``ff`` libraries. The last two rows take the kit's high and low resistor parameters with
the ``ss`` and ``ff`` transistors (and the matching capacitor parameters), which is how the
sign-off corners are defined.

Pre-driver
----------

``predrv`` drives one unit leg. With ``d = main and not post`` it makes ``g_pu = not (d and en_pu)``
and ``g_pd = (not d) and en_pd``. A unit with both enables low holds its leg off on both sides.

=======  =========  ==========================================
Port     Direction  Function
=======  =========  ==========================================
main     in         data, counts as ``d``
post     in         data, counts as ``not d``
en_pu    in         pull-up enable, code bit
en_pd    in         pull-down enable, code bit
g_pu     out        to the leg's ``g_pu``
g_pd     out        to the leg's ``g_pd``
vdd      inout      supply
vss      inout      ground
=======  =========  ==========================================

The four uses in a wire differ only in which pin carries the data and what the other is tied to.

==========================  ============  ============  ================
Use                         ``main``      ``post``      ``d``
==========================  ============  ============  ================
half U, main array (1..64)  up_main       vss           up_main
half U, post array (1..16)  vdd           up_post       not up_post
half D, main array (1..64)  vdd           dn_main       not dn_main
half D, post array (1..16)  dn_post       vss           dn_post
==========================  ============  ============  ================

Half D's main array is driven on its ``post`` pins, so both pins must load their rail equally and
reach the gates at the same time. Each pin goes into the same minimum inverter (nfet 0.42 um, pfet
0.9 um), which puts 1.68 fF on either rail per unit. The main side then has a second inverter and
the post side an always-on pass gate, and both meet in a small NAND with two stacks in opposite
order, so neither input is favoured whichever one is tied. An inverter restores ``d``, and a NAND
with ``en_pu`` and a NOR with the inverted ``en_pd`` drive the leg's gates. The output stages use
``nfet_01v8_lvt``. The width of the main side's second inverter sets the match between the two
pins. Each gate output carries 0.5 fF of estimated wire to its leg.

Figures at tt
-------------

All figures are from the schematic, from ``benches/driver_levels.sp`` at tt (1.8 V, 27 °C) with the
netlists of ``make netlists``. The bench builds three wires as in the lane, codes 80 on the main
arrays and 0 on the post arrays unless stated, into the far-end load of 200 fF per pad and 50 Ohm
to a common star node, with no channel. Each rail is fed from a 500 Ohm source with 40 ps edges
through a two-inverter stand-in for the output stage of ``delay_mux``, four times wider on the main
rails than on the post rails. Impedance is the slope between two operating points 1 mA apart.

===============================================  ==========  ==============================
Figure                                           Value       Printed as
===============================================  ==========  ==============================
pull-up output impedance, one wire               50.7 Ohm    ``zout_up_ohm``
pull-down output impedance, one wire             50.9 Ohm    ``zout_down_ohm``
high level (A high, B low, C mid)                1.350 V     ``level_high_v``
mid level                                        0.900 V     ``level_mid_v``
low level                                        0.450 V     ``level_low_v``
mid level error, share of swing                  0.03 %      ``mid_error_pct``
supply current, DC in that state                 17.8 mA     ``supply_current_ma``
supply power, DC in that state                   32.1 mW     ``power_mw``
pad fall time, 20 to 80 %                        79 ps       ``edge_fall_ps``
de-emphasis, N = 80, P = 10 (ideal 2.50 dB)      2.49 dB     ``deemph_db_p10``
de-emphasis, N = 80, P = 20 (ideal 6.02 dB)      6.02 dB     ``deemph_db_p20``
post step after main step, P = 10                396 ps      ``post_delay_ps_p10``
post step after main step, P = 20                397 ps      ``post_delay_ps_p20``
pre-driver delay, pin to gate                    177 ps      ``predrv_delay_ps``
pre-driver, main pin against post pin            0.9 ps      ``predrv_main_post_skew_ps``
pre-driver, ``g_pu`` against ``g_pd``            1.2 ps      ``predrv_pu_pd_skew_ps``
pre-driver input, ``main`` and ``post``          1.68 fF     ``predrv_cin_main_ff``
half U against half D gates, wire A fall         12.6 ps     ``half_u_d_skew_ps``
===============================================  ==========  ==============================

De-emphasis is 20·log10 of the peak difference of wires A and B in the first UI after an edge over
the difference late in a run of equal bits. The post step is timed from the main step, each at its
own half height, and one UI (400 ps) later shows that the post arrays act on the previous bit. The
pre-driver rows come from single units driven straight from the 500 Ohm sources, with the main pin
falling while the post pin rises and the reverse. In the arrays the stand-in rail buffers add
6.5 ps between ``up_main`` and ``dn_main`` (``rail_u_d_skew_ps``), which is part of the 12.6 ps
between the halves.

The bench takes about 15 minutes at tt on one core, most of it in the three transient runs.

Corners
-------

The same deck was run at the sign-off corners, ss with high resistor and capacitor parameters at
1.71 V and 85 °C and ff with low ones at 1.89 V and −20 °C, up to and including its first transient
(the de-emphasis runs were left out). The codes stay at 80, so the impedance rows show the driver
before calibration. The figures are from the schematic.

=============================================  ===========  ===========  ===========
Figure                                         ss           tt           ff
=============================================  ===========  ===========  ===========
output impedance at code 80, up / down (Ohm)   58.8 / 63.1  50.7 / 50.9  43.5 / 41.7
pad fall time, 20 to 80 % (ps)                 103          79           60
pre-driver delay (ps)                          238          177          140
pre-driver, main pin against post pin (ps)     10.0         0.9          3.7
pre-driver, ``g_pu`` against ``g_pd`` (ps)     1.1          1.2          2.2
pre-driver input per pin (fF)                  1.66         1.68         1.71
half U against half D gates (ps)               29.3         12.6         3.0
of which the stand-in rail buffers (ps)        11.4         6.5          3.3
=============================================  ===========  ===========  ===========

The two pre-driver pins are matched at tt. At ss the post pin reaches the gates 10 ps after the
main pin on the rising gate edge, because the pass gate and the main side's second inverter do not
track over the corners. A standard-Vt nfet in the pass gate drifted as far in simulation. The skew
between the halves shows up as a short step toward mid level during a high to low transition.
