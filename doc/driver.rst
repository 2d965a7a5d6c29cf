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
of them in parallel for its 127 units, so every pre-driver of a wire carries about the same load. The
weight is the cell's parameter ``units``, passed to every kit device's ``mult`` and to its wire
capacitors (finding R6-5), so that a mismatch run draws the four in parallel as one device four times as
large rather than as one small device. In the clean-clone run of commit b7437a0 the driver's 20 mismatch samples
gave a worst mid-level error of 0.85 % with 49.9 to 51.9 and 48.3 to 54.2 Ohm, as in the run of bfbe914 before
the change, since the levels are set by the slices. Bench ``deemph`` gave 0.00, 13.31 and 1.34 dB as before, and
bench ``clockpath`` the pre-driver's halved sigma (clock path notes).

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
one is tied. The stacks are 0.53 um ``nfet_01v8_lvt``, wider than the rest of the NAND, because they set
how much later ``d`` rises than it falls (section Rising and falling edges). Three inverters then taper up to the slices (nfet 0.55, 1.5 and 5 um of
``nfet_01v8_lvt``, pfet 1.1, 3.4 and 11 um). A rail now carries one pre-driver input per array,
1.7 fF on a post rail and 6.7 fF on a main rail, where it used to carry one per group of 127 units.

Figures at tt
-------------

All figures in this section are from the schematic, from ``benches/driver_levels.sp`` at tt
(1.8 V, 27 °C) with the netlists of ``make netlists``, run on the deck and the driver of commit
972ca28. The deck ran again before the pre-driver's wider NAND stacks, after the groups' weights moved into
the kit devices' ``mult``, and gave every figure of the table to its printed digits in 2870 CPU seconds. It
has not been run with the wider stacks, so the pre-driver rows below are those of the narrower stacks. The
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

Rising and falling edges
------------------------

The lane's residual skew is taken at the worse edge, the larger of the rising-only and the falling-only
BC-to-CA delays of the toggle (finding R5-9). In the toggle B rises while A falls, so a wire that rises later
than it falls moves the rising skew one way and the falling skew the other, and the row sees half their
difference on top of their mean. Bench ``edges`` (``python3 -m ratetrio.edges --corner tt``, or ``make edges`` for the
three corners) shows one wire's rising against its falling transitions at both pads. It is a design bench
outside sign-off.

=================== ===========================================================================================
Part                In the bench
=================== ===========================================================================================
``ck_buf``          the whole block, branch A into wire A's line, 35 and 25 fF on branches B and C, as in bench
                    ``clockpath``
``delay_mux``       wire A's, at the code that the logic trained for A and C on the model in the clean-clone run
                    of commit 0aa20bb (25 at tt, 16 at ss, 43 at ff), and the four retimes on ``ckd``
wire A              ``spice/wire_drv.spice`` at the driver codes of the same run (main 64 up and 65 down with 16
                    post at tt, 73 and 77 with 19 and 20 at ss, 56 and 54 with 14 at ff)
wires B and C       the same driver with every rail held low, so at mid
channel             ``build/channel/trio_channel.spice``, B 100 ps late
far end             the pads, terminations and star of ``benches/far_end.spice``
=================== ===========================================================================================

The far end's receivers and phase detector are left out. With B and C both at mid the BC receiver sits at
its threshold, where the detector's 1 mV slicers made ngspice crawl. The retimes' data change every five
clock periods, and in each stretch the wire toggles on every ``ckd`` edge:

============= ====================================================================
Stretch       Wire A
============= ====================================================================
``mid``       mid, while the line settles
``full_even`` high on the even bits and low on the odd ones, the training toggle
``full_odd``  the same, high on the odd bits
``upper``     high on the even bits and mid on the odd ones (half U alone)
``lower``     mid on the even bits and low on the odd ones (half D alone)
============= ====================================================================

A transition is timed where the wave crosses half way between its extremes on either side, so that the
slow drift of the far end after a change of stretch does not move it. The first period of every stretch
and its last 1.25 periods are left out. A stretch's figure is the mean arrival of its rising transitions
less that of its falling ones, less half a period, so that it is positive when the wire rises late. In the
even toggle the wire rises after a falling ``ckd`` edge and falls after a rising one, and in the odd toggle
the other way round, so ``ckd``'s duty cycle and the mux's dependence on the clock edge add to one toggle
and take from the other. The mean of the two is the wire's own split (``split_near_ps``,
``split_far_ps``), and ``rail_parity_ps`` is what the rails add to the even toggle. The other stage
figures are differences of the nodes' splits over both toggles, in the wire's sense: the pre-driver of
half U (``up_main`` to ``d_um``) and of half D (``dn_main`` to ``d_dm``), the slices (the mean of
``d_um`` and ``d_dm`` to the pad) and the channel (pad to far end). With ``--toggle`` wire B runs on its
own ``delay_mux`` at code 0 and sends the opposite of A in the two full stretches, as in the training
toggle, and the bench prints the BC-to-CA delay of the rising and of the falling zero crossings of the two
pairs in each (``full_even_skew_rise_ps`` and the like), and the worse of the even toggle's two
(``skew_worse_ps``).

Before the change every wire rose 9.4, 13.3 and 4.6 ps later than it fell at the far-end pad at tt, ss and
ff. The pre-driver took 21 to 38 ps longer to a rising ``d`` than to a falling one, because its NAND pulled
down through two stacks of minimum lvt nfets, and the slices, whose NOR pulls up through a pfet stack, took
11 to 16 ps of it back. The NAND's stacks are now 0.53 µm instead of 0.42 µm (failure note on the
pre-driver rising later than it fell).

The figures below are from the schematic, bench ``edges`` at the trained codes, each pair before and after
the change. "Before" is the schematic of commit 7b497b8 and "after" this branch before merge.

============================================ ============= ============= ============= ======================
Figure (ps, before / after)                  tt            ss            ff            Printed as
============================================ ============= ============= ============= ======================
wire's own split, far-end pad                9.4 / 0.9     13.3 / −0.1   4.6 / −1.8    ``split_far_ps``
wire's own split, near-end pad               13.5 / 2.7    21.1 / 3.3    6.4 / −1.6    ``split_near_ps``
even toggle, far-end pad                     16.4 / 7.9    0.9 / −12.6   25.0 / 18.6   ``full_even_far_ps``
odd toggle, far-end pad                      2.4 / −6.0    25.8 / 12.5   −15.9 / −22.2 ``full_odd_far_ps``
high and mid, far-end pad                    20.9 / 12.9   9.8 / −2.5    26.5 / 20.7   ``upper_far_ps``
mid and low, far-end pad                     11.3 / 2.0    −6.7 / −21.6  21.8 / 14.7   ``lower_far_ps``
pre-driver of half U                         29.3 / 19.3   38.0 / 22.9   21.4 / 14.4   ``predrv_u_split_ps``
pre-driver of half D                         24.7 / 13.3   25.6 / 6.7    22.5 / 13.4   ``predrv_d_split_ps``
slices                                       −13.5 / −13.6 −10.6 / −11.5 −15.6 / −15.5 ``slice_split_ps``
channel                                      −4.1 / −1.8   −7.8 / −3.4   −1.9 / −0.2   ``channel_split_ps``
``ckd``, rising against falling edge         10.6          31.9          3.0           ``ckd_split_ps``
rails, added to the even toggle              10.5          −13.7         27.0          ``rail_parity_ps``
pre-driver power, wire A toggling (mW)       7.99 / 8.03   7.21 / 7.27   8.72 / 8.76   ``predrv_power_mw``
CPU time of the run (s), after               336           338           507           ``cpu_s``
============================================ ============= ============= ============= ======================

The pre-drivers now cancel the slices, and the wire's own split at the far end is within 2 ps at every
corner. What is left in a single toggle is the rails' parity term, −14 to 27 ps at A's code. It comes from
``ckd``'s duty cycle and from the mux, whose outputs are slower after one ``ckd`` edge than after the other
and add 18 to 30 ps to the even toggle (``rail_parity_ps`` plus ``ckd_split_ps``). It does not reach the
skew row as it is, because B toggles in the other parity, so the two wires' terms cancel as far as they
agree at their two codes. The training toggle shows what is left, before and after the change as above:

============================================ ============= ============= ============= ==========================
Training toggle, ``--toggle`` (ps)           tt            ss            ff            Printed as
============================================ ============= ============= ============= ==========================
rising BC-to-CA delay, before / after        18.8 / 3.4    25.2 / 0.1    8.6 / −2.4    ``full_even_skew_rise_ps``
falling BC-to-CA delay, before / after       −7.4 / 7.4    −16.8 / 8.6   −6.2 / 4.6    ``full_even_skew_fall_ps``
rising less falling, before / after          26.2 / −4.0   42.0 / −8.5   14.8 / −7.0
the worse of the two, before / after         18.8 / 7.4    25.2 / 8.6    8.6 / 4.6     ``skew_worse_ps``
CPU time of the run (s), after               496           454           609           ``cpu_s``
============================================ ============= ============= ============= ==========================

The lane of the clean-clone run of commit 0aa20bb gave +19.1 and −10.7 ps at tt, +24.0 and −19.2 ps at ss
and +9.2 and −3.4 ps at ff on its toggle words, read apart from its recorded waveforms, so rising less
falling was 29.8, 43.2 and 12.6 ps against the bench's 26.2, 42.0 and 14.8 ps before the change. The mean of
the two (``skew_mean_ps``) is the residual of training and depends on the codes and on the lane's clock
loads, which the bench copies only roughly. Half the difference adds to it at the worse edge, 2.0, 4.3 and
3.5 ps after the change, against 13.1, 21.0 and 7.4 ps before. With the lane's own means (4.2, 2.4 and
2.9 ps) that would put the row at about 6 to 7 ps at every corner. The lane has not been run again.

The difference is now negative at every corner, because in the toggle A runs the even parity at its code
and B the odd one at code 0, and their rails' parity terms do not cancel. Narrower stacks would centre it
with today's line and mux, at the cost of the wire's own split, and would then follow terms that the
balancing of the line and of the mux will change.

The figures above come from the branch of the change, whose delay line was the one before the balanced line.
On the balanced line (schematics of commit 3986f74, bench ``edges --toggle``) the wire's own split at the far-end
pad is −2.2, −2.0 and −7.7 ps at tt, ss and ff, ``ckd`` rises 7.2, 1.0 and 14.3 ps later than it falls, and
the rails add 10.8, 14.3 and 12.6 ps to the even toggle. The worse edge of the training toggle is 5.9, 3.9 and
9.8 ps. With the mux's local clocks changed (failure note on the mux parity) the rails' term is −1.0, −1.0 and
3.3 ps and the worse edge 5.5, 4.2 and 9.8 ps, so what is left at ff is the wire's own split, which the rising
and the falling skew carry with opposite signs.

The two halves of the pre-driver do not move together at ss. There half D's split is 16 ps smaller than
half U's (12 ps before the change), against 6 and 1 ps at tt and ff, because its path through the pass gate
falls more slowly there. It shows in the half-swing stretches, where half U or half D switches alone, and
evens out in the full transitions.

The pre-driver's supply draws 0.5 to 0.8 % more with the wider stacks in this bench, so the lane's 13.0 mW
at tt would become about 13.1 mW. The lane has not been run again.

The impedance loop and the levels do not see the stacks. On this branch bench ``driver`` at tt
(``signoff sim -j 1 --samples 0``) gave 50.5 and 50.1 Ohm and a mid-level error of 0.13 %, and over its 20
mismatch samples a worst mid-level error of 0.95 % with 49.7 to 52.1 and 48.5 to 54.4 Ohm, all as before.
Bench ``deemph`` at tt gave 0.00, 13.31 and 1.34 dB at N = 56 and 0.00, 12.85 and 0.91 dB at N = 80, as
before.

The bench uses a 5 ps step limit. At tt a 2 ps limit moved every figure by at most 0.1 ps (786 against
344 CPU s). The deck holds 1644 kit device instances and 2026 with ``--toggle``, and peaks at 1.1 and
1.4 GB.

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
