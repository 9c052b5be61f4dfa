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
| lishyst_core | netlist/lishyst_core.spice | VDD VSS PD CMP BUF SW SWB HOLD ICN ICP NG NC PG PC | Switch pair and steering devices for ICN and ICP, CMP clamps referenced to a replica of the trip, NMOS-then-PMOS follower buffer and hold clamp. |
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

Every figure is from the schematic with the kit's corner models and junction areas, from one `make test` run (`signoff run signoff/lishyst.toml` and `signoff run signoff/lishyst_review.toml`). The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), with Iref = 1 uA unless a row says otherwise. The figure is the worst over the row's corners.

| row | limit | figure | where |
|---|---|---|---|
| bits of a 16-bit +/-2 uA pattern captured by the flop | 16 | 16 | tt, slow, fast |
| Ith+ error at Iref 0.5, 1, 4 uA | within 3 % | 1.97 % | tt, 4 uA |
| Ith- error at Iref 0.5, 1, 4 uA | within 3 % | 1.94 % | tt, 0.5 uA |
| Ith+ error, mean + 3 sigma of 30 mismatch samples | within 12 % | 7.0 % | tt |
| Ith- error, mean + 3 sigma of 30 mismatch samples | within 12 % | 8.2 % | tt |
| largest ramp lag | 0.5 % of Iref | 0.34 % | tt, 1 uA |
| step -2 to +2 uA, input edge to OUT at VDD/2 | 300 ns | 267 ns | fast |
| step +2 to -2 uA | 300 ns | 251 ns | fast |
| active supply current, including IREF | 12 uA | 10.2 uA | tt, OUT low |
| power-down supply current, reference off | 50 nA | 19.3 nA | fast |
| highest OUT after release at 0.8 uA | 10 % of VDD | 0.010 % | fast |
| release to OUT rising at 1.2 uA | 2 us | 1.40 us | slow |
| OUT rising edges after release at 1.2 uA | 1 | 1 | every corner |
| model step error against the transistors | 20 % | not built | pending |

The power-down and OUT-peak rows here and below come from later `signoff sim` runs on the reworked power-down state, which the note on power-down leakage names. The stretch rows are missed: the step takes 267 ns against 150 ns, and the mismatch error is 7.0 % and 8.2 % against 6 %.

The project's own configuration, signoff/lishyst_review.toml, holds the cases from the design reviews at the three corners and at the skewed process corners sf and fs (1.2 V, 27 C). It also runs the mismatch rows at slow and fast, because the locked mismatch rows draw their samples at tt only.

| review row | limit | figure | where |
|---|---|---|---|
| CMP trip to the nearer window edge | at least 0.1 V | 0.101 V | tt, 4 uA |
| power-down current with +2 uA at IN | 50 nA | 18.1 nA | fast |
| lowest IN voltage in power-down at -2 uA | above -0.3 V | -0.218 V | slow |
| highest OUT after a 100 ns power-down | 10 % of VDD | 0.010 % | fs |
| release to OUT rising at 2 uA | 2 us | 1.19 us | slow |
| Ith+ and Ith- error, mean + 3 sigma of 30 samples | within 12 % | 7.5 % and 9.0 % | fast and slow |
| worst figure of the locked rows at sf and fs | as locked | steps 250 ns, wake 1.26 us, mismatch 8.2 % | sf, fs |

doc/design_review.rst lists every review finding with the run that covers it. doc/notes/ keeps each design failure met so far with its cause and fix, and doc/runs/ keeps the recorded review runs.

## Running it

You need a machine with ngspice, the IHP SG13G2 kit under PDK_ROOT and the sign-off command `signoff`, which the project relies on and does not contain. `signoff` judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up and the work:

```
make          # the whole slicer at typical: the function bench at tt, which prints bits_right
make test     # installs pytest, runs the measurement tests, signoff run on both configurations, and prints signoff/pending
```

CI runs `bash .ci/run`, which installs its Debian packages and then calls `make test`. A whole run took 288 s on 8 cores.

While you design, run one bench at one corner, for example `signoff sim signoff/lishyst.toml step --corner tt`. The review runs are make targets (`make review-runs`, or `trip-window`, `powerdown-input`, `wake-pulse` and `wake-strong` alone), and their output is written to doc/runs/.

## Status

The macro is not signed off. `signoff run signoff/lishyst.toml` ends in SIGNOFF OPEN, and signoff/pending lists what is still open: the real-number model and its step-error row, the drawn core and bank, the three planned faults, the project's own rule checks on the layouts, and the datasheet.

## Files

| path | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top level |
| benches/ | plain ngspice decks, one per bench |
| measure/ | the measurements that the benches' post commands run on the written waveforms |
| tests/ | pytest tests of the measurements on synthetic waveforms |
| signoff/ | the locked limits, the project's configurations and the pending list |
| doc/ | design review, design notes and recorded runs |
