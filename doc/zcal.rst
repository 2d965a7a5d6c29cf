Impedance calibration
=====================

``zcal`` sets the number of unit legs that the driver enables on each side, so that every half is
100 Ohm and every wire 50 Ohm at any corner. It holds replicas of one half's main array, built from
the same unit legs as the driver slice, and compares them against one off-chip resistor, R_ext =
300 Ohm to ground on pin ``rext``. The logic steps the codes, reads ``out`` and stores the result in
``ZCODE``.

The pull-up step (``sel_pd`` = 0) steps ``code_pu`` until the pull-up replica's node against R_ext
reaches 0.75·vdd. The replica then carries 4.5 mA with 0.45 V across it, as a pull-up half does in the
high state, and its resistance is R_ext/3 = 100 Ohm. The pull-down step (``sel_pd`` = 1) holds the
stored pull-up code on a second copy of the pull-up replica, at the top of a stack of that copy, about
200 Ohm of poly and the pull-down replica. ``code_pd`` is stepped until the middle of the poly
resistor, which is the midpoint of the two inner nodes, falls to vdd/2. Both legs then carry the same
current with about 0.45 V each, so the pull-down matches the pull-up at the voltage it works at.

Block
-----

==================  =========  ====================================================================
Port                Direction  Function
==================  =========  ====================================================================
``rext``            inout      pull-up replica node, R_ext off-chip to ground
``code_pu0..6``     in         pull-up replica code, binary weights 1 to 64
``code_pd0..6``     in         pull-down replica code, binary weights 1 to 64
``sel_pd``          in         0: pull-up step, 1: pull-down step
``swap``            in         comparator inputs exchanged, corrected inside
``ibias``           in         20 uA from the bench into a diode-connected nfet
``out``             out        1 when the target is reached, for every ``sel_pd`` and ``swap``
``vdd`` ``vss``     inout      supply, the same as the driver's ``vdd_out``
==================  =========  ====================================================================

================================  ===================================================================
Part                              Built from
================================  ===================================================================
pull-up replica against R_ext     7 groups of whole unit legs, ``mult`` = weight: pfet W 2 L 0.15 with
                                  ``res_high_po`` W 0.69 L 11.43, and the unused pull-down side (L 11.65
                                  and nfet W 0.6) held off
pull-up replica, stack top        a second copy of the above, at ``code_pu`` as well
pull-down replica, stack bottom   the same legs, nfet side enabled by ``code_pd``, pfet side off
stack resistor                    two ``res_high_po`` W 5.73 L 0.5 in series, about 100 Ohm each
reference divider                 four ``res_high_po`` W 0.69 L 20 in series, taps at 0.75 and 0.5·vdd
comparator                        nfet pair (W 4 L 0.5) on a 20 uA tail and pfet pair (W 16 L 0.15) on
                                  a tail of 40 uA nominal, each with a mirror load and a second stage
                                  biased from a copy of that load, two inverters after them
================================  ===================================================================

Each replica group sets ``mult`` to its weight as well as ``m``, so that the kit's mismatch model
draws it as one device of that size. The pull-up step has its own replica because R_ext must not load
the stack, and a switch in series with 4.5 mA would add its own resistance to the replica.

The two steps are brought to one form by the step select. With ``sel_pd`` = 0 the comparator's
positive side takes ``rext`` and its negative side the 0.75·vdd tap, and with ``sel_pd`` = 1 the
positive side takes the vdd/2 tap and the negative side the stack midpoint, so "positive side above
negative side" means reached in both steps. ``swap`` exchanges the two sides before the comparator
and inverts its decision after it. The comparator's own offset then moves the straight and the
swapped search in opposite directions, and the logic stores their rounded mean.

The pull-up step compares near 0.75·vdd (1.28 V at ss) and the pull-down step near vdd/2 (0.86 V at
ss). Neither pair covers both, because the kit's pfet needs about 0.8 V of gate drive at 10 uA, so
the comparator has both pairs biased from the bench's 20 uA and ``sel_pd`` picks the output of the
nfet pair for the pull-up step and of the pfet pair for the pull-down step. Each pair drives a
common-source second stage whose current source is set by a copy of the pair's load, so it carries
the half-tail current that the pair really gets. The second stage then rests at the same point with
equal inputs whatever the tail gives, which matters for the pfet pair because its tail has little
headroom at vdd/2 and gives about 13 uA at tt instead of its nominal 40 uA.

The comparator is continuous, and ``out`` goes to the logic's two-flop synchroniser, so the block
has no clock pin. It must settle within the 64 ``ck125`` cycles (512 ns) that the logic waits after
each code, and the testbench checks that with a one-code step.

Sequence
--------

The logic runs the loop in mode ZCAL on ``CTRL.start``. The stored codes hold at the supply and
temperature of that run. A code held from one end of the supply and temperature range to the other leaves
45 to 55 Ohm, so ZCAL must run again after either has moved. Every decision is a majority of
``TIMING.samples`` synchronised samples, taken ``TIMING.cycles_per_step`` cycles after the code is
applied. For the pull-up step and then the pull-down step, and in each for ``swap`` = 0 and then 1:

1. The code is set to 0 and decided. A search that reads reached at code 0 fails (start check).
2. The code is stepped by one and decided until a code k reads reached. A step past 127 fails.
3. Code k + 1 is decided. If it reads reached too, k is the search's result. Otherwise one
   disagreement is counted, and stepping continues from k + 1. A fifth disagreement fails.
4. The stored code is (result with ``swap`` = 0 + result with ``swap`` = 1 + 1) / 2, rounded down.
   A stored code outside 40 to 127 fails.

The pull-down step holds ``code_pu`` at the stored pull-up code, and the pull-up step holds
``code_pd`` at 0. ``ratetrio.calibration.calibrate`` is the same sequence in Python and takes any
``reached(sel_pd, swap, code_pu, code_pd)``. It returns the stored codes, or the step and reason of a
failure (``start``, ``range``, ``disagreements``, ``window``). It is the only Python copy of the loop (R5-12).
The driver bench below closes the loop on transistors with it, and the logic bench runs it on the samples
of every RTL decision and requires the same trial codes in the same order and the same result.

With ideal legs the codes can be worked out by hand. A pull-up leg of R_up reaches 0.75·vdd against
R_ext at N_pu = ceil(3·R_up/R_ext), so 8050 Ohm legs give 81. The pull-down replica reaches the
midpoint when N_pd·R_up ≥ N_pu·R_down, so 8300 Ohm pull-down legs give 84. The tests use these cases,
an open R_ext (every code from 1 reads reached, the result 1 fails the window), a shorted one (no code
reads reached, the search runs out of codes) and a comparator offset of ±5 mV, which moves the two
searches apart by two codes or more in opposite directions and leaves the stored code within one code.

Measured on transistors
-----------------------

The driver testbench (``python3 -m ratetrio.driver``, run by ``signoff sim signoff/ratetrio.toml
driver --corner C --samples 0``) closes the loop on the schematic of ``zcal``, and
``calibration.calibrate`` reads the codes it asks for, one decision per code. R_ext is a bench
resistor of 300 Ohm times the corner's ``rext_scale``, the bias a 20 uA bench source, and the code,
select and swap pins are driven through 500 Ohm.

Each search is simulated in blocks of 96 codes. One ngspice run covers the block from the code the
counter asks for first, code 0, up to code 95, and another run from code 96 is made only when the
counter asks beyond it, as the pull-down searches do at ss. The swapped search of a step starts from
code 0 as well, so its first block is swept in the same run, after the straight one. Each block is a DC
sweep of one bench voltage, and each stepped code pin is driven from the floor of that voltage, so the
sweep steps the code by one from point to point. An ``op`` per code made its own analysis and output
plot every time, and a point of the sweep costs about half as much with the same 25 or so Newton
iterations. In the runs under Run time below, every swept point printed the same five node voltages to
six digits as the ``op`` of that code before the change, apart from ``out`` while it sits below 1 uV,
which moved by at most 15 pV.

The table gives the first code of each search that reads reached, with the compared node at the
code before it and at that code. All figures are from the schematic, in the runs of bench ``driver``
at tt, ss and ff (nominal, no mismatch) recorded in commit 876995c. Since then ``zcal`` has lost its
unused clock pin and the driver's groups carry their weight in the kit devices' ``mult`` (R5-10), and
the runs of this branch before merge gave the same codes at every corner.

======  =============  ===========  ========================  ==========  ==========
Corner  Setting        First code   Node before / at (V)      Reference   Stored
======  =============  ===========  ========================  ==========  ==========
tt      pull-up, 0     81           1.3500 / 1.3542           1.3500      pu 81
tt      pull-up, 1     80           1.3457 / 1.3500           1.3500
tt      pull-down, 0   83           0.8973 / 0.8945           0.9000      pd 82
tt      pull-down, 1   80           0.9057 / 0.9028           0.9000
ss      pull-up, 0     92           1.2804 / 1.2839           1.2825      pu 92
ss      pull-up, 1     92           1.2804 / 1.2839           1.2825
ss      pull-down, 0   98           0.8548 / 0.8527           0.8550      pd 98
ss      pull-down, 1   97           0.8569 / 0.8548           0.8550
ff      pull-up, 0     70           1.4163 / 1.4215           1.4175      pu 70
ff      pull-up, 1     69           1.4110 / 1.4163           1.4175
ff      pull-down, 0   71           0.9355 / 0.9320           0.9450      pd 68
ff      pull-down, 1   65           0.9583 / 0.9543           0.9450
======  =============  ===========  ========================  ==========  ==========

No search read reached at code 0, no output was left between 10 and 90 % of vdd, and every search
stayed reached from its first code on. The pull-up searches trip within about 3 mV of the
reference both ways at every corner. The pfet pair is off by about ±4 mV at tt and ±11 mV at ff,
so the straight and swapped pull-down searches land 3 and 6 codes apart there, and their mean is
within a code of the point where the midpoint crosses vdd/2.

The calibrated driver is three ``wire_drv`` with main arrays at the stored codes and post arrays at 0,
wire A high, wire B low and wire C at mid level, into 200 fF pads and 50 Ohm to a common star node.
Output impedance is the slope between two DC operating points at the pad, with 1 mA pushed into pad A
(pull-up) or pad B (pull-down), taken over the driver's own current.

======================================  ===========  ===========  ===========
Figure (bench ``driver``, schematic)    ss           tt           ff
======================================  ===========  ===========  ===========
R_ext (Ohm)                             303          300          297
ZCODE pull-up / pull-down               92 / 98      81 / 82      70 / 68
``zout_up_ohm``                         51.66        50.55        50.07
``zout_down_ohm``                       51.69        50.08        49.41
``mid_error_pct``                       0.13         0.13         0.31
settling after one code, pu / pd (ns)   6.5 / 10.4   5.1 / 6.4    2.4 / 3.6
CPU seconds                             51.6         51.0         67.6
======================================  ===========  ===========  ===========

The settling row is a transient of ``zcal`` in the same bench, with 2 pF on ``rext`` for the pin and
10 fF on ``out``. The stepped code moves by one, with 200 ps edges, from the code below the straight
search's result onto it, and back 50 ns later. The figure is the longer of the two delays until
``out`` crosses vdd/2, and it is at most 10.4 ns against the 512 ns the logic allows. A window is taken
only if it holds four times that figure, so that the step back starts from a settled block. Otherwise
the transient is repeated with the step back after 100 ns and then after 250 ns, and the bench fails
when ``out`` has not followed both steps within 250 ns. A slow crossing such as ``ss_cold`` (26.5 ns
in the crossed-corner notes) therefore gets the 250 ns window that every run used before.

The bench simulates 161 device instances in ``zcal`` and 1257 in the three wires (one data pre-driver
per array, enable gates inside the slice), and took about a minute of CPU at each corner before the
change under Run time. The clean-clone run of commit ad88fb6 gave the same impedances and mid-level
errors to the digits that the README prints, in 40, 45 and 54 CPU seconds at tt, ss and ff and 855 MB.
The runs of this branch before merge gave the other figures of the table again, in 46, 48 and 71 CPU
seconds.

The mismatch run is the same bench over 20 samples at tt (``signoff sim signoff/ratetrio.toml driver
--corner tt``, seeds 1 to 20). signoff passes each sample's seed in the header as ``.option seed``
with the kit's mismatch switch on, and the bench includes that header in every deck of the sample.
The ``zcal`` runs of one sample have identical device cards, so they draw the same mismatch,
and the bench stops if the divider taps differ between them. The driver deck draws its own devices.

The figures below are from the schematic, in the run of this branch before merge, where every kit
device of a driver group takes the group's weight as its ``mult`` (output driver notes, section Unit
slice). The earlier column is the run recorded in commit 46b3a40, whose groups kept ``mult`` = 1 inside
(R5-10). A rerun of the design just before the change (commit 53b9d77) gave that column again to every
printed digit but the CPU time, and so did the clean-clone run of commit ad88fb6 to the README's digits.
The ``zcal`` devices are the same in both designs, so each sample draws the same ``zcal`` mismatch and
reaches the same codes, and only the driver's draws differ.

======================================  ===============  ==========  ===============
Figure (bench ``driver``, tt, 20 runs)  Range            Sigma       Earlier range
======================================  ===============  ==========  ===============
pull-up search, straight / swapped      77..85 / 76..82  1.8 / 1.7   the same
pull-down search, straight / swapped    77..86 / 73..89  2.6 / 4.5   the same
ZCODE pull-up                           79..82           0.72        the same
ZCODE pull-down                         76..85           2.3         the same
``zout_up_ohm``                         49.91..51.89     0.46        49.74..52.12
``zout_down_ohm``                       48.30..54.16     1.47        48.51..54.41
``mid_error_pct``                       0.01..0.85       0.25        0.08..0.95
settling, pu / pd (ns)                  3.6..23.8 /      4.4 / 2.6   the same
                                        4.0..14.8
CPU seconds a sample                    42..47                       37..52
======================================  ===============  ==========  ===============

The spread that remains is the spread of the stored codes, about 0.63 Ohm a code near 80 units. The
pull-down code spreads more than the pull-up code because it inherits the pull-up replica's mismatch
through the stack and adds its own and that of the pfet comparator pair. The driver's own share shows
in samples that stored the same code. The twelve samples with pull-up code 81 give ``zout_up_ohm`` from
50.48 to 50.59 Ohm, where the rerun of the earlier design gave 50.31 to 50.73 Ohm for the same
samples, and the five with pull-down code 81 give ``zout_down_ohm`` from 50.65 to 50.72 Ohm, against
50.19 to 50.77 Ohm. The 20 samples took 887 CPU seconds of the bench, and 889 in the rerun of the earlier
design.

Run time
--------

The table gives the CPU seconds of bench ``driver`` (schematic) on this branch before merge against a
clone of commit 63c4951, the design before the change. The two ran side by side with one core each,
so they saw the same load. Each pair printed the same figures, apart from the CPU time and
``zcal_runs``, which is 2 a run and 4 at ss, where both pull-down searches need the block from 96.

======================================  ===============  ===============
Run of bench ``driver``                 Before (s)       After (s)
======================================  ===============  ===============
tt                                      37.0             20.4
tt, 18 mismatch samples, each           35.6..48.1       14.1..22.7
tt, 18 mismatch samples, sum            771              322
ss                                      41.4             22.0
ff                                      55.0             30.5
ff, with the planted fault              59.4             33.9
======================================  ===============  ===============

Samples 16 and 20 of that run stopped on a garbled ``zcal`` line, because a gmin stepping note from
ngspice had landed in the middle of a result line, so the table holds the other 18. The bench now
keeps the messages of ngspice in a file of their own. A rerun of the 20 samples after that change, two
at a time and not beside the earlier design, gave every figure of the run before the change again, in
14.2 to 22.8 CPU seconds a sample and 358 s for the 20.

Run alone from the decks of the tt run, the levels deck took 6.2 s, each of the two runs of sweeps 2.5
to 4.2 s and each settling transient 2.2 s. Two of the 20 samples took the 100 ns settling window
(pull-up 23.8 ns in sample 5 and pull-down 14.8 ns in sample 10), and none the 250 ns one. In sample 5
the 50 ns window read 23.5 ns for the step back, because the block had not settled when the step back
came, and the 100 ns window read the 23.8 ns of the 250 ns run before. At ff the levels deck alone
takes about 21 s, because each of its operating points converges only through gmin stepping there
(failure note on the driver bench's CPU). With the fault planted, bench ``driver`` at ff still stored
82 and 80 and gave 42.67 and 41.96 Ohm, so rows ``zout_pullup`` and ``zout_pulldown`` fail as before.

Replica model
-------------

The cocotb plant's impedance part of kind ``replica`` is ``ratetrio.calibration.ReplicaModel``.
``calibration.measure(header, netlist, workdir, vdd)`` runs one ngspice DC sweep of one ``sst_seg``
with its pull-up side and then its pull-down side conducting, and keeps both I-V curves. The model
puts N legs in parallel, solves the pull-up node against R_ext and the stack's midpoint, and returns
``zcal_out(sel_pd, swap, code_pu, code_pd)`` with an optional comparator offset. ``to_spec`` and
``from_spec`` write and read it as a dict (``vdd``, ``rext_ohm``, which may be ``"open"``,
``stack_ohm``, ``offset_v``, ``leg_up`` and ``leg_down`` as volts and amps). At tt the sweep gives
7998 Ohm on both sides at 0.45 V, and the model calibrates to 80 and 81 (run recorded in commit
5926ec6). The logic calibrated to the same 80 and 81 at tt on the replica model in the clean-clone run of
commit ad88fb6.

Failures on transistors
-----------------------

The same bench with R_ext at 3 MOhm (``--at rext_scale=10000``, tt) stands for an open pin. The
replica node sits at 0.12 V on leakage at code 0 and reads reached from code 1 on, so both pull-up
searches return 1 and the loop fails the window. With R_ext at 0.3 Ohm (``--at rext_scale=0.001``)
no code reads reached and the first search fails past code 127. In both cases the bench exits with
the failure and prints no impedance, so the rows fail. These two runs were made before commit 8cdcb32,
which changed the comparator's second stages, and have not been repeated on today's ``zcal``.

Planted fault
-------------

``tests/faults/zcal_replica_leg.patch`` draws the resistors of the pull-up replica against R_ext
14.43 um long instead of 11.43 um, in all seven groups. The loop still closes, because it only sees
the replica, but the replica no longer matches the driver it stands for, and the pull-down inherits
the error through the stack. It was applied to a copy of the project and bench
``driver`` was run there at each corner (schematic, run recorded in commit dd713a2 on today's
``zcal``). In the clean-clone run of commit ad88fb6 the sign-off's own fault run caught it, with the
pull-up at 42.7 Ohm at ff.

======================================  ===========  ===========  ===========
Figure, with the fault                  ss           tt           ff
======================================  ===========  ===========  ===========
ZCODE pull-up / pull-down               108 / 114    95 / 96      82 / 80
``zout_up_ohm``                         43.99        43.07        42.67
``zout_down_ohm``                       44.35        42.72        41.96
``mid_error_pct``                       0.26         0.12         0.39
======================================  ===========  ===========  ===========

Rows ``zout_pullup`` and ``zout_pulldown`` fail at every corner, while ``mid_level`` still passes
because both sides move together. When the clock pin was removed, the patch was written again against
the new schematic with the same seven changed lines. Applied to a copy of this branch before merge, it
gave the ff column again to every digit in bench ``driver`` (58 CPU seconds).
