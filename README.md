# lishyst

lishyst is the data slicer of a duty-cycled wake-up radio, built as a hard macro on IHP SG13G2 with sg13_lv MOS devices only. It compares a bidirectional input current with two thresholds, +Iref and -Iref, that only the reference current sets. At Iref = 1 uA it resolves within 300 ns. It draws under 12 uA from 1.2 V, powers down between listen windows and wakes with its output low. The technique follows Chong and Smith, "A CMOS current comparator with well-controlled hysteresis" (sections "Basic principle" and "Silicon implementation"): copies of Iref are steered into a high-impedance comparison node through a switch pair that the output drives, so the loop regenerates with Ith+ = |Ith-| = Iref.

Every block is a transistor netlist, drawn in Magic and extracted (capacitance only), and every locked row simulates the four extracted blocks. The assembled macro has its own GDS and LEF abstract, and its step rows simulate the macro extracted whole.

## Running it

You need ngspice, Magic, Icarus Verilog 13 or later (12 cannot compile the model), Yosys (a test reads the macro's Verilog stub), the IHP SG13G2 PDK under PDK_ROOT, a python3 that can import the klayout module, and the sign-off command `signoff`, which the project relies on and does not contain. The runs in this README were made with ngspice-45, Magic 8.3.629, Icarus Verilog 13.0, signoff 1.6c and the PDK installed at $PDK_ROOT/ihp-sg13g2, which carries no release number (the latest section of its changelog is "Unreleased", dated 2024-10-14). `signoff` judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up and the work:

```
make          # builds the five layouts and the Python environment, then runs the function bench at tt, which prints bits_right
make test     # checks the tools, runs the measurement tests, builds the five layouts, runs signoff on all seven configurations, and prints signoff/pending
```

The first run makes a Python environment in build/venv from the first python3 on PATH and installs pytest and matplotlib into it. The environment sees that Python's own packages, so the klayout module stays importable, and the recipe stops with a message if it is not. Every recipe puts build/venv/bin first on PATH, because the benches' post commands call python3. Delete build/venv to make it again. On a clean clone with Debian's python3 first on PATH and an empty HOME, `make` took 51 s and printed bits_right=16, and `make test`, through `bash .ci/run`, took 773 s on 8 cores (doc/runs/setup.txt, recorded on commit d65a743, before the overload and decision benches were added).

`signoff sim` and `signoff run` label a row "on the schematic" whenever any cell of the run comes from its schematic. With the four blocks extracted that cell is only the kit's sg13g2_dfrbp_1 that loads OUT, which the run's last line names, so the tables below name the netlists of each figure themselves.

CI runs `bash .ci/run`, which installs make, python3 and python3-venv from Debian, stops with a message if ngspice, Magic, Icarus, Yosys, `signoff` or the PDK is missing, and then calls `make test`. The whole run on a clean clone of commit 5db0d4b, which holds the design as built, took 1119 s on 8 cores, and on commit d65a743, before the overload, decision, conveyor, output and macro checks, 773 s (doc/runs/setup.txt). The 30 mismatch samples at five corners take most of it, and the model bench about 2 minutes at each corner where it runs.

While you design, run one bench at one corner, for example `signoff sim signoff/lishyst.toml step --corner tt` after `make layout`. The review runs are make targets (`make review-runs`, or `trip-window`, `powerdown-input`, `wake-pulse` and `wake-strong` alone, and `wake-iref` and `powerup-pd-low`), and their output is written to doc/runs/, failures too. The first line of each record names the command and the netlists that it simulated. The records of doc/runs other than records_*.txt and setup.txt describe the design as built, with the four blocks extracted: trip_window, powerdown_input, wake_pulse, wake_strong, wake_iref, powerup_pd_low and decision were made on commit 86e2e18, and crossings, plots and mismatch on commit 45ef0d8. The commits between them changed the thresholds bench, which the earlier records do not run, the tool checks of CI and documents, and later commits changed documents and one comment of the conveyor's netlist, no device. `make trip-window` runs the trip window at Iref 0.5 to 4 uA in steps of 0.5 uA at the eleven review corners, the source of the datasheet's Iref derating. `make mismatch` runs the thresholds bench on 200 mismatch samples at slow and fast and records the mean, sigma and mean +/- 3 sigma of both threshold errors in doc/runs/mismatch.txt, in about 35 minutes on 2 cores (`make mismatch JOBS=2`) or 11 minutes on 8, and outside CI. `make decision` runs the decision bench from rest at 5 to 200 % overdrive, both signs, at tt, slow and fast, records it in doc/runs/decision.txt and draws doc/plots/decision.png. `make crossings` runs the short benches once at the 15 crossings of supply, temperature, process and passives in benches/crossings.toml and records the output in doc/runs/crossings.txt, failures too. It takes about 4 minutes on 8 cores and is not part of CI.

`make records` runs the long records on the model at tt (`make records CORNER=slow` at another corner, `make records-corners` at all three) and records the output in doc/runs/records_CORNER.txt, failures too. It then redraws doc/plots/ber.png from every record with `make ber-plot`. A corner takes about 42 minutes on 3 cores with the three corners run at once on 8 cores, of which the model and noise benches take 1.5 minutes and the Icarus runs the rest, and it is not part of CI.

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
| IREF | analog input | reference current, 0.5 to 4 uA, sourced into the pin from a current source with no capacitance of its own |
| PD | digital input | power-down, active high |
| OUT | digital output | slicer decision, held low in power-down and during the wake-up hold |

## Results

The datasheet, doc/datasheet.md, is the user's guide to the macro: pins, operating conditions, electrical characteristics with their plots, the real-number model and how to integrate the macro. The tables below are the sign-off record behind it.

The locked rows come from `signoff run signoff/lishyst.toml` with the four blocks extracted and the top level from its schematic (run "CI" below), and the macro's step rows from `signoff run signoff/lishyst_macro.toml` on the macro extracted whole. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C), with Iref = 1 uA unless a row says otherwise. The figure is the worst over the row's corners, and the margin is what is left against the limit.

| run | what was run |
|---|---|
| CI | `bash .ci/run` on a clean clone of the design as built, which calls `make test`: the five layouts built, then `signoff run` on signoff/lishyst.toml, the four block configurations, signoff/lishyst_macro.toml and signoff/lishyst_review.toml |
| crossings | `make crossings`, recorded in doc/runs/crossings.txt |
| mismatch | `make mismatch`, 200 samples at slow and fast, recorded in doc/runs/mismatch.txt |
| decision | `make decision`, recorded in doc/runs/decision.txt |
| records | `make records CORNER=tt`, `slow` and `fast`, recorded in doc/runs/records_tt.txt, records_slow.txt and records_fast.txt, on the design before the Iref-range changes |
| trip-window | `make trip-window`, recorded in doc/runs/trip_window.txt |
| wake-iref | `make wake-iref`, recorded in doc/runs/wake_iref.txt |
| powerup-pd-low | `make powerup-pd-low`, recorded in doc/runs/powerup_pd_low.txt |
| setup | `make` and then `bash .ci/run` on a clean clone of commit d65a743 with Debian's python3 first on PATH and an empty HOME, recorded in doc/runs/setup.txt |

| row | limit | figure | where | margin | netlists | run |
|---|---|---|---|---|---|---|
| bits of a 16-bit +/-2 uA pattern captured by the flop | 16 | 16 | tt, slow, fast | | extracted blocks | CI |
| Ith+ error at Iref 0.5, 1, 4 uA | within 3 % | 1.90 % | tt, 4 uA | 1.10 % | extracted blocks | CI |
| Ith- error at Iref 0.5, 1, 4 uA | within 3 % | 1.45 % | tt, 0.5 uA | 1.55 % | extracted blocks | CI |
| Ith+ error, mean +/- 3 sigma of 30 mismatch samples | within 12 % | 8.63 % | fast | 3.37 % | extracted blocks | CI |
| Ith- error, mean +/- 3 sigma of 30 mismatch samples | within 12 % | 10.68 % | slow | 1.32 % | extracted blocks | CI |
| largest ramp lag | 0.5 % of Iref | 0.28 % | tt, 1 uA | 0.22 % | extracted blocks | CI |
| step -2 to +2 uA, input edge to OUT at VDD/2 | 300 ns | 248.1 ns | fast | 51.9 ns | extracted blocks | CI |
| step +2 to -2 uA | 300 ns | 254.0 ns | fast | 46.0 ns | extracted blocks | CI |
| the same two steps on the macro extracted whole | 300 ns | 257.9 ns, 257.3 ns | fast | 42.1 ns | extracted macro | CI |
| active supply current, including IREF | 12 uA | 9.21 uA | tt | 2.79 uA | extracted blocks | CI |
| power-down supply current, reference off | 50 nA | 19.2 nA | fast | 30.8 nA | extracted blocks | CI |
| highest OUT after release at 0.8 uA | 10 % of VDD | 0.110 % | fast | | extracted blocks | CI |
| release to OUT rising at 1.2 uA | 2 us | 1.69 us | slow | 0.31 us | extracted blocks | CI |
| OUT rising edges after release at 1.2 uA | 1 | 1 | every corner | | extracted blocks | CI |
| model step error against the transistors, larger of rise and fall | 20 % | 8.07 % | fast | 11.93 % | model against extracted blocks | CI |

The step reads 237/228 ns at tt and 223/210 ns at slow (rise/fall), and on the macro extracted whole 245/232 ns at tt and 229/215 ns at slow, so the wiring between the blocks adds 3 to 10 ns. The model's step error is 6.07 % at tt and 4.62 % at slow, and its parameters come from block runs on the same netlists at each corner (doc/notes/model.md). The highest OUT after release rose from 0.010 % to 0.110 % of VDD when the output block was drawn (doc/notes/output-layout.md), still far inside 10 %. The stretch rows are missed: the step takes 254 ns against 150 ns, and the mismatch error is 8.6 % and 10.7 % against 6 %. Both stand in signoff/pending with their recorded attempts (see "Speed, matching and overload" below).

The project's own configuration, signoff/lishyst_review.toml, holds the cases from the design reviews at the three corners, at the skewed process corners sf and fs (1.2 V, 27 C), and at six crossings where a margin was thinnest (fs at 1.08 V and -20 C, fs at 1.08 V and 85 C, fs at 1.32 V and 85 C, sf at 1.32 V and 85 C, ss at 1.08 V and 85 C, and ff at 1.32 V and 85 C with the passives at wcs). A row without a corner list holds at all eleven. Every figure in this table comes from the CI run, with the four blocks extracted. At -2 Iref the 2 uA input leaves through IN and is drawn from VDD, so the VDD current there is 11.94 uA at tt and 13.07 uA at fast, of which 2.0 uA is the input; at zero input it is 9.21 uA at tt and 10.45 uA at fast, and at +2 Iref 6.95 and 7.60 uA (review rows supply_total_negative, _zero and _positive, printed as stretch rows).

| review row | limit | figure | where |
|---|---|---|---|
| CMP trip to the nearer window edge | at least 0.1 V | 0.119 V | fs, 1.08 V, -20 C |
| the same at Iref = 0.5 and 4 uA (missed, pending) | at least 0.1 V | 0.023 V | fs, 1.08 V, -20 C, 4 uA |
| Ith+ error at Iref = 0.5 and 4 uA, nominal | within 5 % | +4.17 % | fast, 0.5 uA |
| Ith- error at Iref = 0.5 and 4 uA, nominal | within 5 % | -4.46 % | fast, 0.5 uA |
| power-down current with +2 uA at IN | 50 nA | 19.6 nA | fast |
| lowest IN voltage in power-down at -2 uA | above -0.3 V | -0.218 V | slow |
| highest OUT after a 100 ns power-down | 10 % of VDD | 0.110 % | fast |
| release to OUT rising at 2 uA | 2 us | 1.43 us | slow |
| Ith+ and Ith- error, mean +/- 3 sigma of 30 samples | within 12 % | 8.0 % and 10.2 % | sf and fs |
| step at sf and fs, rise and fall | 300 ns | 245 and 232 ns | sf and fs |
| step at the six crossings, rise and fall | 300 ns | 285 and 260 ns | ss at 1.08 V and 85 C, fs at 1.08 V and 85 C |
| power-down current at the hot crossings | 50 nA | 19.2 nA | ff at 1.32 V and 85 C, passives wcs |
| wake-up at sf and fs | 2 us, OUT low at 0.8 uA | 1.56 us, 0.094 % | sf, fs |
| the model's Ith+ and Ith- error, 100 (Ith - Iref) / Iref | within 3 % | 1.80 % and 1.32 % | tt |
| the macro's own VDD current at -2 Iref, IREF included, the input's share taken out | 12 uA | 11.08 uA | fast |
| the same at zero input, the larger of the two OUT states | 12 uA | 10.45 uA | fast |
| the same at +2 Iref | 12 uA | 7.60 uA | fast |
| power-up, PD high through a 10 us ramp: highest OUT at 0.8 uA after the release | 10 % of VDD | 0.109 % | fast |
| power-up: release to OUT rising at 1.2 uA, rising once | 2 us | 1.66 us | slow |
| lowest and highest IN while 6 uA is pulled from or pushed into IN | -0.3 to 0.7 V | 0.163 V and 0.603 V | fast; ss, 1.08 V, 85 C |
| recovery from -6 uA to +2 uA, input edge to OUT at VDD/2 (missed, pending) | 300 ns | 310.8 ns | ss, 1.08 V, 85 C |
| recovery from +6 uA to -2 uA (missed, pending) | 300 ns | 318.5 ns | ss, 1.08 V, 85 C |
| decision time from rest at +1.1 and -1.1 Iref, printed, gates nothing | 2 us | 837 ns | ss, 1.08 V, 85 C, +1.1 Iref |

Each drawn cell has its own configuration of kind analog at tt, slow and fast, where DRC and LVS run and one row holds that block alone. The macro's own configuration runs DRC, LVS against the top level and its four blocks, the LEF check, and the step rows on the macro extracted whole. The rule rows come from the project's own measurement of the drawn GDS (measure/rules.py): the largest distance from an N+ area outside an NWell to a substrate tie (the kit's LU.b, 20 um), and the smallest space beside wide metal over its parallel run as a multiple of the kit's rule (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).

| cell row | limit | figure | where | run |
|---|---|---|---|---|
| bank: ICN copy error, ICN held at 0.55 V | within 3 % | 0.52 % | fast | CI |
| bank: ICP copy error, ICP held at 0.55 V | within 3 % | 0.78 % | fast | CI |
| conveyor: positive path gain error at +Iref, CMP held at 0.6 V | within 3 % | -1.36 % | fast | CI |
| conveyor: negative path gain error at -Iref | within 3 % | +1.61 % | fast | CI |
| core: net +/-1 uA step into CMP to BUF at VDD/2 | 120 ns | 84.8 ns | fast | CI |
| output block: BUF at VDD/2 to OUT at VDD/2 into the flop, later edge | 40 ns | 9.5 ns | slow | CI |
| macro: step -2 to +2 uA and back, extracted whole | 300 ns | 257.9 ns | fast | CI |
| bank: largest distance from N+ to a substrate tie | 20 um | 16.4 um | layout | CI |
| conveyor: the same | 20 um | 12.1 um | layout | CI |
| core: the same | 20 um | 10.5 um | layout | CI |
| output block: the same | 20 um | 1.9 um | layout | CI |
| macro: the same | 20 um | 16.4 um | layout | CI |
| bank: smallest space beside wide metal against its rule | at least 1 | 1.11 (Metal1, 0.245 um against 0.22 um) | layout | CI |
| conveyor: the same | at least 1 | 2.02 | layout | CI |
| core: the same | at least 1 | 2.83 | layout | CI |
| output block: the same | at least 1 | 2.38 | layout | CI |
| macro: the same | at least 1 | 1.11 | layout | CI |

The crossings of the specification's ranges were run with `make crossings` on the four extracted blocks, and doc/runs/crossings.txt records that run. Every row holds at all 15 crossings. The thinnest trip margin is 0.119 V at fs, 1.08 V, -20 C, the slowest step is 285 ns rising at ss, 1.08 V, 85 C, and the largest power-down current is 19.2 nA at ff, 1.32 V, 85 C with the passives at wcs.

| crossing | Ith+, Ith- error, % | step rise, fall, ns | trip margin, V | power-down, nA | wake-up at 1.2 uA, us |
|---|---|---|---|---|---|
| ss, 1.08 V, -20 C | 0.98, 1.25 | 223, 210 | 0.150 | 0.4 | 1.69 |
| ss, 1.08 V, -20 C, passives bcs | 0.98, 1.25 | 223, 210 | 0.150 | 0.4 | 1.69 |
| ss, 1.08 V, 85 C | 1.74, 1.28 | 285, 257 | 0.233 | 1.0 | 1.64 |
| ss, 1.32 V, -20 C | 1.14, 1.22 | 221, 211 | 0.330 | 0.1 | 1.67 |
| ff, 1.08 V, 85 C | 2.55, -0.54 | 263, 254 | 0.146 | 16.8 | 1.30 |
| ff, 1.08 V, -20 C | 1.39, 1.31 | 203, 205 | 0.221 | 0.6 | 1.42 |
| ff, 1.32 V, 85 C, passives wcs | 2.83, -1.45 | 248, 254 | 0.160 | 19.2 | 1.28 |
| sf, 1.08 V, -20 C | 1.23, 1.17 | 222, 204 | 0.225 | 0.2 | 1.58 |
| sf, 1.08 V, 85 C | 2.02, 0.85 | 284, 250 | 0.132 | 4.3 | 1.52 |
| sf, 1.32 V, -20 C | 1.36, 1.08 | 215, 206 | 0.225 | 0.5 | 1.53 |
| sf, 1.32 V, 85 C | 2.18, 0.57 | 271, 251 | 0.137 | 5.0 | 1.50 |
| fs, 1.08 V, -20 C | 1.15, 1.38 | 205, 211 | 0.119 | 0.2 | 1.53 |
| fs, 1.08 V, 85 C | 2.07, 0.66 | 267, 260 | 0.144 | 5.7 | 1.44 |
| fs, 1.32 V, -20 C | 1.34, 1.35 | 198, 213 | 0.232 | 0.5 | 1.50 |
| fs, 1.32 V, 85 C | 2.29, 0.00 | 256, 260 | 0.203 | 6.8 | 1.41 |

Two of the project's own aims for margin are recorded here. Power-down is within 35 nA at every corner and crossing. The step misses 250 ns at fast and at six rising and seven falling crossings. Clamps referenced to a replica of the trip met it on the schematic, but ngspice could not simulate them at every corner, so they were taken out (doc/notes/step-response.md), and the step aim stands in signoff/pending. The trip margin at 1 uA is met by the sizing of inv1 and the CMP clamps (doc/notes/cmp-trip.md and doc/notes/iref-range.md).

### Speed, matching and overload

Each step splits into the lag of X, CMP's travel from its resting level to the trip, and the buffer and output. With the bank and core extracted and the conveyor and output block from their schematics, CMP's travel took 67 to 73 % of the step at tt, slow and fast, X's lag 19 to 25 % and the buffer and output 6 to 10 % (doc/notes/step-response.md). CMP rests within 0.09 V of a rail, where the copies and the conveyor's output cascodes are in triode and load it with 286 to 338 fF, against about 80 fF at the trip. Three recorded attempts at the 150 ns stretch rows (the switch pair at half width, the NC-gated clamp moved to ICN, a higher conveyor Iq) took the step to between 184 and 248 ns, but each cost a review row, the trip margin or the supply at fast, and were dropped. The kept change halves the NMOS switch and the PMOS steering device, and with the wider PMOS cascodes of the overload fix it gave 250.9/249.5 ns at fast. With the four blocks extracted the step reads 248.1/254.0 ns at fast (run CI).

The threshold spread was also run on 200 samples at slow and fast (run mismatch), since the 30 samples of the locked rows estimate sigma to about 13 %. On 200 samples with the four blocks extracted Ith- reads a mean of 1.45 % and a sigma of 2.83 % at slow, so 9.94 % at the mean plus 3 sigma, and -8.12 % at fast at the mean minus 3 sigma, while Ith+ reads 8.56 % at slow and 9.23 % at fast. CI's 30 samples are the first 30 of these. The locked 12 % holds with 2.1 % to spare, but the 9 % aim of the design review (F29) is missed by Ith- at slow and Ith+ at fast. A variance budget with mismatch on one device group at a time puts almost half of the Ith- variance at slow in the conveyor's negative fold (MNf2, MNo2) and most of the Ith+ variance in the conveyor's NMOS copy (MNd, MNc1) (doc/notes/threshold-mismatch.md). Four recorded attempts on those groups (fold degeneration at two sizes, a four-times larger NMOS copy, degeneration with wider cascodes) either slowed the step at fast past its margin or left Ith- at slow above 9 %, so the design is unchanged there, and F29 and the stretch rows stay in signoff/pending.

A strong input near the transmitter can reach three times the pattern's amplitude. The review rows hold IN within -0.3 to 0.7 V at 6 uA of either sign and time the recovery from 6 uA to the opposite 2 uA at every review corner. The cascodes of MPd and its copy MPc2 went from 4/1 to 8/0.5, so that the negative path delivers 6 uA with Mcn in saturation, and a keep-alive PMOS from MPd's gate into X holds that path on under a positive overload (doc/notes/overload.md). IN now stays between 0.163 V (fast) and 0.603 V (ss, 1.08 V, 85 C), against -0.432 V at slow before, and recovery takes 258 and 275 ns at tt. It misses 300 ns at four of 22 points, all at the hot 1.08 V and 1.32 V crossings where the plain step is slowest, up to 318.5 ns (run CI, four blocks extracted), and the two rows stay in signoff/pending.

The review row decision_time prints the time from rest at zero input to OUT for a step to +1.1 Iref or -1.1 Iref. It reads 677 ns (rise) and 784 ns (fall) at tt and at most 837 ns (ss, 1.08 V, 85 C, +1.1 Iref) over the review corners (run CI), and gates nothing. `make decision` sweeps the overdrive from 5 to 200 % at tt, slow and fast for the datasheet's plot: at 5 % a decision takes up to 1.42 us, and at 100 % 163 to 200 ns (run decision).

### Iref range

The thresholds hold within 5 % of Iref at 0.5 and 4 uA at the eleven review corners, but the CMP trip keeps 0.1 V from both edges of its window over the whole range only at tt, sf, fs and fs, 1.32 V, 85 C. At 1.08 V the window's lower edge rises with Iref while the trip does not, and at fast the upper edge falls. `make trip-window` records the margin from 0.5 to 4 uA (doc/runs/trip_window.txt, four blocks extracted), and the datasheet derates Iref per corner from it: 1.5 uA at slow, 2.5 uA at fast, 1 uA at fs, 1.08 V, -20 C. Three recorded attempts and the cause are in doc/notes/iref-range.md, and the row trip_margin_range stays in signoff/pending.

### Long records on the model

The long records run the real-number model in Icarus through 100,000 random bits at 2 us a bit at each input amplitude, and through 5000 power-down releases at 0.8 uA, with input noise from a `.noise` run of the conveyor and copies at the same corner (benches/noise.sp and benches/records.toml, run "records"). The datasheet describes the method. The noise densities come from the transistors with the bank and core extracted, and every other figure from the model. These records were made on the design before the changes for the Iref range (the clamps of the core and the conveyor's output cascodes), the switch sizes, the overload fix and the drawing of the conveyor and the output block, and were not run again, because a corner takes about 42 minutes; their model parameters differ from the current ones by the shifts in the CI table above, for example the step at fast from 268 to 251 ns.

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

Each block is drawn by one Magic script (layout/lishyst_bank.tcl, lishyst_conveyor.tcl, lishyst_core.tcl and lishyst_output.tcl), which places the kit's device generators, the common-centroid arrays with dummies at their ends, the guard rings and substrate ties, and wires them at fixed coordinates. A last script, layout/lishyst.tcl, places the four cells, wires the nets between them and writes the macro's GDS and LEF abstract. `make layout` writes every cell to build/layout, and `make views` draws the PNG views below from the GDS (doc/draw_cell.py). No GDS, .mag, LEF or extracted netlist is committed.

| cell | size | area | wiring | DRC, LVS |
|---|---|---|---|---|
| lishyst_bank | 33.9 x 139.1 um | 4709 um2 | 301 fF | zero errors, match (CI) |
| lishyst_conveyor | 51.4 x 65.7 um | 3374 um2 | 261 fF | zero errors, match (CI) |
| lishyst_core | 52.3 x 23.1 um | 1209 um2 | 75 fF | zero errors, match (CI) |
| lishyst_output | 56.4 x 34.3 um | 1935 um2 | 165 fF | zero errors, match (CI) |
| lishyst (macro) | 126.6 x 153.2 um | 19393 um2 | 930 fF | zero errors, match, LEF check passed (CI) |

The bank holds one NMOS array (dummy, MN0, MN1, MN2, MN3, MN3, MN2, MN1, MN0, dummy, in 2.25/15 fingers and MN3 in 0.75/10) and one PMOS array (dummy, MP2, MP1, MP1, MP2, dummy, in 2/4 fingers), so the ICN and ICP copies share a centroid with the diodes that they copy. The conveyor draws each of its four gain-setting pairs as one array of two units per device between dummies (A B B A): MNd with MNc1 and MNf2 with MNo2 in 1.5/10 units, MPd with MPc2 in 4/4 units and MPf1 with MPo1 in 2/4 units. X stays inside the column of the MNd array, beside the common-gate device and the keep-alive PMOS. In the core the switch pair and the steering pair stand in two columns with each PMOS above its NMOS, and ICN and ICP run on tracks mirrored about CMP. The output block holds the logic in one band and the wake timer's replica devices, at the sizes of the conveyor devices that they stand for, beside the timer's MOS capacitor in another.

In the macro the bank stands on the left, and the conveyor, core and output block are stacked on its right. CMP is one Metal4 wire of 12.2 um from the conveyor into the core's CMP track, and it carries 17.0 fF in the extracted macro. ICN and ICP are mirror images about the CMP track with 116.8 um of top-level metal each. VDD and VSS run on Metal5 straps on both sides of the block column, so every rail of the conveyor, core and output block is fed from both ends. The macro uses Metal1 to Metal5, and its six pins lie on its edge, IN, IREF and PD on the bottom edge (Metal4, Metal2 and Metal2), OUT on the right edge (Metal3), and VDD and VSS as Metal5 bars along the top and bottom edges. The datasheet gives their positions. doc/notes/bank-layout.md, conveyor-layout.md, core-layout.md, output-layout.md and macro-layout.md give the rules that were met on the way.

| lishyst_bank | lishyst_conveyor | lishyst_core | lishyst_output |
|---|---|---|---|
| ![lishyst_bank](doc/lishyst_bank.png) | ![lishyst_conveyor](doc/lishyst_conveyor.png) | ![lishyst_core](doc/lishyst_core.png) | ![lishyst_output](doc/lishyst_output.png) |

![lishyst](doc/lishyst.png)

## Status

`signoff run` ends in SIGNOFF PASS on lishyst, lishyst_bank, lishyst_conveyor, lishyst_core, lishyst_output and lishyst_macro, and in SIGNOFF OPEN on lishyst_review, whose failing rows, trip_margin_range, overload_recovery_up and overload_recovery_down, are on the pending list (run CI). Every locked row is met with the four blocks extracted, including the model's step error, and the macro's step rows are met on the macro extracted whole. Every planted fault is caught: the wake-hold slip, drawn in the output block and written in its netlist alike (tests/faults/wake_hold_latch.patch, by wake_hold), the mirror-ratio slip in the bank's ICN copy (tests/faults/mirror_ratio.patch, by threshold_typical_pos on the transistors and by the model's Ith+ row), and the cascode gate on the wrong bias in the bank's layout (tests/faults/cascode_bias.patch, by LVS). signoff/pending lists what stays open: the two locked stretch rows and the project's 250 ns step aim, which are missed and gate nothing, each with its recorded attempts; the CMP trip margin at the ends of the Iref range; the recovery from a 6 uA overload at the hot crossings; the review findings F28 and F29, the model near the thresholds and the 9 % aim on 200 samples; and one labelling fault of the sign-off tool.

## Files

| path | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top level |
| layout/ | the Magic scripts of the four blocks and of the assembled macro |
| benches/ | plain ngspice decks, one per bench, the crossings configuration and the records configuration |
| model/ | the real-number SystemVerilog model, its testbenches, the block decks from which the model bench takes its parameters, and the macro's Verilog stub for digital top levels |
| measure/ | the measurements that the benches' post commands run on the written waveforms, the model bench, the long-record driver, and the rule measurement of the drawn GDS |
| tests/ | pytest tests of the measurements on synthetic waveforms and drawn test layouts, and the planted faults under tests/faults/ |
| signoff/ | the locked limits, the project's configurations and the pending list |
| doc/ | the datasheet, design review, design notes, recorded runs, the layout views with their script, and the datasheet's plots with their generators (doc/plots/) |
