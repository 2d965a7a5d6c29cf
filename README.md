# ratetrio-tx

ratetrio-tx is a 2.5 GSym/s three-wire, three-level transmitter lane on SKY130 at 1.8 V ±5 %, from
−20 to 85 °C, for camera and display links of a mobile application processor. Every wire drives high,
mid or low, and every symbol is one of the five transitions between the six wire states, so the lane
carries about 5.8 Gb/s. What sets it apart is skew training. A toggle pattern on wires A and B, with
C at mid level, lets the far end's phase detector compare the BC and CA pairs and return one bit,
CAL_RES. The transmitter then steps a 6-bit delay code on A and C together or on B alone until CAL_RES
flips. In this first lane the delay codes come from a delay sweep at the run's corner (the code nearest
the channel's 100 ps), and training is still to be built.

```
 rails (60 bits, 250 MHz)                       ck1g25          ph0..ph4 (250 MHz)
        |                                          |                  |
        v                                          v                  |
 +-------------+   +------------+   +----------------------------+    |
 | ser5 x4     |-->| retime on  |-->| retime on ckd, delay_mux:  |    |
 | per wire    |   | ck (centre)|   | delay line -> ckd, latches |    |
 | load on ph3 |   +------------+   | and 2:1 muxes -> main/post |    |
 +-------------+         ^          +----------------------------+    |
        ^                |                 |            |              |
        +----------------|-----------------|------------|--------------+
                    ck_buf (ck_a ck_b ck_c)             v
                                            predrv + sst_seg, half U and half D,
                                            main (1..64) and post (1..16) arrays
                                                        |
                                                     tx_pad --> channel (10 cm board + 20 cm flex,
                                                                 8 dB at 1.25 GHz, B 100 ps late)
                                                                   --> far end: 50 Ohm star,
                                                                       200 fF pads, AB BC CA, PD
```

## Results

Figures at the typical corner (tt, 1.8 V, 27 °C). Every figure comes from the schematic (xschem leaf
blocks, hand-written SPICE above them, no layout yet).

| Figure | Value | Limit | Run |
|---|---|---|---|
| Symbol errors, PRBS7 through pads and channel | see below | 0 | `make` (bench `lane`) |

The rows of the specification that are not met or not built yet are listed in `signoff/pending`, which
CI prints.

## Building and testing

The project needs the tools on the machine (ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT`) and
Python 3 with numpy, scipy, scikit-rf, pytest and matplotlib. It also needs `signoff`, the project's
sign-off tool: it runs the benches at the typical, slow and fast corners and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. While rows stay in `signoff/pending` it
ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | netlists the leaf blocks, builds the channel and runs the lane at typical, printing its figures |
| `make test` | the test command: pytest, the pending list, then `signoff run signoff/ratetrio.toml` |

`.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics: `ser5`, `retime`, `delay_mux`, `predrv`, `sst_seg`, `tx_pad`, `ck_buf` |
| `spice/` | the levels above, `wire_tx` and `trio_tx_lane` |
| `channel/` | the channel generator (scikit-rf reference, RLGC ladder with skin and dielectric branches) |
| `benches/` | far-end model, block benches, behavioural stand-ins used while closing the lane |
| `ratetrio/` | symbol coding, measurements, the delay sweep and the lane bench |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, block notes, failure notes and plots |
