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
 | ser5 x4 per wire  |-->| retime on ckr    |-->| retime on ckd                     |    |   | zcal        |
 | load on ph3 rise  |   | (bit centre)     |   | delay_mux: NAND delay line -> ckd,|    |   | replica legs|
 +-------------------+   +------------------+   | latches and 2:1 muxes -> main,post|    |   | vs R_ext    |
   ^ ph0..ph4 (250 MHz)    ^ ck_rep: code-0 line +-----------------------------------+    |   +-------------+
     from ckr's clock        replica -> ckr         ^ ck_buf (1.25 GHz), one branch a wire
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

The figures below come from one `signoff run signoff/ratetrio.toml` through `.ci/run` on a clean clone
of commit 2d25435. Every transistor figure comes from the schematic (xschem leaf blocks and
hand-written SPICE above them), and nothing is drawn or extracted yet. Figures marked "model" come from
the NumPy lane model, built at each corner from block simulations of the schematic. Lane figures count
the symbols that the transistor lane carried, and about 131 symbols a corner prove no low error rate.

| Figure | tt | ss | ff | Limit | Source and run |
|---|---|---|---|---|---|
| Symbol errors, PRBS7 through pads and channel | 0 | 0 | 0 | 0 | transistors, bench `lane` |
| Symbols compared | 131 | 131 | 132 | at least 127 | transistors, bench `lane` |
| Inner eye height, worst far-end pair (mV) | 320 | 301 | 331 | at least 50 at ss | transistors, bench `lane` |
| Inner eye width, worst far-end pair (UI) | 0.67 | 0.70 | 0.66 | at least 0.30 at ss | transistors, bench `lane` |
| Residual skew at the far-end pads, B 100 ps late (ps) | 3.5 | 2.5 | 2.9 | at most 15 | transistors, bench `lane`, trained codes |
| Delay codes of A and C / B, trained by the logic on the model | 25 / 0 | 16 / 0 | 42 / 0 | | logic on the model, bench `lane` |
| Driver codes, main up / down, post (units a half) | 64 / 65, 16 | 73 / 77, 19 | 56 / 54, 14 | | logic on the replica model, bench `lane` |
| Lane power with PRBS (mW) | 78.7 | 72.6 | 85.8 | at most 200 at tt | transistors, bench `lane` |
| Model eye height against the lane (%) | 1.5 | 0.1 | 1.4 | at most 20 | model and transistors, bench `lane` |
| Model eye width against the lane (%) | 9.3 | 6.7 | 14.3 | at most 20 | model and transistors, bench `lane` |
| Residual skew after training, B 100 ps late (ps) | 2.1 | 5.6 | 1.1 | at most 15 | model, bench `model` |
| Residual skew after training, B 100 ps early (ps) | 4.1 | 0.1 | 0.6 | at most 15 | model, bench `model` |
| Worst residual, B 100 to 112 ps late (ps) | 3.6 | 6.7 | 2.5 | | model, bench `model` |
| Residual with C's mid level 6 % high / low (ps) | 2.0 / 2.0 | 5.3 / 5.7 | 1.1 / 1.0 | | model, bench `model` |
| Statistical inner eye at an estimated 1e-12, 8 dB (mV) | 259 | 252 | 273 | | model (RJ 1 ps rms, noise 1 mV rms), bench `model` |
| Same on 12 dB flex (mV), stretch | 92 | 110 | 101 | at least 25 | model (RJ 1 ps rms, noise 1 mV rms), bench `model` |
| Output impedance, pull-up after calibration (Ohm) | 50.5 | 51.7 | 50.1 | 45 to 55 | transistors, bench `driver` |
| Output impedance, pull-down after calibration (Ohm) | 50.1 | 51.7 | 49.4 | 45 to 55 | transistors, bench `driver` |
| Mid level error after calibration (% of swing) | 0.13 | 0.13 | 0.31 | at most 6 | transistors, bench `driver` |
| Delay line range (ps) | 276.0 | 433.5 | 157.2 | at least 150 | transistors, bench `delay` |
| Delay line largest step (ps) | 4.7 | 7.9 | 2.9 | at most 12 | transistors, bench `delay` |
| Delay line reversals | 0 | 0 | 0 | 0 | transistors, bench `delay` |

| Figure at tt | Value | Limit | Source and run |
|---|---|---|---|
| De-emphasis with the post tap off (dB) | 0.00 | at most 0.5 | transistors, bench `deemph` |
| Largest de-emphasis at N = 56 (dB) | 13.31 | at least 6 | transistors, bench `deemph` |
| Largest de-emphasis step at N = 56 (dB) | 1.34 | at most 1.5 | transistors, bench `deemph` |
| Mid level error, worst of 20 mismatch samples (% of swing) | 0.95 | at most 6 | transistors, bench `driver` |
| Output impedance over the 20 samples, up / down (Ohm) | 49.7 to 52.1 / 48.5 to 54.4 | 45 to 55 | transistors, bench `driver` |
| Logic bench failures / cases | 0 / 37 | 0 / at least 6 | RTL in Icarus, bench `logic` |
| Output bits unknown after reset | 0 | 0 | RTL in Icarus, bench `logic` |
| Router violations of the control logic | 0 | 0 | OpenROAD flow on sky130hd, bench `flow` |
| Setup / hold slack at the slow Liberty (ns) | -0.235 / 0.307 | at least 0 | routed, extracted, bench `flow` |
| Setup / hold slack at the fast Liberty (ns) | 1.475 / 0.111 | at least 0 | routed, extracted, bench `flow` |

The lane's power at tt is split by supply group (bench `lane`): `ser5` and retimes 3.5 mW, the delay lines
and their replica 15.1 mW, pre-drivers 12.9 mW, slices and pads 45.8 mW and the clock buffer 1.3 mW,
78.7 mW in all against the plan's estimate of 67 mW (`doc/lane.rst`).

| Lane bench, schematic | tt | ss | ff |
|---|---|---|---|
| kit device instances of the transistor lane | 4080 | 4080 | 4080 |
| CPU of the transistor lane (s) | 1686 | 1537 | 1652 |
| peak memory of the transistor lane (MB) | 3738 | 3676 | 3764 |
| CPU of the block runs before it (s) | 448 | 661 | 512 |
| CPU of bench `model` (s), ngspice and model | 624 + 38 | 1059 + 35 | 856 + 38 |

The lane benches ran three at a time beside the other benches, so their CPU times include contention.
With its block runs the lane takes 36, 37 and 36 CPU minutes at tt, ss and ff, against a budget of 30, and
its transistor lane peaks at about 3.7 GB against a budget of 3.5 GB. The NAND delay lines and their
replica added 580 devices to the lane (`doc/lane.rst`).

Each wire's delay line is a fine stage and seven NAND-selected segments of eight MIM units (`doc/delay_path.rst`).
Its 16 gates put about 1 ns between `ck_buf` and `ckd` at code 0, so a replica of the line at code 0
(`ck_rep`) clocks the first retimes, and the five phase windows and the ser5 load come from that clock too.
In the benches the phases are sources, so the lane bench moves the clock source by the replica's delay at
the corner. At the crossed corner of ss devices and −20 °C the line has one reversal and loses bits in the
hand-over chain, and the logic misses setup at the flow's slow Liberty; both are listed in
`signoff/pending`. The crossed corners of every block are in `doc/crossed_corners.rst`.

![Far-end eye at tt](doc/plots/eye_tt.png)

The rows of the specification that are not met or not built yet are listed in `signoff/pending`,
which CI prints.

## Building and testing

The project uses ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with its
flow scripts under `$FLOW_HOME` and KLayout, and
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
| `make flow` | the control logic through the stock OpenROAD flow on sky130hd, routed and timed at its slow and fast Liberty |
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
| `flow` | `trio_tx_ctrl` through the installed OpenROAD flow scripts (`flow/`), router violations and slack at the slow and fast Liberty | none |

Every bench that runs ngspice copies the kit's own start-up file (`libs.tech/ngspice/spinit`) beside
its deck. Without it ngspice reads the lane's netlist in about 520 CPU seconds instead of 32, because
its reading time grows with the square of the device count (`doc/failures/lane-parse-time.rst`).

The block benches in `benches/` (`ser5_order.sp`, `ser5_prbs.sp`, `delay_mux_order.sp`,
`retime_margin.sp`, `dr1_chain.sp`, `driver_levels.sp`) are plain ngspice decks at tt, run from the
project root after `make netlists`, for example `ngspice -b benches/dr1_chain.sp`. Their figures are in
the design notes and in `doc/design_review.rst`. `doc/crossed_corners.rst` holds the crossed corners.

`.ci/run` installs the Python packages and runs `make test`. On a clean clone of commit 2d25435 it took
59 minutes of wall time on 8 cores and 290 CPU minutes in all, and its largest process (a transistor lane)
peaked at 3.7 GB. The three lanes run at once, about 3.7 GB each (the sum in use at once was not
measured), and bench `flow` takes another 57 CPU minutes on up to 4 threads. The specification aims at 30
minutes for CI and the plan at 45, so the run is 14 minutes over the plan. On a 2-core machine the same
CPU sum would need at least 145 minutes, past CI's limit of 120. The sign-off run ends in SIGNOFF OPEN:
every row fails only where `signoff/pending` lists it, and the three planted faults are caught.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks: `ser5`, `retime`, `delay_mux`, `ck_rep`, `predrv`, `sst_seg`, `tx_pad`, `ck_buf`, `zcal` |
| `spice/` | the levels above, `wire_drv`, `wire_tx` and `trio_tx_lane` |
| `channel/` | channel generator (scikit-rf reference, RLGC ladder with skin and dielectric branches) |
| `benches/` | far-end model, block benches and the behavioural stand-ins used while closing the lane |
| `rtl/` | the control logic `trio_tx_ctrl`, one module a file |
| `flow/` | the flow's configuration, constraints and timing scripts for `trio_tx_ctrl` |
| `ratetrio/` | symbol coding, measurements, the model and its block runs, calibration, the benches, the logic runner and plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, the cocotb bench (`tests/logic/`), test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review, block notes, failure notes and plots |

The plots in `doc/plots/` are generated and committed: `channel_loss.png` by
`python3 channel/build.py --plot`, `eye_tt.png` and `pulse_tt.png` by `python3 -m ratetrio.plots`, and
`model_stat_eye_ss.png` by bench `model`, each from the run named in its title.
