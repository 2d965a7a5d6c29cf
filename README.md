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
 | load on ph3 rise  |   | (bit centre)     |   | delay_mux* NAND delay line -> ckd,|    |   | replica legs|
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

 * drawn in Magic and checked with netgen (doc/layout.rst)
```

## Results

The figures below come from one `signoff run signoff/ratetrio.toml` through `.ci/run` on a clean clone of commit
5126b64, on a machine with nothing else running. In that commit every bench of `signoff/ratetrio.toml` simulates
`delay_mux` as drawn by `layout/delay_mux.py` and extracted (capacitance only), with the replica `ck_rep` ending
in two inverting stages and `ck_in` 294 ps after `ph0`. "Extracted" in the source column marks a figure from a
bench that holds the extracted `delay_mux` (benches `delay`, `model`, `clockpath` and `lane`); the other blocks
are xschem schematics and hand-written SPICE above them in every bench. The run ended in SIGNOFF OPEN (exit 0):
every row was met except the four that stand in `signoff/pending`, and the three planted faults were caught.
Figures marked "model" come from the NumPy lane model, built at each corner from the bench's own block
simulations. About 131 symbols a corner prove no low error rate. Two earlier clean-clone runs, of commits
b7437a0 and 61c80d6, wrote byte-equal lane decks and the same figures, so one run of a commit stands for its
figures.

| Figure | tt | ss | ff | Limit | Source and run |
|---|---|---|---|---|---|
| Symbol errors, PRBS7 through pads and channel | 0 | 0 | 0 | 0 | transistors, extracted, bench `lane` |
| Symbols compared | 132 | 131 | 133 | at least 127 | transistors, extracted, bench `lane` |
| Inner eye height, lowest far-end pair (mV) | 324 | 310 | 341 | at least 50 at ss | transistors, extracted, bench `lane` |
| Inner eye width, narrowest far-end pair (UI) | 0.73 | 0.73 | 0.73 | at least 0.30 at ss | transistors, extracted, bench `lane` |
| Residual skew at the worse edge, B 100 ps late (ps) | 22.4 | 15.1 | 17.8 | at most 15 (pending) | transistors, extracted, bench `lane`, trained codes |
| Rising-only / falling-only skew (ps) | 22.4 / −3.8 | 15.1 / 4.7 | −2.2 / 17.8 | | transistors, extracted, bench `lane` |
| A against C from PRBS edges (ps) | 0.7 | 0.5 | 0.7 | | transistors, extracted, bench `lane` |
| ser5 to `ckr` setup / hold, smallest (ps) | 344 / 335 | 611 / 76 | 136 / 585 | | transistors, extracted, bench `lane` |
| Delay codes of A and C / B, trained by the logic on the model | 25 / 0 | 16 / 0 | 41 / 0 | | logic on the model, bench `model` and bench `lane` |
| Lane power with PRBS (mW) | 84.3 | 77.2 | 91.7 | at most 200 at tt | transistors, extracted, bench `lane` |
| Model eye height / width against the lane, worst pair (%) | 2.8 / 2.1 | 3.3 / 4.3 | 2.9 / 2.1 | at most 20 | model and transistors, extracted, bench `lane` |
| Residual skew at the worse edge, B 100 ps late (ps) | 6.3 | 2.7 | 6.4 | at most 15 | model, extracted, bench `model` |
| Residual skew at the worse edge, B 100 ps early (ps) | 8.2 | 5.0 | 7.6 | at most 15 | model, extracted, bench `model` |
| Worst residual, B 100 to 112 ps late (ps) | 9.4 | 7.3 | 8.1 | | model, extracted, bench `model` |
| Statistical inner eye at an estimated 1e-12, 8 dB (mV) | 260 | 250 | 273 | | model (RJ 1 ps rms, noise 1 mV rms), extracted, bench `model` |
| Same on 12 dB flex (mV), stretch | 80 | 87 | 87 | at least 25 | model (RJ 1 ps rms, noise 1 mV rms), extracted, bench `model` |
| Output impedance, pull-up / pull-down after calibration at that corner (Ohm) | 50.5 / 50.1 | 51.7 / 51.7 | 50.1 / 49.4 | 45 to 55 | transistors, bench `driver` |
| Mid level error after calibration (% of swing) | 0.13 | 0.13 | 0.31 | at most 6 | transistors, bench `driver` |
| Delay line range (ps) | 274.5 | 427.6 | 166.7 | at least 150 | transistors, extracted, bench `delay`, fifth edges |
| Delay line largest step (ps) | 6.0 | 7.4 | 4.5 | at most 12 | transistors, extracted, bench `delay`, fifth edges |
| Delay line reversals | 0 | 0 | 0 | 0 | transistors, extracted, bench `delay`, fifth edges |
| Largest split of the rising and falling delays against code 0 (ps) | 0.49 | 1.21 | 0.58 | at most 1 (own row, pending at ss) | transistors, extracted, bench `delay`, fifth edges |
| Worst duty cycle of `ckd` over the codes (%) | 49.0 | 50.7 | 48.4 | | transistors, extracted, bench `delay`, fifth edges |
| Code 0 delay, `ck_in` to `ckd`, mean of the edges (ps) | 1346 | 1774 | 1020 | | transistors, extracted, bench `delay` |

| Figure at tt | Value | Limit | Source and run |
|---|---|---|---|
| De-emphasis with the post tap off (dB) | 0.00 | at most 0.5 | transistors, bench `deemph` |
| Largest de-emphasis at N = 56 (dB) | 13.31 | at least 6 | transistors, bench `deemph` |
| Largest de-emphasis step at N = 56 (dB) | 1.34 | at most 1.5 | transistors, bench `deemph` |
| Mid level error, worst of 20 mismatch samples (% of swing) | 0.85 | at most 6 | transistors, bench `driver`, group weights on the kit devices |
| Output impedance over the 20 samples, up / down (Ohm) | 49.9 to 51.9 / 48.3 to 54.2 | 45 to 55 | transistors, bench `driver` |
| Sigma of one wire's clock path, `ck_in` to the slice output, rising / falling (ps) | 4.51 / 4.45 | at most 0.47 (own rows, pending) | transistors, extracted, bench `clockpath`, 20 mismatch samples |
| A against C at 3 sigma, sqrt(2) times 3 sigma of one path, rising / falling (ps) | 19.1 / 18.9 | 2 (skew budget term) | from the row above |
| Logic bench failures / cases | 0 / 58 | 0 / at least 6 | RTL in Icarus, bench `logic` |
| Output bits unknown or off their reset value, held and after a reset during training | 0 | 0 | RTL in Icarus, bench `logic` |
| Trainings with more than one step left, of 1000 at 10 % / 20 % CAL_RES sample errors | 1 / 24 | | RTL in Icarus, bench `logic` |
| Router violations of the control logic | 0 | 0 | OpenROAD flow on sky130hd, bench `flow` |
| Setup / hold slack at the slow Liberty (ns) | 0.132 / 0.311 | at least 0 | routed, extracted, bench `flow` |
| Setup / hold slack at the fast Liberty (ns) | 1.482 / 0.110 | at least 0 | routed, extracted, bench `flow` |

The lane's power at tt by supply group, in the same run (bench `lane`): `ser5` and retimes 3.6 mW, the delay
lines and their replica 20.3 mW, pre-drivers 13.0 mW, slices and pads 46.0 mW and the clock buffer 1.5 mW,
84.3 mW in all against the estimate of 67 mW that the lane was designed to (`doc/lane.rst`). The delay lines
took 13.5 mW on the schematic (run of d4fdafb); the drawn wiring and the larger local clock drivers and
buffers that it needs (finding R7-4) add 6.8 mW.

The eye of every far-end pair in the same run (transistors, `delay_mux` extracted):

| Pair | tt height (mV), width (UI) | ss | ff |
|---|---|---|---|
| AB | 340, 0.75 | 310, 0.73 | 359, 0.75 |
| BC | 324, 0.73 | 313, 0.73 | 341, 0.73 |
| CA | 335, 0.75 | 322, 0.75 | 353, 0.75 |

The height and the width are each the worst over the three pairs, and the model is compared with the lane
pair by pair, the largest error counting (`doc/model.rst`).

The lane's timing figures carry numerical error at ngspice's default tolerances, which CI keeps for its time.
`make lane-trtol` runs the same lane at tt, ss and ff with `trtol` at 1 instead of 7 (about twice the CPU), and
the difference is the numerical error that we state for each timing figure (`doc/lane.rst`, section Numerical
error). Both runs are of the schematics and code of commit b7437a0, transistors, with the same trained codes
and no symbol error. That was before `delay_mux` lost its estimated wire loads, and `make lane-trtol` has not
been run again since, so these figures are of the schematics of b7437a0.

| Lane timing figure (ps), CI / `trtol=1` | tt | ss | ff | Numerical error, tt / ss / ff |
|---|---|---|---|---|
| Residual skew at the worse edge | 13.0 / 11.2 | 8.9 / 7.9 | 20.4 / 14.9 | 1.8 / 1.1 / 5.5 |
| Rising-only skew | 5.1 / 3.6 | 8.9 / 7.9 | −2.4 / −3.8 | 1.5 / 1.1 / 1.4 |
| Falling-only skew | 13.0 / 11.2 | 0.7 / 0.0 | 20.4 / 14.9 | 1.8 / 0.8 / 5.5 |
| A against C from PRBS edges | −0.6 / −0.9 | −1.1 / −1.3 | −0.7 / −0.9 | 0.3 / 0.2 / 0.2 |
| B against C from PRBS edges | 1.7 / −0.2 | −4.8 / −5.9 | 1.7 / −3.5 | 2.0 / 1.1 / 5.2 |
| ser5 to `ckr` setup, smallest | 343 / 335 | 615 / 611 | 129 / 122 | 7.4 / 4.4 / 7.6 |
| ser5 to `ckr` hold, smallest | 336 / 344 | 74 / 77 | 591 / 601 | 8.5 / 3.4 / 9.4 |

The eye width stays at 0.75 UI at every corner, the eye height moves by at most 1.6 mV and the power by 0.1 mW.
A channel netlist that differed only in its fifth digit moved the worse edge at tt by 3.8 ps at CI's settings
(`doc/failures/lane-channel-threads.rst`), which is the same kind of error. The skew budget carries the numerical
error as a term of its own (`doc/lane.rst`, section Skew budget). At `trtol=1` the ff lane meets 15 ps, so its
miss in CI is no larger than its numerical error, but the row is judged on CI's figure and stays pending.

| Cost in the clean-clone run of commit 5126b64 | tt | ss | ff |
|---|---|---|---|
| kit device instances of the transistor lane | 4792 | 4792 | 4792 |
| CPU of the transistor lane (s) | 1286 | 974 | 1285 |
| peak memory of the transistor lane (MB) | 3370 | 3371 | 3371 |
| CPU of the lane bench's own block runs (s): replica leg, delay sweep, pulse runs, training in Icarus | 494 | 454 | 338 |
| CPU of bench `model` (s), ngspice and model | 619 + 10 | 548 + 10 | 512 + 11 |
| CPU of bench `delay` (s), 5 ps step limit, fifth edges | 547 | 568 | 574 |
| CPU of bench `driver` (s) | 11 | 13 | 17 |

In the same run bench `flow` took 654 CPU s on one thread, bench `deemph` 81 s, bench `logic` 53 s, the
driver's 20 mismatch samples 192 s and bench `clockpath` 210 s over its 20 samples. The planted faults' benches
printed 1115 CPU s, most of it bench `model` again at three corners with its own block runs. Against the run of
d4fdafb, whose benches simulated the schematic of `delay_mux`, every bench that holds the extracted block
took 1.5 to 2.5 times the CPU (lane 1.7, bench `delay` 2.5, bench `model` 2.4 times), while bench `driver`
and bench `deemph` took 1.0 and 1.05 times; bench `flow`, which holds no transistor block, took 1.4 times.
The three lanes of the working tree of that commit, run outside CI with fewer runs beside them, took 1056, 866
and 1066 CPU s. No bench reads another bench's results (finding R6-1), so the lane and bench `model` each make
the same delay sweep and pulse runs at their corner.

Each wire's delay line is a fine stage and seven NAND-selected segments of eight MIM units (`doc/delay_path.rst`).
Half of every step's units sit on a node that falls and half on one that rises for the same clock edge, so the
rising and falling delays of every code move together (finding R5-16). As drawn, its gates put 1.35 ns between `ck_buf`
and `ckd` at code 0 at tt, 1.77 ns at ss and 1.02 ns at ff, so a replica of the line at code 0 (`ck_rep`, a
schematic) clocks the first retimes, and the hand-over onto `ckd` sees the code's delay plus 195 to 368 ps by
which the drawn line trails the replica (finding R7-1).

The phases and the 1.25 GHz clock come from outside the IP with one fixed relation at every corner: `ck_in`
rises 294 ps after every `ph0` rise, both taken at their sources at half supply, each source behind 100 Ohm
with 40 ps edges. On the schematics every sign-off corner and every crossing samples the ser5 bit with `ck_in`
anywhere from 203 to 386 ps after `ph0`, so the relation holds within ±91 ps, bound by ff on one side and by
`ss_cold` on the other (`make clock-window`, `doc/delay_path.rst`, section Clock relation). The window deck
holds no `delay_mux`, so the drawn line does not enter it. The window has no
jitter or mismatch in it. The lane, `benches/dr1_chain.sp` and `benches/retime_margin.sp` use that relation,
and the lane prints the smallest setup and hold of every ser5 output against `ckr` (the results table).

A and C share one delay code, so their skew comes from mismatch alone. Bench `clockpath` runs one wire's clock
path (`ck_buf`, `delay_mux` at the trained code, the retimes on `ckd`, the main pre-driver and its 64-unit
slice group into a pad load) over 20 mismatch samples at tt. The skew budget gives A against C 2 ps at 3 sigma,
which leaves one path a sigma of 0.47 ps. With the pre-driver's weight on its kit devices (finding R6-5) the
run of b7437a0 gives 5.01 and 3.79 ps, against 7.47 and 4.60 ps when the four main pre-drivers were one
mismatch draw, and the runs of 234bd79 and d4fdafb give 4.90 and 3.69 ps. With `delay_mux` extracted, each
finger of the drawn block is a mismatch draw of its own, and the run of 5126b64 gives 4.51 and 4.45 ps. A
against C at 3 sigma is then 19.1 ps for the rising and 18.9 ps for the falling output, and
rows `ac_path_rise` and `ac_path_fall` stand in `signoff/pending`. The fix is to split `dly_ac` and train C
against B with A at mid (finding R5-17), which is the step after the specification is built
(`doc/clock_path.rst`).

The residual skew row is taken at the worse edge, the larger of the rising-only and the falling-only BC-to-CA
skews (finding R5-9), and the lane prints each wire's far-end timing for its rising and falling transitions.
Three recorded attempts brought it from 36.8 ps (ss, balanced line) to 19.1 ps (ff, pre-driver NAND stacks) on
the schematic, and the third, the mux's local clocks, did not move the toggle. On the schematic of `delay_mux`
(run of d4fdafb) it was 13.4, 9.1 and 19.0 ps at tt, ss and ff. With the extracted block (run above) it is
22.4, 15.1 and 17.8 ps: the drawn mux sends the symbols that start on a falling `ckd` (E) up to 5.6 ps early at tt
and 3.9 ps at ff and up to 7.3 ps late at ss, where the schematic kept them within 1.6 ps at tt, and in the toggle each wire
rises on one parity and falls on the other, so that parity adds to half the difference of the rising-only and
falling-only skews (failure note on the drawn latches). `skew_lane` stands in `signoff/pending` with these
figures and its best figure (`doc/failures/lane-edge-split.rst`).

The crossed corners of every block are in `doc/crossed_corners.rst`.

`delay_mux` is drawn in Magic by `layout/delay_mux.py` and judged in its own configuration,
`signoff/delay_mux.toml` (`doc/layout.rst`), and every bench of `signoff/ratetrio.toml` simulates its extraction
(capacitance only). The figures below are from the clean-clone run of 5126b64: its DRC, LVS, area and range
run in `signoff/delay_mux.toml`, and bench `delay` on the extraction (the results table above).

| Drawn `delay_mux` | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| DRC errors, Magic full rules and the kit's KLayout deck | 0 | | | 0 | layout |
| LVS against the xschem netlist (netgen, kit setup) | match | | | match | layout and schematic |
| Area (µm²), 538 x 22 µm | 11980 | | | | layout |
| Wiring on the extracted nets, in all (fF) | 1851 | | | | extracted |
| Delay range, code 0 to 63, worse edge (ps) | 274.5 | 427.6 | 166.7 | at least 150 | extracted, bench `line` |
| Largest step / reversals / edge split against code 0 (ps, -, ps) | 6.0 / 0 / 0.49 | 7.4 / 0 / 1.21 | 4.5 / 0 / 0.58 | 12 / 0 / 1 | extracted, bench `delay`, 64 codes |
| `ckd` at code 0 after `ckr` (ps) | 265 | 368 | 195 | | extracted line, schematic replica, a deck outside CI on the working tree before the last sizes of `ckdb` (6 µm, now 6.6) and the output buffers |
| Hand-over onto `ckd`: smallest setup (code 0) / hold (code 63) (ps) | 155 / 336 | 237 / 107 | 107 / 509 | at least 100 (finding DR-1) | extracted, `benches/dr1_chain.sp` outside CI, 60 rail bits, none lost, same working tree as the row above |

The drawn line is about 1.3 times as slow as its schematic, because each node of the line carries 8.5 to 17 fF
of wiring where the schematic had estimated 1 fF, and the latches' nodes and local clocks carry 18 to 42 fF.
Three changes, each in the schematic and the layout script alike, let the lane run on the extraction: held-off
switches of 1.26 µm keep the drawn line's edges together (finding R7-2); larger local clock drivers, latch
inputs and output buffers close the latches in time and keep the E and O symbols and the two outputs in step
(finding R7-4, `doc/failures/delay_mux-drawn-latches.rst`); and the replica `ck_rep`, still a schematic, ends
in two inverting stages so that `ckd` comes 195 to 368 ps after `ckr`, with the clock relation moved to 294 ps
(finding R7-1, `doc/failures/delay_mux-drawn-parasitics.rst`). A replica drawn with the line's wiring would
spread `ckr` beyond the window of the clock relation, so when `ck_rep` is drawn its output stages must keep
these offsets.

![delay_mux as drawn](doc/plots/layout_delay_mux.png)

![Far-end eye at tt, delay_mux extracted](doc/plots/eye_tt.png)

Every row that `signoff` judges is met, the eye rows at ss on the lane with the extracted delay line and mux
and trained codes, except the four that stand in `signoff/pending` (`skew_lane` at every corner,
`delay_edge_split` at ss and the two A-to-C rows), and the drawn block's configuration ends in SIGNOFF PASS.
The parts of the specification that are not built yet (the datasheet, and the training trace that goes with
the mode table and training sequence of `doc/logic.rst`) are listed in `signoff/pending`, which CI prints. The
findings of the latest reviews that are still open (the lane's skew, the model's placement of the wires, A
against C and the second training phase) are listed in the design review.

## Building and testing

The project uses ngspice 45, xschem, Magic, Netgen, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME` and KLayout (its Python module under `$PYTHON_EXE` for the layout
picture), and
Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib and cocotb. It also needs `signoff`, the
project's sign-off tool, which runs the benches at the typical, slow and fast corners and holds each
figure to the specification. Only a last line of SIGNOFF PASS is signed off. A row listed in
`signoff/pending` that fails makes it end in SIGNOFF OPEN. It judges only what is built, so the parts of
the specification that `signoff/pending` lists as not built yet are not signed off by a SIGNOFF PASS.

| Command | What it does |
|---|---|
| `make` | netlists the leaf blocks, builds the channel and runs the lane at typical, showing its progress |
| `make test` | the test command: pytest, the pending list, then `signoff run` on `signoff/ratetrio.toml` and on `signoff/delay_mux.toml` |
| `make layout` | draws `delay_mux` in Magic with `layout/delay_mux.py` into `build/layout/delay_mux.gds` |
| `make layout-png` | the committed picture of the layout, `doc/plots/layout_delay_mux.png`, by `layout/plot.py` through KLayout's Python module |
| `make delay`, `make model`, `make driver`, `make deemph` | one bench at typical through `signoff sim` |
| `make logic` | the logic bench (RTL in Icarus under cocotb) |
| `make flow` | the control logic through the stock OpenROAD flow on sky130hd, routed and timed at its slow and fast Liberty |
| `make pulse` | the lane's pulse response of wire A with the post tap on, at typical |
| `make edges` | one wire's rising against falling transitions at both pads, at tt, ss and ff (`python3 -m ratetrio.edges --toggle` for the training toggle, `doc/driver.rst`) |
| `make clock-window`, `make clock-crossed` | the window of `ck_in` delays after `ph0` in which the first retimes take every ser5 bit, at the sign-off corners and crossings, and at the four crossings alone (`doc/delay_path.rst`) |
| `make lane-trtol` | the lane as sign-off runs it at tt, ss and ff, with ngspice's `trtol` at 1, for the numerical error of its timing figures (`doc/lane.rst`) |
| `make standin` | the lane on behavioural stand-ins, as it was first closed |

| Bench | What it runs | Corners |
|---|---|---|
| `delay` | `delay_mux` driven by `ck_buf`, all 64 codes on both clock edges | tt, ss, ff |
| `line` (`signoff/delay_mux.toml`) | the extracted `delay_mux` driven by `ck_buf`, codes 0 and 63, range on the worse edge | tt, ss, ff |
| `deemph` | three `wire_drv` into the far-end star, every post setting up to the clamp | tt |
| `driver` | the impedance loop closed on `zcal`, then the calibrated driver's impedance and mid level | tt, ss, ff, 20 mismatch samples at tt |
| `model` | block runs, calibration and training through the logic on the model, B 100 ps late and early | tt, ss, ff |
| `lane` | its own block runs, calibration and training through the logic on the model with B 100 ps late, then the whole transistor lane with the logic's rails and codes | tt, ss, ff |
| `logic` | the logic's self-checking bench around plants, the encoder and the reset test | none |
| `flow` | `trio_tx_ctrl` through the installed OpenROAD flow scripts (`flow/`), router violations and slack at the slow and fast Liberty | none |

Every ngspice run under sign-off starts with the kit's compatibility mode (`ngbehavior=hsa`) and
`ng_nomodcheck`: the lane, pulse, clock-path and detector decks from the kit's own start-up file
(`libs.tech/ngspice/spinit`), which their benches copy beside them, and the other decks from sign-off's own.
Without it ngspice reads the lane's netlist in about 520 CPU seconds instead of 32, because its reading time
grows with the square of the device count (`doc/failures/lane-parse-time.rst`).

The block benches in `benches/` (`ser5_order.sp`, `ser5_prbs.sp`, `delay_mux_order.sp`,
`retime_margin.sp`, `dr1_chain.sp`, `driver_levels.sp`) are plain ngspice decks at tt, run from the
project root after `make netlists`, for example `ngspice -b benches/dr1_chain.sp`. Their figures are in
the design notes and in `doc/design_review.rst`. `doc/crossed_corners.rst` holds the crossed corners.

`.ci/run` installs the Python packages and runs `make test`. On a clean clone of commit 5126b64, with an empty
HOME and nothing else running on the machine, it exited with 0 after 41.1 minutes of wall time on 8 cores and
181.1 CPU minutes in all (GNU time, 10718 s user and 145 s system). Its largest process (a transistor lane)
peaked at 3.45 GB; the memory in use at once was not sampled in this run (15.7 GB at most in the run of
b7437a0). The sign-off run of `signoff/ratetrio.toml` ended in SIGNOFF OPEN with 29 of 33 rows met and the other
four in `signoff/pending`. Its three planted faults were caught (`skew_model_b_late` 38.5, 118.3 and 26.0 ps at
tt, ss and ff with the coarse selects crossed in the schematic and the layout script, so in the extraction
that the benches simulate; `logic_bench` 20 failures with training on the first sample; `zout_pullup` 42.7 to
44.0 Ohm with the replica leg drawn long). The run of `signoff/delay_mux.toml` ended in SIGNOFF PASS, with the
planted layout fault caught by LVS. Pytest ran 617 tests, all passed.

A second clean-clone run, of commit 11bb61f (this README and notes after 5126b64, no source changed), also
exited with 0, gave the same figures to the last digit, and took 41.5 minutes and 175.6 CPU minutes (10388 s
user and 150 s system); a third, of commit efae0f2 (notes only again), the same figures in 38.1 minutes and
166.4 CPU minutes (9832 s user and 151 s system).

The specification aims at 30 minutes for CI, and our budget is 180 CPU minutes with the layout and 45 minutes
of wall time on this machine. The wall time is met in both runs; the CPU sum is 1.1 minutes over the budget in
the run of 5126b64 and 4.4 and 13.6 minutes under it in the runs of 11bb61f and efae0f2, so it sits near the
budget's edge.
Against the run of d4fdafb (99.2 CPU minutes, benches on the schematic of `delay_mux`), the benches that hold
the extracted block took 1.5 to 2.5 times their CPU, where the design review's table gave the drawn block 30 of
the 180 minutes. It split as follows, from the CPU that each bench prints (CPU minutes, the share of the design
review's table in the last column):

| Part of the run | CPU (min) | Share |
|---|---|---|
| bench `lane`, tt, ss and ff, of which its own block runs 21.4 | 80.6 | 60 |
| bench `model`, tt, ss and ff | 28.5 | 15 |
| bench `delay`, tt, ss and ff | 28.1 | 10 |
| bench `flow` | 10.9 | 15 |
| benches `driver` (with its 20 samples), `clockpath`, `deemph` and `logic` | 9.6 | 15 |
| planted faults 18.6; pytest, netlists, channel, layout, the drawn block's configuration and installs 4.8 | 23.4 | 15 |
| the drawn block in the benches above | included above | 30 |
| total | 181.1 | 180 |

The benches share no block runs (finding R6-1): the lane makes its own delay sweep, pulse runs, calibration and
training at each corner (1286 CPU s over the three in this run), and the planted fault in `delay_mux` makes its
own. Four full 64-code sweeps of the extracted line at each corner (bench `delay`, the lane's, bench `model`'s
and the fault's) are now about 70 of the 181 minutes. CPU sums also move from run to run by more than the work
does on this machine: the clean-clone runs of 234bd79 and d3ed0ab took 88.3 and 92.6 CPU minutes, that of
b7437a0 142.8 and that of 61c80d6 133.4 CPU minutes for much the same work, and work running beside CI costs
1.3 to 1.7 times the CPU (failure note on CI's CPU budget). No run held to two cores was made of this commit.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks: `ser5`, `retime`, `delay_mux`, `ck_rep`, `predrv`, `sst_seg`, `tx_pad`, `ck_buf`, `zcal` |
| `layout/` | the script that draws `delay_mux` in Magic, and the one that renders its picture |
| `spice/` | the levels above, `wire_drv`, `wire_tx` and `trio_tx_lane` |
| `channel/` | channel generator (scikit-rf reference, RLGC ladder with skin and dielectric branches) |
| `benches/` | far-end model, block benches and the behavioural stand-ins used while closing the lane |
| `rtl/` | the control logic `trio_tx_ctrl`, one module a file |
| `flow/` | the flow's configuration, constraints and timing scripts for `trio_tx_ctrl` |
| `ratetrio/` | symbol coding, measurements, the model and its block runs, calibration, the benches, the logic runner and plots |
| `signoff/` | sign-off configurations (`ratetrio.toml` of kind models, `delay_mux.toml` of kind analog for the drawn block), the locked limits and the pending list |
| `tests/` | pytest, the cocotb bench (`tests/logic/`), test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review, block notes, failure notes and plots |

The plots in `doc/plots/` are generated and committed: `channel_loss.png` by
`python3 channel/build.py --plot`, `eye_tt.png` and `pulse_tt.png` by `python3 -m ratetrio.plots`,
`model_stat_eye_ss.png` by bench `model`, `flow_trio_tx_ctrl.png` by `flow/plot.py` and `layout_delay_mux.png`
by `layout/plot.py` (`make layout-png`), which writes the SHA-256 of its GDS into the picture. `eye_tt.png`
and `model_stat_eye_ss.png` are from the clean-clone sign-off run of commit 5126b64 (`delay_mux` extracted),
`pulse_tt.png` from `make pulse` on the balanced line at tt (schematics of commit 63c4951, first-cut driver
codes, before `delay_mux` was drawn), and the
routed block from the flow run in `doc/flow.rst`.
