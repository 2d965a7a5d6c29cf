Drawn delay line and mux
========================

``delay_mux`` (the NAND and MIM delay line, the ``ckd`` driver, and the latches and 2:1 muxes of both rails) is
drawn in Magic by ``layout/delay_mux.py``, a script for this block alone. ``make layout`` runs it and writes
``build/layout/delay_mux.gds``. It is the only drawn block. Its own sign-off configuration,
``signoff/delay_mux.toml`` (kind analog), runs Magic and KLayout DRC, netgen LVS against the xschem netlist, the
extraction (capacitance only) and one row on the extracted block alone.

.. image:: plots/layout_delay_mux.png

The picture is made by ``make layout-png`` (``layout/plot.py`` through KLayout's Python module) and records the
SHA-256 of the GDS that it shows. ``tests/test_layout.py`` fails when the built GDS differs from that one.

Floorplan
---------

The block is one row, 537 µm long and 22 µm high, in signal order from left to right: the coarse decode with
the two 4 x 2 µm capacitors of every select line, the fine stage (``pf`` and ``d0`` with their three switched
unit groups each), the seven coarse segments, the ``ckd`` driver with the two local clocks ``ckdl`` and
``ckdb``, and then the latches and muxes stage by stage, each stage of the up rail beside the same stage of
the down rail. So ``ckdl`` and ``ckdb`` run along one pair of tracks and reach the two rails of a stage within a
stage's width of each other.

Every pfet sits above a channel of metal1 tracks and every nfet below it. Each source, drain and gate has a
column of its own, 0.46 µm from the next, and leaves towards the channel on metal2. A gate's nfets sit under its
pfets from the same column on where each shared column then carries one net, or a supply on one side, as in an
inverter or a NAND; otherwise, as in the latches and muxes, the nfets follow the pfets. So no two stubs of
different nets meet in a column. Devices of one type and width that share a net share that diffusion column,
as the stacks and parallel pairs of a gate do, and a node inside a stack needs no wire. Fingers are at most
4.6 µm wide.

Only the nets that move while the line runs have tracks in the channel, one each. ``ckdl`` and ``ckdb`` keep
an empty track on either side, since they are complements. The line's own nets need three tracks and the
latches and muxes sixteen, so the line's pfets sit lower, over a channel of three tracks, and the stubs of its
nodes stay short. The select lines and code bits hold still, so they run on metal3 over the pfets, which keeps
them off the channel, and a gate tied to a supply goes straight to its rail on metal2.

The supplies are metal1 rails along the top and bottom edges, over continuous n-tap and p-tap strips, so every
device is within a few micrometres of its well tap. Supply columns run straight into their rail on metal1.
Ports are labelled on their tracks and rails.

MIM units
---------

Each group of 1 x 1 µm ``cap_mim_m3_1`` units sits over the nfet row on top of its own switch. Its metal3
bottom plate drops onto the switch's drains with stacked vias, so the switch node carries 0.7 to 4.2 fF of
wiring. The top plates are joined on metal4 and taken to a landing 1.4 µm clear of every capacitor, and from
there on metal2 to the track of the line node. A group of four units is 2 x 2, a group of two a column of two.

Results
-------

Figures of ``signoff run signoff/delay_mux.toml`` in the clean-clone CI run of commit 234bd79, at tt, ss and ff,
which gave the same figures as a run on the working tree before that commit, and of bench ``delay`` run on that
working tree with the ``layout`` key of ``delay_mux`` set in ``signoff/ratetrio.toml`` (all 64 codes, transients
stopped at 5.2 ns, third edges):

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - Magic DRC (full rules) and the kit's KLayout deck
     - no error
   * - netgen LVS against ``build/xschem/delay_mux.spice``, the kit's setup
     - match, 183 nets on either side, after parallel fingers and units are merged
   * - area (``delay_mux.area_um2``)
     - 13583 µm²
   * - device instances in the extraction
     - 523 (425 transistor fingers, 98 MIM units), against 366 in the schematic
   * - delay range, code 0 to 63, worse edge, extracted (own row, at least 150 ps)
     - 302.96 / 452.54 / 184.90 ps at tt / ss / ff
   * - code 0 delay, mean of the edges, extracted
     - 1451 / 1903 / 1105 ps, against 1008 / 1306 / 774 ps on the schematic
   * - largest step, all 64 codes, extracted (at most 12 ps)
     - 9.96 / 12.05 / 6.90 ps
   * - edge split against code 0, extracted (at most 1 ps)
     - 0.86 / 4.36 / 1.81 ps
   * - planted layout fault (fine switches on ``d0`` with their code bits reversed)
     - caught by LVS

The nodes of the line carry 12 to 25 fF of wiring in the extraction, where the schematic's estimate was 1 fF,
so the drawn line is about 1.5 times as slow as its schematic. At tt it meets every delay row, but at ss its
largest step and at ss and ff its edge split miss, and at ss the third edges that the sweep times have not
settled. The benches of ``signoff/ratetrio.toml`` (lane, model, delay and clock path) therefore still simulate
the schematic, whose estimated wire loads had to go for LVS, and ``layout`` stands in ``signoff/pending``. The
runs and the attempts are in the failure note on the drawn delay line.

Slips that the layout guards against
------------------------------------

The planted layout fault (``tests/faults/layout_fine_bits_reversed.patch``) reverses the code bits of the fine
switches on ``d0`` in the script, and LVS fails. The planted circuit fault that crosses ``c3`` and ``c5`` at the
coarse decode (``tests/faults/delay_mux_coarse_swap.patch``) changes the schematic and the layout script alike,
so the drawn block still matches its schematic and carries the slip once the benches run on the extraction.
