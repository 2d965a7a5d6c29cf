# ratetrio-tx

ratetrio-tx is a 2.5 GSym/s three-wire, three-level transmitter lane on SKY130 at 1.8 V ±5 %, from
−20 to 85 °C, for camera and display links of a mobile application processor. Every wire drives high,
mid or low, and every symbol is one of the five transitions between the six wire states, so the lane
carries about 5.8 Gb/s. What sets it apart is skew training. A toggle pattern on wires A and B, with
C at mid level, lets the far end's phase detector compare the BC and CA pairs and return one bit,
CAL_RES, the sign of the BC-to-CA delay averaged over rising and falling crossings. The control logic
then steps a 6-bit delay code on A and C together or on B alone until CAL_RES flips, and stores the
first code past the crossing. The same logic calibrates the driver's impedance against one off-chip
resistor through the replica block `zcal`.

In sign-off the SystemVerilog logic runs in Icarus under cocotb and closes both loops around the
lane model of the run's corner. The model is built from block simulations at that corner (every
delay code, the unit leg, and the pulse response of each wire into all three far-end pads). The
transistor lane then carries the rails that the logic's encoder produced, with the codes that the
logic found on the model.

```
 trio_tx_ctrl (SystemVerilog, 125/250 MHz): PRBS, encoder, 2:1 stage, training, impedance loop, registers
        |  60 rail bits on ck250         |  dly_ac, dly_b           |  main/post codes   ^ cal_res  ^ zcal_out
        v                                v                          v                    |          |
 +-------------------+   +------------------+   +-----------------------------------+    |   +-------------+
 | ser5 x4 per wire  |-->| retime on ck     |-->| retime on ckd                     |    |   | zcal        |
 | load on ph3 rise  |   | (bit centre)     |   | delay_mux: delay line -> ckd,     |    |   | replica legs|
 +-------------------+   +------------------+   | latches and 2:1 muxes -> main,post|    |   | vs R_ext    |
        ^ ph0..ph4 (250 MHz)  ^ ck_buf (1.25 GHz)+-----------------------------------+    |   +-------------+
                                                                        |                |
                      wire_drv: one predrv per array, sst_seg groups with their own enable gates,
                      half U (up rail) and half D (inverted dn rail), main 1..64 and post 1..16 units,
                      8 kOhm unit legs, tx_pad
                                                                        |                |
            channel: 3 coupled lines, 10 cm board + 20 cm flex, 8 dB at 1.25 GHz, B 100 ps late
                                                                        |                |
            far end (bench model): 50 Ohm star, 200 fF pads, receivers AB BC CA, averaged phase detector
```

## Results

Every figure below comes from the schematic (xschem leaf blocks and hand-written SPICE above them).
Nothing is drawn or extracted yet, and no figure comes from a model. Lane figures count the symbols
that the transistor lane carried; 130 symbols prove no low error rate.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Symbol errors, PRBS7 through pads and channel | 0 | 0 | 0 | 0 | bench `lane` |
| Symbols compared | 133 | 132 | 133 | at least 127 | bench `lane` |
| Inner eye height, worst far-end pair (mV) | 322 | 274 | 369 | at least 50 at ss | bench `lane` |
| Inner eye width, worst far-end pair (UI) | 0.75 | 0.78 | 0.73 | at least 0.30 at ss | bench `lane` |
| Residual skew at the far-end pads, B 100 ps late (ps) | 5.8 | 5.1 | 6.4 | at most 15 | bench `lane` (code nearest 100 ps) |
| Lane power with PRBS (mW) | 95.5 | 82.0 | 111.2 | at most 200 at tt | bench `lane` |
| Delay code of A and C from the sweep | 29 | 18 | 50 | | bench `lane` |
| CPU time of the transistor lane (s) | 3096 | 2811 | 3842 | | bench `lane` |
| Delay line range (ps) | 218.4 | 356.5 | 122.6 (not met) | at least 150 | bench `delay` |
| Delay line largest step (ps) | 5.2 | 7.8 | 4.0 | at most 12 | bench `delay` |
| Delay line reversals | 0 | 1 (not met) | 0 | 0 | bench `delay` |
| ckd duty cycle, worst code (%) | 49.6 | 48.4 | 49.3 | | bench `delay` |

The figures are from one `signoff run signoff/ratetrio.toml` (through `make test`) on a clean clone.
The lane's power at tt is 95 mW against the plan's estimate of 67 mW; its split between the blocks
was not measured. The delay line misses its range at ff and has one reversal at ss, where the capacitor
corner moves the MIM units (`doc/failures/delay-line-cap-corner.rst`).

The lane uses first-cut driver codes (64 main and 16 post units a half, 4.4 dB of de-emphasis), not
calibrated ones, and the rails are encoded in Python. The near-end pulse response of wire A with the
post tap on (`make pulse`, tt) is +370 mV on the main cursor and −58 mV one UI later, and the far-end
cursors are +281 mV and −7 mV. More block figures are in the design notes under `doc/`.

![Far-end eye at tt](doc/plots/eye_tt.png)

The rows of the specification that are not met or not built yet are listed in `signoff/pending`,
which CI prints.

## Building and testing

The project uses ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog and Yosys, and
Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib and cocotb. It also needs `signoff`, the
project's sign-off tool, which runs the benches at the typical, slow and fast corners and holds each
figure to the specification. Only a last line of SIGNOFF PASS is signed off. While rows stay in
`signoff/pending` it ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | netlists the leaf blocks, builds the channel and runs the lane at typical, showing its progress |
| `make test` | the test command: pytest, the pending list, then `signoff run signoff/ratetrio.toml` |
| `make delay`, `make model`, `make driver`, `make deemph` | one bench at typical through `signoff sim` |
| `make logic` | the logic bench (RTL in Icarus under cocotb) |
| `make pulse` | the lane's pulse response of wire A with the post tap on, at typical |
| `make standin` | the lane on behavioural stand-ins, as it was first closed |

| Bench | What it runs | Corners |
|---|---|---|
| `delay` | `delay_mux` driven by `ck_buf`, all 64 codes on both clock edges | tt, ss, ff |
| `deemph` | three `wire_drv` into the far-end star, every post setting up to the clamp | tt |
| `driver` | the impedance loop closed on `zcal`, then the calibrated driver's impedance and mid level | tt, ss, ff, 20 mismatch samples at tt |
| `model` | block runs, calibration and training through the logic on the model, B 100 ps late and early | tt, ss, ff |
| `lane` | the model bench's steps again, then the whole transistor lane with the logic's rails and codes | tt, ss, ff |
| `logic` | the logic's self-checking bench around plants, the encoder and the reset test | none |

Every bench that runs ngspice copies the kit's own start-up file (`libs.tech/ngspice/spinit`) beside
its deck. Without it ngspice reads the lane's netlist in about 520 CPU seconds instead of 32, because
its reading time grows with the square of the device count (`doc/failures/lane-parse-time.rst`).

The block benches in `benches/` (`ser5_order.sp`, `ser5_prbs.sp`, `delay_mux_order.sp`,
`retime_margin.sp`, `dr1_chain.sp`, `driver_levels.sp`) are plain ngspice decks at tt, run from the
project root after `make netlists`, for example `ngspice -b benches/dr1_chain.sp`. Their figures are in
the design notes and in `doc/design_review.rst`. `doc/crossed_corners.rst` holds the crossed corners.

`.ci/run` installs the Python packages and runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks: `ser5`, `retime`, `delay_mux`, `predrv`, `sst_seg`, `tx_pad`, `ck_buf`, `zcal` |
| `spice/` | the levels above, `wire_drv`, `wire_tx` and `trio_tx_lane` |
| `channel/` | channel generator (scikit-rf reference, RLGC ladder with skin and dielectric branches) |
| `benches/` | far-end model, block benches and the behavioural stand-ins used while closing the lane |
| `rtl/` | the control logic `trio_tx_ctrl`, one module a file |
| `ratetrio/` | symbol coding, measurements, the model and its block runs, calibration, the benches, the logic runner and plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, the cocotb bench (`tests/logic/`), test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review, block notes, failure notes and plots |

The plots in `doc/plots/` are generated and committed: `channel_loss.png` by
`python3 channel/build.py --plot`, `eye_tt.png` and `pulse_tt.png` by `python3 -m ratetrio.plots`, and
`model_stat_eye_ss.png` by bench `model`, each from the run named in its title.
