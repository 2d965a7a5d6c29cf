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

Figures of ``signoff run signoff/delay_mux.toml`` on the extraction, run on the working tree of this commit,
and of a 12-code sweep of the extraction driven by ``ck_buf`` as in bench ``delay`` (codes 0, 7, 8, 15, 16, 24,
32, 40, 48, 55, 56, 63, fifth edges), run on the same layout outside sign-off:

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - Magic DRC (full rules) and the kit's KLayout deck
     - no error
   * - netgen LVS against ``build/xschem/delay_mux.spice``, the kit's setup
     - match, 183 nets on either side, after parallel fingers and units are merged
   * - area (``delay_mux.area_um2``)
     - 11959 µm²
   * - device instances in the extraction
     - 523 (425 transistor fingers, 98 MIM units), against 366 in the schematic
   * - wiring of the line's nodes, extracted
     - 9 to 17 fF (``d1`` 11.2 fF, ``pa1`` 10.6 fF, ``d0`` 17.0 fF), ``ckdl`` and ``ckdb`` 40 and 36 fF
   * - delay range, code 0 to 63, worse edge (own row, at least 150 ps)
     - 296.7 / 463.6 / 179.5 ps at tt / ss / ff
   * - code 0 delay, mean of the edges (12-code sweep)
     - 1302 / 1712 / 989 ps
   * - largest edge split against code 0 (12-code sweep; the row's limit is 1 ps)
     - −0.77 / +2.48 / −1.60 ps
   * - planted layout fault (fine switches on ``d0`` with their code bits reversed)
     - caught by LVS

The drawn line is 1.3 times as slow as its schematic, because its nodes carry about ten times the schematic's
old wire estimate of 1 fF, and its edge split misses 1 ps at ss and ff. With the held-off switches at 1.26 µm
it met every delay row at every corner, but then the lane on the extraction lost symbols at tt and ss, because
the replica ``ck_rep`` no longer matches the line (failure note on the drawn delay line). So the benches of
``signoff/ratetrio.toml`` simulate the schematic of ``delay_mux``, and ``layout`` stands in ``signoff/pending``.

Slips that the layout guards against
------------------------------------

The planted layout fault (``tests/faults/layout_fine_bits_reversed.patch``) reverses the code bits of the fine
switches on ``d0`` in the script, and LVS fails. The planted circuit fault that crosses ``c3`` and ``c5`` at the
coarse decode (``tests/faults/delay_mux_coarse_swap.patch``) changes the schematic and the layout script alike,
so the drawn block still matches its schematic and will carry the slip once the benches run on the
extraction.
