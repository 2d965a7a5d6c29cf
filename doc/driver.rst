Output driver
=============

Each wire is driven by two halves of identical unit slices. Half U follows the up rail and half D
the inverted down rail, so a wire is high when both halves pull up, low when both pull down and
at mid level when half U pulls down while half D pulls up. A half holds a main array of binary
groups 1 to 64 and a post array of groups 1 to 16. Every group is one ``sst_seg`` instance whose
parameter ``units`` is its weight, and every array has one data pre-driver, ``predrv``, that fans
out to all of its groups. Each group gates that data with its own pull-up and pull-down enables
(the code bits), so the gates of a disabled group stay at the rails and its leg stays off. About
80 enabled units give the 100 Ohm of a half at tt, and the two halves in parallel give the wire's
50 Ohm.

An earlier version gave every group its own 26-transistor pre-driver with the enable gates in it. All of
those switched with the rail whether their group was enabled or not, and they made up most of the
driver's device instances. The table counts kit device instances (transistors, poly resistors and pad
diodes) after flattening, with ``units`` and ``m`` adding none, as ``wire_drv_devices`` of bench
``deemph`` prints it. The earlier figures were counted the same way on the earlier netlists, and the
lane figures on the deck that bench ``lane`` wrote at tt. Both lane figures are with the first delay
line. With the NAND delay lines and their replica the lane holds 4080 instances, of which the three
drivers are still 1254 (clean-clone run of commit ad88fb6).

==================================  ===========  ===========
Device instances                    Earlier      Now
==================================  ===========  ===========
one ``wire_drv``                    722          418
transistor lane, first delay line   4412         3500
==================================  ===========  ===========

Unit slice
----------

``sst_seg`` is a pull-up pfet in series with a poly resistor from ``vdd`` to ``out`` and a poly
resistor in series with a pull-down nfet from ``out`` to ``vss``, with the gates that enable each
side. A NAND of ``d`` and ``en_pu`` drives the pfet and a NOR of ``d`` and the inverted ``en_pd``
drives the nfet. The resistors sit on the pad side, so the transistors see a fraction of any pad
event and the leg stays close to linear. The gates use ``nfet_01v8`` and ``pfet_01v8`` only.

The slice's parameter ``units`` (1 unless given) weights the whole slice, so the gates scale with the
leg they drive. Every kit device inside takes it as its ``mult``, and the estimated wire capacitors as
their ``m``. The kit divides a device's mismatch by the square root of its ``mult``, so a group of 64
units is drawn as one device of 64 times the area, as in ``zcal``'s replica groups. A plain ``m`` on
the ``sst_seg`` instance gives the same nominal currents but leaves ``mult`` at 1, and the kit would draw
every group with the sigma of a single leg (R5-10). xschem writes no parameters on the ``.subckt`` line
of a netlisted schematic, so ``make netlists`` adds ``units=1`` after it.

=======  =========  ==========================================
Port     Direction  Function
=======  =========  ==========================================
d        in         data, 1 pulls up and 0 pulls down
en_pu    in         pull-up enable, code bit
en_pd    in         pull-down enable, code bit
out      inout      leg output, joined to the pad bus
vdd      inout      supply
vss      inout      ground
units    parameter  weight of the group in unit slices
=======  =========  ==========================================

======  ======================  =================  ==========================================
Device  Model                   Size (um)          Use
======  ======================  =================  ==========================================
M1      pfet_01v8               W 2, L 0.15        pull-up, 26 % of the leg at tt
R1      res_high_po             W 0.69, L 11.43    pull-up, 74 % of the leg
R2      res_high_po             W 0.69, L 11.65    pull-down, 75 % of the leg
M2      nfet_01v8               W 0.6, L 0.15      pull-down, 25 % of the leg at tt
M3, M4  pfet_01v8               W 1.2              NAND, ``d`` and ``en_pu``
M5, M6  nfet_01v8               W 1.0              NAND stack, ``d`` next to the output
M7, M8  pfet_01v8               W 1.1              NOR stack, ``d`` next to the output
M9,     nfet_01v8               W 0.5              NOR, ``d`` and inverted ``en_pd``
M10
M11,    pfet_01v8, nfet_01v8    W 0.42             static inverter of ``en_pd``
M12
======  ======================  =================  ==========================================

The leg itself is unchanged. Each side reads 8.0 kOhm at tt with 0.45 V across it, which is the
pull-up at ``out`` = 1.35 V and the pull-down at ``out`` = 0.45 V, as in the high and low wire
states. We use ``res_high_po`` because the kit's ``res_xhigh_po`` model has a voltage term that
goes negative beyond about 30 V, and an array of legs found that false operating point. The
high-resistance poly has no such term and matches better, with a mismatch coefficient of 2.1 %
against 4.6 % for one square micron in the kit's models.

In a disabled slice the enable transistor at the rail end of each stack is off and the other one
holds the gate, so ``d`` can only couple into the gate through the NAND's and NOR's own overlap
capacitance. The stack nodes charge once and then stay, because ``d`` sits next to the output.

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
``benches/driver_levels.sp`` (``unit_up_ohm``, ``unit_down_ohm``) with the kit's ``tt``, ``ss`` and
``ff`` libraries, run at commit aed1eff on the leg before its enable gates were added. The leg's devices
did not change, and the rerun at tt with the gated slice (commit 972ca28) reads 8.00 kOhm on both sides
again. The ss and ff rows were not run again on the gated slice. The last two rows take
the kit's high and low resistor parameters with the ``ss`` and ``ff`` transistors (and the matching
capacitor parameters), which is how the sign-off corners are defined.

Pre-driver
----------

``predrv`` makes ``d = main and not post`` and drives the data input of every slice of its array.
It is sized for a post array (31 units and 15 fF of estimated wire), and each main array takes four
of them in parallel (``m=4``) for its 127 units, so every pre-driver of a wire carries about the
same load.

=======  =========  ==========================================
Port     Direction  Function
=======  =========  ==========================================
main     in         data, counts as ``d``
post     in         data, counts as ``not d``
d        out        to the ``d`` input of every slice of the array
vdd      inout      supply
vss      inout      ground
=======  =========  ==========================================

The four uses in a wire differ only in which pin carries the data and what the other is tied to.

==========================  ============  ============  ================  ====
Use                         ``main``      ``post``      ``d``             m
==========================  ============  ============  ================  ====
half U, main array (1..64)  up_main       vss           up_main           4
half U, post array (1..16)  vdd           up_post       not up_post       1
half D, main array (1..64)  vdd           dn_main       not dn_main       4
half D, post array (1..16)  dn_post       vss           dn_post           1
==========================  ============  ============  ================  ====

Half D's main array is driven on its ``post`` pins, so both pins must load their rail equally and
reach ``d`` at the same time. Each pin goes into the same minimum inverter (nfet 0.42 um, pfet
0.9 um). The main side then has a second inverter and the post side an always-on pass gate, and
both meet in a small NAND with two stacks in opposite order, so neither input is favoured whichever
one is tied. Three inverters then taper up to the slices (nfet 0.55, 1.5 and 5 um of
``nfet_01v8_lvt``, pfet 1.1, 3.4 and 11 um). A rail now carries one pre-driver input per array,
1.7 fF on a post rail and 6.7 fF on a main rail, where it used to carry one per group of 127 units.

Figures at tt
-------------

All figures in this section are from the schematic, from ``benches/driver_levels.sp`` at tt
(1.8 V, 27 °C) with the netlists of ``make netlists``, run on the deck and the driver of commit
972ca28. The deck ran again on this branch before merge, after the groups' weights moved into the kit
devices' ``mult``, and gave every figure of the table to its printed digits in 2870 CPU seconds. The
bench builds three wires from ``spice/wire_drv.spice`` as in the lane, codes 80 on the main arrays
and 0 on the post arrays unless stated, into the far-end load of 200 fF per pad and 50 Ohm to a common star node, with no
channel. Each rail is fed from a 500 Ohm source with 40 ps edges through a two-inverter stand-in for
the output stage of ``delay_mux``, four times wider on the main rails than on the post rails.
Impedance is the slope between two operating points 1 mA apart. Levels, impedance and supply
current are DC operating points, the rest comes from transients.

===============================================  ==========  ===============================
Figure                                           Value       Printed as
===============================================  ==========  ===============================
pull-up output impedance, one wire               51.2 Ohm    ``zout_up_ohm``
pull-down output impedance, one wire             51.4 Ohm    ``zout_down_ohm``
high level (A high, B low, C mid)                1.347 V     ``level_high_v``
mid level                                        0.899 V     ``level_mid_v``
low level                                        0.452 V     ``level_low_v``
mid level error, share of swing                  0.03 %      ``mid_error_pct``
supply current, DC in that state                 17.8 mA     ``supply_current_ma``
supply power, DC in that state                   32.1 mW     ``power_mw``
pad fall time, 20 to 80 %                        77 ps       ``edge_fall_ps``
pad rise time, 20 to 80 %                        81 ps       ``edge_rise_ps``
pre-driver energy, one edge of A and B           6.4 pJ      ``predrv_energy_pj``
disabled group, largest gate movement            61 mV       ``disabled_gate_swing_mv``
disabled group of 64 units, supply power         72 uW       ``disabled_group_power_uw``
disabled group of 64 units, peak leg current     13 uA       ``disabled_group_leg_ua``
de-emphasis, N = 80, P = 10 (ideal 2.50 dB)      2.45 dB     ``deemph_db_p10``
de-emphasis, N = 80, P = 20 (ideal 6.02 dB)      5.97 dB     ``deemph_db_p20``
post step after main step, P = 10                396 ps      ``post_delay_ps_p10``
post step after main step, P = 20                406 ps      ``post_delay_ps_p20``
pre-driver delay, pin to ``d``                   301 ps      ``predrv_delay_ps``
pre-driver, main pin against post pin            0.9 ps      ``predrv_main_post_skew_ps``
pre-driver ``d`` edge into 31 units, 20 to 80 %  80 ps       ``predrv_edge_ps``
slice delay, ``d`` to leg gate                   59 ps       ``slice_delay_ps``
slice, ``g_pu`` against ``g_pd``                 1.6 ps      ``slice_pu_pd_skew_ps``
pre-driver input, ``main`` and ``post``          1.68 fF     ``predrv_cin_main_ff``
half U against half D gates, wire A fall         8.6 ps      ``half_u_d_skew_ps``
===============================================  ==========  ===============================

The pre-driver rows come from two pre-drivers of their own, each driving a full post array of 31
enabled units (one ``sst_seg`` at ``units=31``), with the main pin falling while the post pin rises and
the reverse. De-emphasis is 20·log10 of the peak difference of wires A and B in the first UI after an
edge over the difference late in a run of equal bits. The post step is timed from the main step, each
at its own half height, and one UI (400 ps) later shows that the post arrays act on the previous bit.
The stand-in rail buffers add 5.4 ps between ``up_main`` and ``dn_main`` (``rail_u_d_skew_ps``), which
is part of the 8.6 ps between the halves.

The bench took 53 CPU minutes at tt, most of it in the two de-emphasis transients, on a machine
that was running about eight simulations on eight cores. Its last line prints the total analysis time.

Code 80 leaves the groups of 1, 2, 4, 8 and 32 units disabled in every array. The disabled-group
rows take the gates of two such groups in wire A while its data switches, and a separate group of
64 disabled units with its own supply, fed by its own pre-driver with switching data. The gate of a
disabled pull-up pfet dips by up to 61 mV below ``vdd`` through the overlap capacitance of the NAND's
data transistors, which leaves the pfet far from conduction. What the disabled group draws is the
charge that restores those gates, 72 uW for 64 units with three data edges in 7.7 ns, and its leg
carries at most 13 uA while those gates move.

De-emphasis settings
--------------------

Bench ``deemph`` (``python3 -m ratetrio.deemph``) measures every post setting that the logic can
choose at two codes. It drives three ``wire_drv`` instances with static rail levels through 500 Ohm
into the far end's 50 Ohm star, wire A high, wire B low and wire C at mid (state +x). For each
setting it solves two DC operating points. In the steady one the post rails repeat the main rails,
as in a run of equal symbols. In the transition one they carry the opposite level, as in the first
UI after a change. DC operating points are enough here because the figures are levels.
De-emphasis is 20·log10 of the transition swing over the steady swing, each taken from wire C's
level in the same operating point, for wire A's high and wire B's low level. The figures take the
worse of the two wires.

The code N = 56 is the lowest the impedance loop may return, where steps are coarsest. P runs from
0 up to the logic's clamp (N − 2P ≥ 11 and P ≤ 31, control logic notes, section De-emphasis presets),
so up to 22 at N = 56 and up to 31 at N = 80. The main arrays get N − P units and the post arrays P, for
the pull-up and the pull-down alike.

The figures below are from the schematic, bench ``deemph`` at tt through
``signoff sim signoff/ratetrio.toml deemph --corner tt`` (110 operating points, 189 CPU seconds), in
the run recorded in commit 972ca28. The clean-clone run of commit ad88fb6 gave the same figures at
N = 56 (0.00, 13.31 and 1.34 dB), with one ngspice process a code, in 134 CPU seconds and 925 MB.
Its N = 80 figures are not recorded. On this branch before merge the bench ran once before and once
after the groups' weights moved into the kit devices' ``mult`` (section Unit slice), in 153 and 144 CPU
seconds. Both runs gave the figures of the table at both codes, and their ``deemph_table.csv`` files are
identical.

=============================================  ===========  ===========  ==========================
Figure                                         N = 56       N = 80       Printed as (N = 56)
=============================================  ===========  ===========  ==========================
settings, P from 0 to                          22           31           ``deemph_max_post``
de-emphasis with the tap off (dB)              0.000        0.000        ``deemph_off_db``
de-emphasis at the largest P (dB)              13.31        12.85        ``deemph_max_db``
ideal at the largest P (dB)                    13.38        12.96
largest step between adjacent P (dB)           1.34         0.91         ``deemph_step_db``
where the largest step is                      P 21 to 22   P 30 to 31
=============================================  ===========  ===========  ==========================

The specification's limits are at most 0.5 dB with the tap off, at least 6 dB at the top and steps
of at most 1.5 dB, at tt. The N = 80 figures are printed with the suffix ``_n80``. With the tap off
the steady and transition levels agree to all ten printed digits, because a disabled post group
holds its leg gates at the rails whatever its data.

The ideal figure is −20·log10(1 − 2P/N). The measured levels fall short of it by at most 0.07 dB at
N = 56 and 0.10 dB at N = 80, at the top settings, because the leg is not perfectly linear. Bench
``deemph`` also writes every setting's levels to ``deemph_table.csv`` in its run folder.

Lane
----

The whole transistor lane carries this driver at tt, ss and ff in bench ``lane``. The figures below are
from the clean-clone run of commit ad88fb6, with the NAND delay lines, the driver codes that the logic's
impedance loop found on the replica model (main 64 up and 65 down, post 16, at tt) and the delay codes
that it trained on the model. Every block is a schematic. The lane carried about 131 PRBS7 symbols a corner,
which proves no low error rate.

====================================================  ========  ========  ========  ======================
Figure                                                tt        ss        ff        Printed as
====================================================  ========  ========  ========  ======================
symbol errors                                         0         0         0         ``symbol_errors``
symbols compared                                      131       131       132       ``symbols_checked``
inner eye height, worst far-end pair (mV)             331       298       344       ``eye_height_mv``
inner eye width, worst far-end pair (UI)              0.73      0.75      0.70      ``eye_width_ui``
residual skew at the far-end pads (ps)                4.2       2.4       2.9       ``skew_ps``
lane power with PRBS (mW)                             78.8      72.7      85.9      ``power_mw``
of which ser5 and retimes (mW)                        3.5                           ``power_ser_mw``
of which delay lines and replica (mW)                 15.2                          ``power_dly_mw``
of which pre-drivers (mW)                             13.0                          ``power_pre_mw``
of which slices and pads (mW)                         45.8                          ``power_out_mw``
of which clock buffer (mW)                            1.3                           ``power_ck_mw``
CPU time of the transistor lane (s)                   1540      1185      1601      ``lane_cpu_s``
peak memory of the lane's ngspice (MB)                3015      3014      3015
====================================================  ========  ========  ========  ======================

The split by supply group is recorded at tt only. The slices' own enable gates draw from the slice supply,
so their switching is counted with the slices and pads. The first lane, with a pre-driver per group and the
first delay line, drew 95.5 mW at tt (clean-clone run of commit 735e680), and the same lane with the shared
pre-driver drew 73.6 mW (``signoff sim`` at tt with first-cut driver codes, recorded in commit 972ca28), so
the shared pre-driver took about 22 mW off. The peak memory is the kernel's high-water mark of the lane's
ngspice process, and it stays within the project's budget of 3.5 GB a corner. The lane notes give the cost of
each step that brought it there.

The eye rows are met on the schematic only. The specification states them with the delay line and mux drawn
and extracted, so they stay open until that block is drawn.

Corners
-------

The driver's impedance and mid level at tt, ss and ff and over 20 mismatch samples come from bench
``driver`` (impedance calibration notes), and its levels at every post setting from bench ``deemph`` at tt.
After the groups' weights moved from ``m`` on the instance into the kit devices' ``mult``, bench
``driver`` gave the codes, impedances and mid-level errors of the impedance calibration notes at tt, ss
and ff to every printed digit, and at tt the same pad levels and test currents to six digits as a run
just before the change (runs of this branch before merge). The instance counts did not change either,
418 devices a wire and 1257 in the bench's three wires.
``benches/driver_levels.sp`` has run at tt only with the gated slice and the shared pre-driver, so its edge,
pre-driver and disabled-group figures at ss and ff have not been run. The crossed corners of bench
``driver`` and bench ``deemph`` are in the crossed-corner notes.
