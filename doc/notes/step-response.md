# Step response and the CMP clamps

The first cut took 453 ns to rise and 374 ns to fall at tt (schematic, scratch step deck with the bench's source). Two causes were found in the waveforms.

- CMP ran to a rail after each decision. The NMOS copy and its cascode fell into deep triode, so the next decision first had to recharge their inner nodes through CMP. CMP then crept from 0 V to the trip.
- With Iq at Iref/2 the fold nodes of the conveyor idled near 0.12 uA, and each needed about 200 ns to follow the input.

The fix has three parts. Clamps at CMP (XMNCL gated by NC, XMNCM gated by PG, XMPCL gated by PC) keep CMP 0.2 to 0.4 V from the trip. Iq rose to Iref, within the supply budget, and the conveyor's TIMER copy left the NMOS fold node. At the end of this work the step bench gives 238/227 ns at tt, 201/211 ns at slow and 267/251 ns at fast (rise/fall, schematic, `make test`).

The clamps must stay out of the comparison. A clamp that passes 1 % of Iref within 0.1 V of the trip moves the threshold and narrows the CMP window. So all three are long and narrow, and the review row trip_margin measures the window with the clamps in it.

## Clamps referenced to the trip, taken out

At fast the step takes 274/258 ns (rise/fall) before extraction, and 296 ns at sf, 1.32 V, 85 C (`signoff sim signoff/lishyst.toml step --corner tt,slow,fast` and `signoff sim signoff/lishyst_review.toml step --corner sf_132_85`, schematic). The waveforms show X lagging about 100 ns, then CMP slewing about 0.74 V from its low clamp (0.13 V) to the trip (0.87 V) through about 180 fF. The clamps are gated from bias rails (NC, PG and PC), so their levels do not follow the trip, which rises by 0.4 V from slow to fast.

Two attempts hung the clamps from a replica of the trip. TRIP was the output of the two followers and inv1, copied at an eighth and a sixteenth of their currents, with TRIP fed back to the replica follower's input. Two wide diodes took their gate voltages from TRIP, each biased by a long stack at a few nA, and the clamp devices were single fingers of those diodes. The PMOS switch went from 8/0.5 to 4/0.5 in the first attempt and to 3/0.5 in the second.

| run, schematic | rise, ns | fall, ns |
|---|---|---|
| attempt 1, tt and fast (`signoff sim signoff/lishyst.toml step --corner tt,slow,fast`) | 214 and 239 | 194 and 230 |
| attempt 1, slowest crossings (`make crossings`) | 264 (ss, 1.08 V, 85 C) | 235 (sf, 1.08 V, 85 C) |
| attempt 2, tt, slow and fast (CI run on a clean clone) | 213, 210 and 238 | 190, 172 and 225 |
| attempt 2, slowest crossings (`make crossings`) | 263 (ss, 1.08 V, 85 C) | 231 (sf, 1.08 V, 85 C) |

Both met the 250 ns aim at tt, slow and fast, and raised the smallest CMP trip margin over the crossings to 0.115 V. Both were taken out, because ngspice stopped on a timestep too small in the wake-up and short power-down runs at corners that changed with every small change to the netlist or the options (slow with the hold clamp at 0.3/0.13, sf at 1.32 V and -20 C with the switch at 4/0.5, fast and sf in the short power-down run, sf at 1.32 V and 85 C with trtol 3, ff with the passives at wcs at a 2 uA wake-up with trtol 1). The nodes that the diodes' nA biases left nearly undriven are the likely cause. A run that stops gives no figure, so the design could not be signed off with them. The power-down operating point at slow also failed until rshunt was set. A replica of the trip with bias currents near a tenth of Iref would keep the same idea without the undriven nodes, and is the next attempt.

The project's aim of 250 ns is therefore missed at fast (274 ns) and at most crossings, and the 300 ns limit holds with 4 ns to spare at sf, 1.32 V, 85 C. The review configuration keeps that crossing as a row.

## inv1 with a short PMOS

BUF rises on the PMOS follower's half-unit source, and inv1's PMOS gate is most of its load. With XMP1A at 6/0.5 in place of 8/1, the rise at sf, 1.32 V, 85 C fell from 290.2 to 280.2 ns with the bank and core extracted, while XMNCM at 0.15/12 and XMPCL at 0.6/4 were made weaker for the trip margin (see the note on the CMP trip). The slowest fall is 257.1 ns at fs, 1.32 V, 85 C, against 256.5 ns before. Both figures are from `make crossings`.

## Where the step time goes

Each step splits into three intervals. X's lag runs from the input edge (the source current through zero) until X reaches the level that it holds at a DC input of +Iref on the rise and -Iref on the fall, where the conveyor's output just balances the copy. CMP then charges from its resting level to the trip. The buffer and output interval runs from CMP at the trip to OUT through VDD/2. X's two levels come from operating points of the step deck at +/-1 uA, and the trip at each corner from `signoff sim signoff/lishyst_review.toml trip_window --corner tt,slow,fast -j 2` (0.675 V at tt, 0.498 V at slow and 0.890 V at fast).

The figures below come from the design before the attempts further down, with the bank and core extracted. The decks are copies of the step bench's run decks from `signoff sim signoff/lishyst.toml step --corner tt,slow,fast -j 2`, run again with v(xdut.cmp), v(xdut.buf), v(xdut.sw) and the conveyor nodes saved. They give the same rise and fall as the bench.

| corner, edge | X's lag, ns | CMP to the trip, ns | buffer and output, ns | total, ns | CMP from, to, V |
|---|---|---|---|---|---|
| tt, rise | 48.5 (20 %) | 179.0 (73 %) | 18.0 (7 %) | 245.5 | 0.056, 0.675 |
| tt, fall | 54.1 (24 %) | 159.4 (69 %) | 16.1 (7 %) | 229.7 | 1.191, 0.675 |
| slow, rise | 44.3 (19 %) | 160.7 (71 %) | 22.8 (10 %) | 227.7 | 0.039, 0.498 |
| slow, fall | 49.5 (23 %) | 152.9 (71 %) | 12.3 (6 %) | 214.8 | 1.072, 0.498 |
| fast, rise | 55.5 (21 %) | 187.0 (72 %) | 18.5 (7 %) | 261.1 | 0.089, 0.890 |
| fast, fall | 62.2 (25 %) | 170.1 (67 %) | 20.9 (8 %) | 253.2 | 1.309, 0.890 |

CMP rests within 0.09 V of a rail at every corner, because the clamps were made weak for the trip margin (see the note on the CMP trip). The swing to the trip is therefore 0.42 to 0.80 V.

The capacitance on CMP depends strongly on its level. It was taken from an AC run of the same extracted decks at 25 MHz, with CMP held at each level through 10 kOhm.

| CMP level | tt, fF | slow, fF | fast, fF |
|---|---|---|---|
| resting low | 324 (0.056 V) | 338 (0.039 V) | 286 (0.089 V) |
| near VSS | 135 (0.19 V) | 138 (0.19 V) | 191 (0.15 V) |
| at the trip | 80 | 75 | 78 |
| near VDD | 164 (1.06 V) | 166 (0.96 V) | 161 (1.16 V) |
| resting high | 217 (1.191 V) | 214 (1.072 V) | 220 (1.309 V) |

Near the rails the copies and the conveyor's output cascodes are in triode, so their inner nodes move with CMP. The switch pair and what it connects to CMP accounts for about 180 fF at the low rest, and the conveyor's output cascodes for about 120 fF (tt, schematic, one part disconnected at a time). Integrated from the rest to the trip, a decision moves 59 to 78 fC, and more than half of it (34 to 41 fC) within the first 0.2 V from the rail. The mean net current over the CMP interval is only 0.35 to 0.44 uA, because it starts at zero and grows as X settles. The resting level is therefore the largest lever, and the settling of X the second.

## Attempts at the 150 ns stretch rows

Three changes were made and run with the bank and core extracted (`signoff sim signoff/lishyst.toml step --corner tt,slow,fast -j 2`), and a fourth, part of the first, was kept. Each has a commit of its own, and a dropped one is followed by its revert.

| change, commit | share attacked | rise tt, slow, fast, ns | fall tt, slow, fast, ns | result |
|---|---|---|---|---|
| none | | 245.5, 227.7, 261.1 | 229.7, 214.8, 253.2 | |
| 1. switch pair at half width, 992b892 | CMP, capacitance | 233.2, 216.9, 247.8 | 209.5, 197.2, 231.6 | dropped |
| 2. NC-gated clamp on ICN, 9da2c90 | CMP, resting level | 219.4, 190.6, 244.2 | 209.3, 197.0, 231.4 | dropped |
| 3. higher Iq, d303831 | X's lag | 212.3, 200.7, 226.5 | 190.9, 183.5, 210.6 | dropped |
| 4. XMNS and XMPT at half width, 7d4f440 | CMP, capacitance | 239.2, 222.5, 254.2 | 227.2, 212.1, 251.3 | kept |

**Switch pair at half width.** XMNS went from 2/0.5 to 1/0.5, XMNT from 4/0.5 to 2/0.5, and XMPS and XMPT from 8/0.5 to 4/0.5. The capacitance on CMP at tt fell from 324 to 306 fF at the low rest and from 217 to 191 fF at the high rest, and the step met the 250 ns aim at tt, slow and fast. The trip margin did not move by more than 2 mV at any review corner (`signoff sim signoff/lishyst_review.toml trip_window -j 2`, against the trip-window record). The Ith- error at fast and 0.5 uA, however, went from -4.98 % to -5.07 %, outside the 5 % of the review row threshold_range_neg (`signoff sim signoff/lishyst_review.toml thresholds --corner fast --at iref=5e-7 -j 2`), so the change was not kept.

The likely cause is the leakage of the pair's off devices and junctions at 85 C, because 1 % of a 0.5 uA copy is only 5 nA. Runs of the thresholds deck at fast and 0.5 uA with the core from its schematic, one device changed at a time, show which sizes matter.

| core change, schematic | Ith+ error, % | Ith- error, % |
|---|---|---|
| none | 4.98 | -4.97 |
| XMPS at 4/0.5 | 3.65 | -5.07 |
| XMNS at 1/0.5 and XMNT at 2/0.5 | 7.56 | -4.97 |
| XMNS at 1/0.5 | 3.75 | -4.97 |
| XMNS at 1/0.5 and XMPT at 4/0.5 | 3.62 | -4.97 |

**NC-gated clamp on ICN.** XMNCL was moved from CMP to ICN and made 0.3/2. In the low state it holds the NMOS copy's drain near saturation and feeds CMP through the switch, while at the trip ICN stands far above its level. The rise at slow fell by 26 ns from attempt 1, but the trip margin at 1 uA fell from 0.119 to 0.113 V at fs, 1.08 V, -20 C and the smallest margin at 4 uA from 0.023 to 0.009 V, with ten review points under 0.1 V instead of nine. It was not kept, because it costs trip margin for a gain of 4 ns at fast.

**Higher Iq.** XMPQ and XMPQC in the conveyor went from 1.6 to 2.4 um, which raises the replica's current by half, so X and the fold nodes idle at a higher current and settle faster. The step gained 14 to 21 ns from attempt 1 at every corner and edge, but the supply rose to 11.16, 10.60 and 12.26 uA at tt, slow and fast (`signoff sim signoff/lishyst.toml supply --corner tt,slow,fast -j 2`), over the 12 uA limit at fast. Every branch that copies Iq carries the increase. Twice the current (3.2 um) gave 197/183 ns at tt on the schematic, with 13.1 uA.

**XMNS and XMPT at half width.** This keeps the two sizes of attempt 1 that leave both thresholds in place. XMNS is 1/0.5 and XMPT 4/0.5, while XMNT stays 4/0.5 and XMPS 8/0.5. It saves 5 to 7 ns on the rise and 2 to 3 ns on the fall. The checks of the kept design are listed below.

Two more changes were screened on the schematic only (`signoff sim signoff/lishyst.toml step --corner tt,slow,fast -j 2 --schematic`). Both followers at 2/0.5 instead of 4/1 saved 1 to 5 ns on the design before attempt 1. Added clamps on ICN and ICP (0.3/2, gated by NC and PC) on the design of attempt 1 gave 207/199, 182/188 and 231/221 ns at tt, slow and fast, but left the trip 0.124 V from its window at slow and 1 uA and 0.010 V at 4 uA (`signoff sim signoff/lishyst_review.toml trip_window --corner tt,slow,fast -j 2 --schematic`).

## Checks of the kept change

The kept change (XMNS at 1/0.5 and XMPT at 4/0.5) was run with the bank and core extracted on every locked row at tt, slow and fast (`signoff sim signoff/lishyst.toml step supply powerdown wake_hold wake_rise function thresholds ramp_lag model --corner tt,slow,fast -j 2`), on the step at the 15 crossings (`signoff sim benches/crossings.toml step -j 2`) and on the review trip window at its eleven corners (`signoff sim signoff/lishyst_review.toml trip_window -j 2`).

| row | before | kept change |
|---|---|---|
| step rise, tt, slow, fast | 245.5, 227.7, 261.1 ns | 239.2, 222.5, 254.2 ns |
| step fall, tt, slow, fast | 229.7, 214.8, 253.2 ns | 227.2, 212.1, 251.3 ns |
| slowest step at the crossings, rise | 292.0 ns (sf, 1.08 V, 85 C) | 285.7 ns (sf, 1.08 V, 85 C) |
| slowest step at the crossings, fall | 260.2 ns (fs, 1.08 V, 85 C) | 257.8 ns (fs, 1.08 V, 85 C) |
| largest Ith+ and Ith- error at tt, 0.5 to 4 uA | 2.05 % and 1.07 % | 2.01 % and 1.07 % |
| Ith+ and Ith- error at fast and 0.5 uA | 3.66 % and -4.98 % | 3.62 % and -4.98 % |
| largest Ith+ error at 0.5 and 4 uA, review corners at 85 C | 4.17 % (ss, 1.08 V, 85 C, 4 uA) | 3.94 % (ss, 1.08 V, 85 C, 4 uA) |
| Ith+ and Ith- mismatch, mean +/- 3 sigma of 30 samples | 8.02 % (fast) and 9.96 % (slow) | 7.99 % (fast) and 9.96 % (slow) |
| largest ramp lag | 0.31 % (tt) | 0.30 % (tt) |
| model step error, larger of rise and fall | 5.61 % (fast) | 5.70 % (fast) |
| supply at tt | 9.45 uA | 9.45 uA |
| power-down current | 19.3 nA (fast) | 19.3 nA (fast) |
| wake-up hold, highest OUT at 0.8 uA | 0.014 % of VDD (fast) | 0.010 % of VDD (fast) |
| wake-up rise | 1.69 us (slow) | 1.66 us (slow) |
| function | 16 of 16 bits | 16 of 16 bits |
| core row, net +/-1 uA step into CMP to BUF (`signoff run signoff/lishyst_core.toml -j 2`) | 87.3 ns (fast) | 84.8 ns (fast) |
| smallest trip margin at 1 uA | 0.119 V (fs, 1.08 V, -20 C) | 0.119 V (fs, 1.08 V, -20 C) |
| review points under 0.1 V at 0.5 and 4 uA | 9 of 22 | 9 of 22 |

The review corners at 85 C (fs at 1.08 and 1.32 V, sf at 1.32 V and ss at 1.08 V) were run from copies of the thresholds bench's run deck with the kept cells, measured with `python3 -m measure thresholds`. Every Ith error there stays within 4 %. The review corners sf, fs, fs at 1.08 V and -20 C, and ff with the passives at wcs were not run at 0.5 and 4 uA. The trip margins at 0.5 and 4 uA moved by 2 mV at most against the trip-window record. Every crossing is faster on both edges. Split as in the budget above, the saving lies in the CMP interval, which takes 173.5, 156.8 and 180.5 ns on the rise and 157.1, 150.4 and 168.4 ns on the fall at tt, slow and fast, while X's lag is unchanged. The 250 ns aim is still missed at fast on the rise and at seven rising and five falling crossings.

None of the attempts reaches 150 ns. A step near 150 ns needs CMP to rest about 0.25 V from the trip at every corner, so that the charge near the rails is not moved, together with a faster X. The trip falls by 0.4 V from fast to slow while the transistor thresholds rise, so a clamp referenced to a rail or to a bias rail cannot do it, and a replica of the trip remains the way to the resting level.

## On the design as built

The overload fix widened MPd's cascodes (doc/notes/overload.md), which also shortens the step. With both changes and the bank and core extracted, the step reads 236.3/223.2 ns at tt, 218.5/204.6 ns at slow and 250.9/249.5 ns at fast (rise/fall, CI), and 282.6 ns at worst over the 15 crossings (rise at sf, 1.08 V, 85 C, `make crossings`). The 250 ns aim is still missed at fast by 0.9 ns.
