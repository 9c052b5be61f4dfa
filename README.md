# lishyst

lishyst is the data slicer of a duty-cycled wake-up radio, built as a hard macro on IHP SG13G2 with sg13_lv MOS devices only. It compares a bidirectional input current with two thresholds, +Iref and -Iref, that only the reference current sets. It resolves within 300 ns, draws under 12 uA from 1.2 V, powers down between listen windows and wakes with its output low. The technique follows Chong and Smith, "A CMOS current comparator with well-controlled hysteresis" (sections "Basic principle" and "Silicon implementation"): copies of Iref are steered into a high-impedance comparison node through a switch pair that the output drives, so the loop regenerates with Ith+ = |Ith-| = Iref.

Every block is a transistor netlist. The mirror bank and the comparator core are drawn in Magic and extracted (capacitance only), and every locked row simulates their extracted netlists. The conveyor and the output block are simulated from their schematics.

## Block diagram

```
            +--------------+  CMP   +-------------------------+  BUF   +-----------------------+
 IN ------->| conveyor     |------->| core: switches,         |------->| output: inv1 (gated), |---> OUT
 (X)        | class AB     | +Iin   | steering, clamps,       |<-------| inv2, wake timer      |
            +--------------+        | buffer, hold clamp      | SW SWB | (replica of the       |
                ^                   +-------------------------+ HOLD   |  negative path)       |
                | NG NC PG PC          ^ ICN ICP  ^ NG NC PG PC        +-----------------------+
                |                      |          |                              ^ PG PC
            +---+----------------------+----------+------------------------------+-------+
 IREF ----->| mirror bank: cascode diodes and the two cascoded copies of Iref             |
 PD ------->+------------------------------------------------------------------------------+  (PD goes to every block)
```

A current pushed into IN enters the conveyor's X node, one NMOS gate-source voltage above VSS. The conveyor folds each of its two paths once and delivers +Iin into CMP. In the low state SW is high, so the bank's NMOS copy of Iref (ICN) sinks from CMP through the core's switch while its PMOS copy (ICP) is steered to VSS. When the input exceeds +Iref, CMP rises, the two-follower buffer moves BUF, inv1 pulls SW low and the PMOS copy is switched into CMP. The loop holds until the input falls below -Iref. OUT is high above +Iref and low below -Iref.

## Running it

You need ngspice, Magic, Icarus Verilog 13 or later (12 cannot compile the model), the IHP SG13G2 PDK under PDK_ROOT, a python3 that can import the klayout module, and the sign-off command `signoff`, which the project relies on and does not contain. The runs in this README were made with ngspice-45, Magic 8.3.629, Icarus Verilog 13.0, signoff 1.6c and the PDK installed at $PDK_ROOT/ihp-sg13g2, which carries no release number (the latest section of its changelog is "Unreleased", dated 2024-10-14). `signoff` judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up and the work:

```
make          # builds both layouts and the Python environment, then runs the function bench at tt, which prints bits_right
make test     # checks the tools, runs the measurement tests, builds both layouts, runs signoff on all four configurations, and prints signoff/pending
```

The first run makes a Python environment in build/venv from the first python3 on PATH and installs pytest and matplotlib into it. The environment sees that Python's own packages, so the klayout module stays importable, and the recipe stops with a message if it is not. Every recipe puts build/venv/bin first on PATH, because the benches' post commands call python3. Delete build/venv to make it again.

`signoff sim` and `signoff run` label a run "schematic" whenever any cell of it comes from its schematic, which is also the case when the bank and core are extracted, so the tables below name the netlists of each figure themselves.

CI runs `bash .ci/run`, which installs make, python3 and python3-venv from Debian, stops with a message if ngspice, Magic, Icarus, `signoff` or the PDK is missing, and then calls `make test`. The last two whole runs on a clean clone took 686 and 693 s on 8 cores. The 30 mismatch samples at five corners take most of it, and the model bench about 2 minutes at each corner where it runs.

While you design, run one bench at one corner, for example `signoff sim signoff/lishyst.toml step --corner tt` after `make layout`. The review runs are make targets (`make review-runs`, or `trip-window`, `powerdown-input`, `wake-pulse` and `wake-strong` alone), and their output is written to doc/runs/. `make crossings` runs the short benches once at the 15 crossings of supply, temperature, process and passives in benches/crossings.toml and records the output in doc/runs/crossings.txt, failures too. It takes about 4 minutes on 8 cores and is not part of CI.

`make records` runs the long records on the model at tt (`make records CORNER=slow` at another corner, `make records-corners` at all three) and records the output in doc/runs/records_CORNER.txt, failures too. It then redraws doc/plots/ber.png from every record with `make ber-plot`. A corner takes about 42 minutes on 3 cores with the three corners run at once on 8 cores, of which the model and noise benches take 1.5 minutes and the Icarus runs the rest, and it is not part of CI.

## Blocks

| block | file | ports | function |
|---|---|---|---|
| lishyst_bank | netlist/lishyst_bank.spice | VDD VSS IREF PD NG NC PG PC ICN ICP | Takes IREF in a low-voltage cascode diode. NC is stacked on the diode, so no bias depends on a copy of itself. Holds the cascoded NMOS and PMOS copies of Iref that set the thresholds (drains ICN and ICP), beside the diodes that they copy. PD parks NG and NC at VSS and PG and PC at VDD. |
| lishyst_conveyor | netlist/lishyst_conveyor.spice | VDD VSS PD IN CMP NG NC PG PC | Class-AB first-generation conveyor at Iq = Iref. Each path is copied once and folded once into cascoded outputs. |
| lishyst_core | netlist/lishyst_core.spice | VDD VSS PD CMP BUF SW SWB HOLD ICN ICP NG NC PG PC | Switch pair and steering devices for ICN and ICP, CMP clamps, NMOS-then-PMOS follower buffer and hold clamp. |
| lishyst_output | netlist/lishyst_output.spice | VDD VSS PD BUF SW SWB HOLD OUT PG PC | inv1 gated by the released hold, two inv2 (SWB and OUT), and the wake timer. |
| lishyst | netlist/lishyst.spice | VDD VSS IN IREF PD OUT | Top level, instances of the four blocks only. |

The conveyor has no TIMER port and the output block takes PG and PC in its place. The wake timer runs from a replica of the negative path, because a copy of the real path slows down as a positive input grows (doc/notes/ports.md and doc/notes/wake-timer.md). The threshold copies sit in the bank, so each can be drawn in one common-centroid array with its diode.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | analog input | input current, positive into the pin, from a source of 10 MOhm and 1 pF |
| IREF | analog input | reference current, 0.5 to 4 uA, sourced into the pin |
| PD | digital input | power-down, active high |
| OUT | digital output | slicer decision, held low in power-down and during the wake-up hold |

## Results

The datasheet, doc/datasheet.md, is the user's guide to the macro: pins, operating conditions, electrical characteristics with their plots, the real-number model and how to integrate the macro. The tables below are the sign-off record behind it.

The locked rows come from `signoff run signoff/lishyst.toml` with the bank and core extracted and the conveyor and output block from their schematics (run "CI" below). The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), with Iref = 1 uA unless a row says otherwise. The figure is the worst over the row's corners, and the margin is what is left against the limit.

| run | what was run |
|---|---|
| CI | `bash .ci/run` on a clean clone, which calls `make test`: both layouts built, then `signoff run` on signoff/lishyst.toml, signoff/lishyst_bank.toml, signoff/lishyst_core.toml and signoff/lishyst_review.toml |
| crossings | `make crossings`, recorded in doc/runs/crossings.txt |
| records | `make records CORNER=tt`, `slow` and `fast`, recorded in doc/runs/records_tt.txt, records_slow.txt and records_fast.txt |

| row | limit | figure | where | margin | netlists | run |
|---|---|---|---|---|---|---|
| bits of a 16-bit +/-2 uA pattern captured by the flop | 16 | 16 | tt, slow, fast | | extracted bank and core | CI |
| Ith+ error at Iref 0.5, 1, 4 uA | within 3 % | 2.13 % | tt, 4 uA | 0.87 % | extracted bank and core | CI |
| Ith- error at Iref 0.5, 1, 4 uA | within 3 % | 1.22 % | tt, 1 uA | 1.78 % | extracted bank and core | CI |
| Ith+ error, mean +/- 3 sigma of 30 mismatch samples | within 12 % | 7.87 % | slow | 4.13 % | extracted bank and core | CI |
| Ith- error, mean +/- 3 sigma of 30 mismatch samples | within 12 % | 10.01 % | slow | 1.99 % | extracted bank and core | CI |
| largest ramp lag | 0.5 % of Iref | 0.35 % | tt, 1 uA | 0.15 % | extracted bank and core | CI |
| step -2 to +2 uA, input edge to OUT at VDD/2 | 300 ns | 268.0 ns | fast | 32.0 ns | extracted bank and core | CI |
| step +2 to -2 uA | 300 ns | 250.7 ns | fast | 49.3 ns | extracted bank and core | CI |
| active supply current, including IREF | 12 uA | 9.82 uA | tt, OUT low | 2.18 uA | extracted bank and core | CI |
| power-down supply current, reference off | 50 nA | 19.2 nA | fast | 30.8 nA | extracted bank and core | CI |
| highest OUT after release at 0.8 uA | 10 % of VDD | 0.012 % | fast | | extracted bank and core | CI |
| release to OUT rising at 1.2 uA | 2 us | 1.64 us | slow | 0.36 us | extracted bank and core | CI |
| OUT rising edges after release at 1.2 uA | 1 | 1 | every corner | | extracted bank and core | CI |
| model step error against the transistors, larger of rise and fall | 20 % | 8.66 % | slow | 11.34 % | model against extracted bank and core | CI |

The step reads 232/225 ns at tt and 199/210 ns at slow (rise/fall). The model's step error is 2.89 % at tt and 5.85 % at fast, and its parameters come from block runs on the same netlists at each corner (doc/notes/model.md). The stretch rows are missed: the step takes 268 ns against 150 ns, and the mismatch error is 7.9 % and 10.0 % against 6 %. Both stand in signoff/pending.

The project's own configuration, signoff/lishyst_review.toml, holds the cases from the design reviews at the three corners, at the skewed process corners sf and fs (1.2 V, 27 C), and at six crossings where a margin was thinnest (fs at 1.08 V and -20 C, fs at 1.08 V and 85 C, fs at 1.32 V and 85 C, sf at 1.32 V and 85 C, ss at 1.08 V and 85 C, and ff at 1.32 V and 85 C with the passives at wcs). A row without a corner list holds at all eleven. Every figure in this table comes from the CI run, with the bank and core extracted.

| review row | limit | figure | where |
|---|---|---|---|
| CMP trip to the nearer window edge | at least 0.1 V | 0.103 V | fs, 1.08 V, -20 C |
| the same at Iref = 4 uA | at least 0.1 V | 0.111 V | tt |
| power-down current with +2 uA at IN | 50 nA | 18.0 nA | fast |
| lowest IN voltage in power-down at -2 uA | above -0.3 V | -0.218 V | slow |
| highest OUT after a 100 ns power-down | 10 % of VDD | 0.012 % | fs, 1.32 V, 85 C |
| Ith+ and Ith- error, mean +/- 3 sigma of 30 samples | within 12 % | 7.8 % and 9.3 % | sf and fs |
| step at sf and fs, rise and fall | 300 ns | 241 and 229 ns | sf and fs |
| step at the six crossings, rise and fall | 300 ns | 280 and 257 ns | sf at 1.32 V and 85 C, fs at 1.32 V and 85 C |
| power-down current at the hot crossings | 50 nA | 19.2 nA | ff at 1.32 V and 85 C, passives wcs |
| wake-up at sf and fs | 2 us, OUT low at 0.8 uA | 1.51 us, 0.012 % | sf, fs |
| the model's Ith+ and Ith- error, 100 (Ith - Iref) / Iref | within 3 % | 1.86 % and 1.17 % | tt |

Each drawn cell has its own configuration of kind analog at tt, slow and fast, where DRC and LVS run and one row holds that block alone. The rule rows come from the project's own measurement of the drawn GDS (measure/rules.py): the largest distance from an N+ area outside an NWell to a substrate tie (the kit's LU.b, 20 um), and the smallest space beside wide metal over its parallel run as a multiple of the kit's rule (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).

| cell row | limit | figure | where | run |
|---|---|---|---|---|
| bank: ICN copy error, ICN held at 0.55 V | within 3 % | 0.52 % | fast | CI |
| bank: ICP copy error, ICP held at 0.55 V | within 3 % | 0.78 % | fast | CI |
| core: net +/-1 uA step into CMP to BUF at VDD/2 | 120 ns | 78.8 ns | fast | CI |
| bank: largest distance from N+ to a substrate tie | 20 um | 16.4 um | layout | CI |
| core: the same | 20 um | 7.5 um | layout | CI |
| bank: smallest space beside wide metal against its rule | at least 1 | 1.11 (Metal1, 0.245 um against 0.22 um) | layout | CI |
| core: the same | at least 1 | 2.71 (Metal2, 0.65 um against 0.24 um) | layout | CI |

The crossings of the specification's ranges were run with `make crossings` on the extracted bank and core, and doc/runs/crossings.txt records that run. Every row holds at all 15 crossings. The thinnest trip margin is 0.103 V at fs, 1.08 V, -20 C, the slowest step is 280 ns rising at sf, 1.32 V, 85 C, and the largest power-down current is 19.2 nA at ff, 1.32 V, 85 C with the passives at wcs.

| crossing | Ith+, Ith- error, % | step rise, fall, ns | trip margin, V | power-down, nA | wake-up at 1.2 uA, us |
|---|---|---|---|---|---|
| ss, 1.08 V, -20 C | 1.11, 1.24 | 199, 210 | 0.116 | 0.0 | 1.64 |
| ss, 1.08 V, -20 C, passives bcs | 1.11, 1.24 | 199, 210 | 0.116 | 0.0 | 1.61 |
| ss, 1.08 V, 85 C | 1.87, 1.30 | 264, 252 | 0.183 | 1.0 | 1.58 |
| ss, 1.32 V, -20 C | 1.25, 0.91 | 214, 212 | 0.272 | 0.2 | 1.60 |
| ff, 1.08 V, 85 C | 2.55, -0.64 | 267, 251 | 0.134 | 16.7 | 1.16 |
| ff, 1.08 V, -20 C | 1.49, 1.19 | 201, 203 | 0.165 | 0.7 | 1.36 |
| ff, 1.32 V, 85 C, passives wcs | 2.71, -1.66 | 268, 251 | 0.138 | 19.2 | 1.20 |
| sf, 1.08 V, -20 C | 1.40, 0.96 | 210, 203 | 0.191 | 0.2 | 1.52 |
| sf, 1.08 V, 85 C | 2.18, 0.71 | 274, 245 | 0.116 | 4.3 | 1.47 |
| sf, 1.32 V, -20 C | 1.51, 0.53 | 222, 207 | 0.189 | 0.4 | 1.49 |
| sf, 1.32 V, 85 C | 2.28, 0.27 | 280, 245 | 0.121 | 5.0 | 1.46 |
| fs, 1.08 V, -20 C | 1.25, 1.38 | 191, 209 | 0.103 | 0.2 | 1.46 |
| fs, 1.08 V, 85 C | 2.06, 0.70 | 258, 257 | 0.108 | 5.7 | 1.35 |
| fs, 1.32 V, -20 C | 1.41, 1.21 | 202, 213 | 0.156 | 0.6 | 1.44 |
| fs, 1.32 V, 85 C | 2.25, -0.05 | 264, 257 | 0.127 | 6.8 | 1.35 |

Two of the project's own aims for margin are recorded here. Power-down is within 35 nA at every corner and crossing. The step misses 250 ns at fast and at seven rising and five falling crossings. Clamps referenced to a replica of the trip met it on the schematic, but ngspice could not simulate them at every corner, so they were taken out (doc/notes/step-response.md), and the step aim stands in signoff/pending. The trip margin at the fs crossings was met by sizing inv1's PMOS and two CMP clamps (doc/notes/cmp-trip.md).

### Long records on the model

The long records run the real-number model in Icarus through 100,000 random bits at 2 us a bit at each input amplitude, and through 5000 power-down releases at 0.8 uA, with input noise from a `.noise` run of the conveyor and copies at the same corner (benches/noise.sp and benches/records.toml, run "records"). The datasheet describes the method. The noise densities come from the transistors with the bank and core extracted, and every other figure from the model.

| figure | tt | slow | fast |
|---|---|---|---|
| input noise at 1 MHz, low and high state | 1.58, 1.65 pA/sqrt(Hz) | 1.49, 1.57 pA/sqrt(Hz) | 1.68, 1.74 pA/sqrt(Hz) |
| input noise over 100 kHz to 10 MHz, low and high state | 13.5, 14.9 nA rms | 11.4, 12.5 nA rms | 16.9, 18.9 nA rms |
| BER at 1.02 uA | 0.499 | 0.489 | 0.499 |
| BER at 1.05 to 1.08 uA | 0.500 to 0.104 | 0.250 | 0.250 |
| BER at 1.1, 1.2, 1.5 and 2 uA | below 3.0e-5 | below 3.0e-5 | below 3.0e-5 |
| false wake-ups at 0.8 uA over 0.1 s of listening | none, below 30 per s | none, below 30 per s | none, below 30 per s |

The bit error rate falls to nothing between 1.08 and 1.1 uA at every corner. Near the thresholds the decision takes longer than half a bit, because CMP charges with the small net current, so at 2 us a bit the slicer needs an input 10 % beyond Iref. Noise plays almost no part at these amplitudes.

doc/design_review.rst lists every review finding with the run that covers it. doc/notes/ keeps each design failure met so far with its cause and fix, and doc/runs/ keeps the recorded runs.

## Layout

The mirror bank and the comparator core are drawn by one Magic script each (layout/lishyst_bank.tcl, layout/lishyst_core.tcl). Each script places the kit's device generators, the common-centroid arrays with dummies at their ends, the guard rings and substrate ties, and wires them at fixed coordinates. `make layout` writes the cells to build/layout, and `make views` draws the PNG views below from the GDS (doc/draw_cell.py). No GDS, .mag or extracted netlist is committed.

| cell | size | area | wiring | DRC, LVS |
|---|---|---|---|---|
| lishyst_bank | 33.9 x 139.1 um | 4709 um2 | 301 fF | zero errors, match (CI) |
| lishyst_core | 52.3 x 23.1 um | 1209 um2 | 75 fF | zero errors, match (CI) |

The bank holds one NMOS array (dummy, MN0, MN1, MN2, MN3, MN3, MN2, MN1, MN0, dummy, in 2.25/15 fingers and MN3 in 0.75/10) and one PMOS array (dummy, MP2, MP1, MP1, MP2, dummy, in 2/4 fingers), so the ICN and ICP copies share a centroid with the diodes that they copy. In the core the switch pair and the steering pair stand in two columns with each PMOS above its NMOS, ICN and ICP run on tracks mirrored about CMP, and CMP is one Metal3 track of 12.5 um (9.5 fF extracted, against the 15 fF estimate of the schematic). doc/notes/bank-layout.md and doc/notes/core-layout.md give the rules that were met on the way.

| lishyst_bank | lishyst_core |
|---|---|
| ![lishyst_bank](doc/lishyst_bank.png) | ![lishyst_core](doc/lishyst_core.png) |

## Status

`signoff run` ends in SIGNOFF PASS on all four configurations (run CI). Every locked row is met with the bank and core extracted, including the model's step error, and every planted fault is caught: the wake-hold slip (tests/faults/wake_hold_latch.patch, by wake_hold), the mirror-ratio slip in the bank's ICN copy (tests/faults/mirror_ratio.patch, by threshold_typical_pos on the transistors at 14.6 % and by the model's Ith+ row at 14.8 %), and the cascode gate on the wrong bias in the bank's layout (tests/faults/cascode_bias.patch, by LVS). signoff/pending lists what stays open: the two locked stretch rows and the project's 250 ns step aim, which are missed and gate nothing, and one labelling fault of the sign-off tool.

## Files

| path | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top level |
| layout/ | the Magic scripts of the drawn bank and core |
| benches/ | plain ngspice decks, one per bench, the crossings configuration and the records configuration |
| model/ | the real-number SystemVerilog model, its testbenches, and the block decks from which the model bench takes its parameters |
| measure/ | the measurements that the benches' post commands run on the written waveforms, the model bench, the long-record driver, and the rule measurement of the drawn GDS |
| tests/ | pytest tests of the measurements on synthetic waveforms and drawn test layouts, and the planted faults under tests/faults/ |
| signoff/ | the locked limits, the project's configurations and the pending list |
| doc/ | the datasheet, design review, design notes, recorded runs, the layout views with their script, and the datasheet's plots with their generators (doc/plots/) |
