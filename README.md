# lishyst

lishyst is the data slicer of a duty-cycled wake-up radio, built as a hard macro on IHP SG13G2 with sg13_lv MOS devices only. It compares a bidirectional input current with two thresholds, +Iref and -Iref, that only the reference current sets. It resolves within 300 ns, draws under 12 uA from 1.2 V, powers down between listen windows and wakes with its output low. The technique follows Chong and Smith, "A CMOS current comparator with well-controlled hysteresis" (sections "Basic principle" and "Silicon implementation"): copies of Iref are steered into a high-impedance comparison node through a switch pair that the output drives, so the loop regenerates with Ith+ = |Ith-| = Iref.

Every block is a transistor netlist. Nothing is drawn yet, so every figure below comes from the schematic.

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

Every figure is from the schematic with the kit's corner models and junction areas. The locked rows come from one CI run on a clean clone (`bash .ci/run`, which calls `make test` and so `signoff run signoff/lishyst.toml` and `signoff run signoff/lishyst_review.toml`). The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), with Iref = 1 uA unless a row says otherwise. The figure is the worst over the row's corners, and the margin is what is left against the limit.

| row | limit | figure | where | margin |
|---|---|---|---|---|
| bits of a 16-bit +/-2 uA pattern captured by the flop | 16 | 16 | tt, slow, fast | |
| Ith+ error at Iref 0.5, 1, 4 uA | within 3 % | 2.12 % | tt, 4 uA | 0.88 % |
| Ith- error at Iref 0.5, 1, 4 uA | within 3 % | 1.06 % | tt, 1 uA | 1.94 % |
| Ith+ error, mean +/- 3 sigma of 30 mismatch samples | within 12 % | 8.29 % | fast | 3.71 % |
| Ith- error, mean +/- 3 sigma of 30 mismatch samples | within 12 % | 10.14 % | slow | 1.86 % |
| largest ramp lag | 0.5 % of Iref | 0.30 % | tt, 0.5 uA | 0.20 % |
| step -2 to +2 uA, input edge to OUT at VDD/2 | 300 ns | 274 ns | fast | 26 ns |
| step +2 to -2 uA | 300 ns | 258 ns | fast | 42 ns |
| active supply current, including IREF | 12 uA | 10.0 uA | tt, OUT low | 2.0 uA |
| power-down supply current, reference off | 50 nA | 19.4 nA | fast | 30.6 nA |
| highest OUT after release at 0.8 uA | 10 % of VDD | 0.010 % | fast | |
| release to OUT rising at 1.2 uA | 2 us | 1.59 us | slow | 0.41 us |
| OUT rising edges after release at 1.2 uA | 1 | 1 | every corner | |
| model step error against the transistors | 20 % | not built | pending | |

The step reads 246/233 ns at tt and 212/219 ns at slow (rise/fall). The stretch rows are missed: the step takes 274 ns against 150 ns, and the mismatch error is 8.3 % and 10.1 % against 6 %. Both stand in signoff/pending.

The project's own configuration, signoff/lishyst_review.toml, holds the cases from the design reviews at the three corners, at the skewed process corners sf and fs (1.2 V, 27 C), and at six crossings where a margin was thinnest (fs at 1.08 V and -20 C, fs at 1.08 V and 85 C, fs at 1.32 V and 85 C, sf at 1.32 V and 85 C, ss at 1.08 V and 85 C, and ff at 1.32 V and 85 C with the passives at wcs). A row without a corner list holds at all eleven.

| review row | limit | figure | where |
|---|---|---|---|
| CMP trip to the nearer window edge | at least 0.1 V | 0.077 V, missed (pending) | fs, 1.08 V, 85 C |
| the same at tt, slow, fast, sf and fs | at least 0.1 V | 0.101 V | fs |
| the same at Iref = 4 uA | at least 0.1 V | 0.126 V | tt |
| power-down current with +2 uA at IN | 50 nA | 18.2 nA | fast |
| lowest IN voltage in power-down at -2 uA | above -0.3 V | -0.218 V | slow |
| highest OUT after a 100 ns power-down | 10 % of VDD | 0.011 % | fs, 1.32 V, 85 C |
| Ith+ and Ith- error, mean +/- 3 sigma of 30 samples | within 12 % | 8.2 % and 9.4 % | sf and fs |
| step at sf and fs, rise and fall | 300 ns | 260 and 238 ns | sf and fs |
| step at the six crossings, rise and fall | 300 ns | 296 and 265 ns | sf at 1.32 V and 85 C, fs at 1.32 V and 85 C |
| power-down current at the hot crossings | 50 nA | 19.4 nA | ff at 1.32 V and 85 C, passives wcs |
| wake-up at sf and fs | 2 us, OUT low at 0.8 uA | 1.48 us, 0.011 % | sf, fs |

The review figures come from the same CI run, in which one run (the 2 uA wake-up at tt) stopped on a timestep too small and gave no figure. The review configuration now sets trtol to 1 for that reason, and was run again alone on a clean clone (`signoff run signoff/lishyst_review.toml`). That CI run took about 13 minutes on 8 cores.

The crossings of the specification's ranges were run outside CI with `make crossings`. The recorded run in doc/runs/crossings.txt was made on the first cut with the threshold copies moved into the bank, before the power-down, mismatch and bank changes, so its figures are those of that circuit (schematic, without mismatch). Every row held there except the trip margin at three fs crossings. The run on the final netlists was started and not completed in this session, and signoff/pending lists it. The review configuration repeats the six crossings where margins were thinnest on the final netlists in every CI run.

| crossing | Ith+, Ith- error, % | step rise, fall, ns | trip margin, V | power-down, nA | wake-up at 1.2 uA, us |
|---|---|---|---|---|---|
| ss, 1.08 V, -20 C | 0.41, 1.84 | 203, 213 | 0.109 | 0.2 | 1.40 |
| ss, 1.08 V, -20 C, passives bcs | 0.41, 1.84 | 203, 213 | 0.109 | 0.2 | 1.38 |
| ss, 1.08 V, 85 C | 1.16, 1.86 | 268, 254 | 0.167 | 1.6 | 1.33 |
| ss, 1.32 V, -20 C | 0.56, 1.71 | 224, 217 | 0.281 | 0.8 | 1.38 |
| ff, 1.08 V, 85 C | 2.05, -0.53 | 268, 252 | 0.104 | 31.2 | 0.99 |
| ff, 1.08 V, -20 C | 0.69, 1.69 | 209, 208 | 0.144 | 3.3 | 1.13 |
| ff, 1.32 V, 85 C, passives wcs | 2.27, -1.67 | 269, 253 | 0.117 | 46.1 | 1.00 |
| sf, 1.08 V, -20 C | 0.64, 1.63 | 218, 204 | 0.205 | 0.6 | 1.29 |
| sf, 1.08 V, 85 C | 1.43, 1.27 | 281, 245 | 0.111 | 8.2 | 1.23 |
| sf, 1.32 V, -20 C | 0.76, 1.35 | 236, 210 | 0.207 | 1.7 | 1.26 |
| sf, 1.32 V, 85 C | 1.55, 0.90 | 290, 246 | 0.124 | 11.5 | 1.21 |
| fs, 1.08 V, -20 C | 0.47, 1.92 | 196, 215 | 0.092 | 1.5 | 1.23 |
| fs, 1.08 V, 85 C | 1.34, 1.11 | 258, 260 | 0.080 | 9.1 | 1.12 |
| fs, 1.32 V, -20 C | 0.65, 1.81 | 209, 221 | 0.133 | 4.4 | 1.20 |
| fs, 1.32 V, 85 C | 1.58, 0.35 | 263, 261 | 0.092 | 15.8 | 1.11 |

Two of the project's own aims for margin before extraction are recorded here. Power-down is within 35 nA at every corner and crossing. The step misses 250 ns at fast and at the hot crossings, with 296 ns at sf, 1.32 V, 85 C the slowest. Clamps referenced to a replica of the trip met it at tt, slow and fast and lifted the trip margin at the skewed crossings, but ngspice could not simulate them at every corner, so they were taken out (doc/notes/step-response.md). The step aim and the trip margin at three fs crossings stand in signoff/pending.

doc/design_review.rst lists every review finding with the run that covers it. doc/notes/ keeps each design failure met so far with its cause and fix, and doc/runs/ keeps the recorded review runs.

## Running it

You need a machine with ngspice, the IHP SG13G2 kit under PDK_ROOT and the sign-off command `signoff`, which the project relies on and does not contain. `signoff` judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up and the work:

```
make          # the whole slicer at typical: the function bench at tt, which prints bits_right
make test     # installs pytest, runs the measurement tests, signoff run on both configurations, and prints signoff/pending
```

CI runs `bash .ci/run`, which installs its Debian packages and then calls `make test`. A whole run takes about 13 minutes on 8 cores, most of it the 30 mismatch samples at five corners.

While you design, run one bench at one corner, for example `signoff sim signoff/lishyst.toml step --corner tt`. The review runs are make targets (`make review-runs`, or `trip-window`, `powerdown-input`, `wake-pulse` and `wake-strong` alone), and their output is written to doc/runs/. `make crossings` runs the short benches once at the 15 crossings of supply, temperature, process and passives in benches/crossings.toml and records the output in doc/runs/crossings.txt, failures too. It takes about 4 minutes on 8 cores and is not part of CI.

## Status

The macro is not signed off. `signoff run signoff/lishyst.toml` ends in SIGNOFF OPEN, and signoff/pending lists what is still open: the real-number model and its step-error row, the drawn core and bank, the mirror-ratio and cascode-bias faults, the project's own rule checks on the layouts, the datasheet, and the missed stretch rows and step aim. The wake-hold fault (tests/faults/wake_hold_latch.patch) is planted and caught.

## Files

| path | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top level |
| benches/ | plain ngspice decks, one per bench, and the crossings configuration |
| measure/ | the measurements that the benches' post commands run on the written waveforms |
| tests/ | pytest tests of the measurements on synthetic waveforms, and the planted faults under tests/faults/ |
| signoff/ | the locked limits, the project's configurations and the pending list |
| doc/ | design review, design notes and recorded runs |
