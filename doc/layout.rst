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

The block is one row, 538 µm long and 22 µm high, in signal order from left to right: the coarse decode with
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

Figures of ``signoff run signoff/delay_mux.toml`` on the extraction and of bench ``delay`` of
``signoff/ratetrio.toml``, which sweeps all 64 codes of the extraction driven by ``ck_buf`` and times the
fifth edges, both in the clean-clone CI run that the README's results table names:

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - Magic DRC (full rules) and the kit's KLayout deck
     - no error
   * - netgen LVS against ``build/xschem/delay_mux.spice``, the kit's setup
     - match, 183 nets on either side, after parallel fingers and units are merged
   * - area (``delay_mux.area_um2``)
     - see the README's results
   * - device instances in the extraction
     - 526 (428 transistor fingers, 98 MIM units), against 366 in the schematic
   * - wiring of the line's nodes, extracted
     - 8.5 to 17 fF (``d1`` 11.2 fF, ``pa1`` 10.6 fF, ``d0`` 17.0 fF), ``ckdl`` and ``ckdb`` 42 and 38 fF, the
       latch nodes of ``E_lo`` and ``O_lo`` 18 to 21 fF
   * - delay rows, range, largest step, reversals and edge split (bench ``delay``)
     - see the README's results table, "extracted"

Every bench of ``signoff/ratetrio.toml`` simulates this extraction in place of the schematic (``layout`` key of
``delay_mux``), so the delay, model and clock-path benches and the lane carry the drawn wiring. Three things
changed for that, each in the schematic and the script alike, with their runs in the failure notes on the
drawn delay line and on the drawn latches (design review, R7-1, R7-2 and R7-4):

- the held-off switches on ``pb`` are 1.26 µm, so that the drawn line's edges stay together at every corner;
- the local clock drivers, the input inverters and pass gates of ``E_lo`` and ``O_lo``, and the ``main`` and
  ``post`` buffers are larger, because their drawn nets carry 18 to 42 fF of wire that the schematic did not
  have;
- the replica ``ck_rep`` ends in two inverting stages and the fixed clock relation moved to 294 ps, since a
  replica that followed the drawn line would spread ``ckr`` beyond the window of the relation.

Slips that the layout guards against
------------------------------------

The planted layout fault (``tests/faults/layout_fine_bits_reversed.patch``) reverses the code bits of the fine
switches on ``d0`` in the script, and LVS fails. The planted circuit fault that crosses ``c3`` and ``c5`` at the
coarse decode (``tests/faults/delay_mux_coarse_swap.patch``) changes the schematic and the layout script alike,
so the drawn block still matches its schematic and the extraction that the benches simulate carries the
slip, which moves the model's skew row (README, planted faults).
