# CMP window over the Iref range

The review configuration holds the CMP trip 0.1 V inside its window at Iref = 1 uA at eleven corners, and its row trip_margin_range asks the same at 0.5 and 4 uA. With the bank and core extracted, the design before this note had 7.4 mV of margin at 4 uA at slow, 6.5 mV at fs, 1.08 V, -20 C and 21.9 mV at fast, and 62 mV at 0.5 uA at fs, 1.32 V, 85 C.

## Cause

The trip is inv1's switching point seen through the two followers, so it follows the supply and the process skew: at 4 uA it lies at 0.43 V at fs, 1.08 V, -20 C and at 0.89 V at sf, 1.32 V, 85 C. The window's edges do not follow it. At 1.08 V its lower edge is set by the NMOS side: the NC-gated clamp XMNCL, the NMOS copy in the bank and the conveyor's negative output, whose cascodes all hang from NC, and NC rises with Iref because it is stacked on the reference diode. At 4 uA these need 0.41 to 0.48 V at CMP. At 1.32 V and 85 C the upper edge is the conveyor's positive output under its PC cascode, 0.91 V at fast, and PC falls as Iref rises. At 4 uA the cold 1.08 V corners have the trip near the lower edge, and the hot fast corners have it near the upper edge. At slow and 4 uA the whole window is 0.436 to 0.568 V about a 0.467 V trip, so sizing can move the trip toward one edge but not away from both at every corner.

## Attempts

Every figure is the trip margin from `signoff sim signoff/lishyst_review.toml trip_window --at iref=5e-7,4e-6 -j 8` with the bank and core extracted, unless a line says schematic. Step times come from `signoff sim signoff/lishyst.toml step` on the same netlists.

1. Clamp gates swapped. XMNCM moved from PG to PC, which stands lower at low Iref, and XMPCL from PC to PG, because PC falls with Iref and brought that clamp to the trip at 4 uA and 85 C. The MPo1 and MNo2 cascodes were widened to 8/1. At 0.5 uA every corner then held 0.126 V or more, and at 4 uA fast rose to 0.058 V, but slow stayed at 0.0074 V and fs, 1.08 V, -20 C at 0.0065 V. The widened output cascodes, without their partners in the diode branches, set each output at another drain voltage than its diode branch and moved Ith+ at 0.5 uA and slow to -12.9 % (schematic); the cascodes are now equal in each pair.
2. Weaker NC-gated clamp. XMNCL went from 0.5/2 to 0.15/4. At 4 uA slow rose to 0.031 V, fs, 1.08 V, -20 C to 0.023 V, fs, 1.08 V, 85 C to 0.045 V and ss, 1.08 V, 85 C to 0.059 V. At slow the NMOS copy's window, which holds the clamps, then ends at 0.436 V; with XMNCL taken out it ends at 0.362 V and the conveyor's negative output, at 0.384 V, sets the edge (schematic). The cost is step time: with CMP resting lower the step up at tt went from 228 to 252 ns (schematic). Without XMNCL at all, slow reached 0.076 V and ss, 1.08 V, 85 C 0.091 V (schematic), but the step up at slow went from 226 to 252 ns, and that was not taken.
3. Wider conveyor outputs. MNf2 and MNo2 went from 3/10 to 6/10 and MPf1 and MPo1 from 4/4 to 8/4 on top of attempt 2 (schematic). At 4 uA fast rose from 0.059 to 0.083 V and sf, 1.32 V, 85 C from 0.042 to 0.062 V, and the cold corners did not move. The step up at fast took 296.4 ns against the 300 ns limit, so this was not taken.

## What was kept

Attempts 1 and 2, the four conveyor cascodes at 4/0.5 (W/L 8, equal in each pair, with no more drain on CMP than at 4/1), and XMNCM shortened from 12 to 5 um, which lifts CMP's resting level again and wins back the step: 261 ns rising at fast against 286 ns at 12 um. With the NMOS cascodes at 8/1 Ith- at 0.5 uA and fast was -0.1 % instead of -5.0 %, but their drains on CMP slowed the step up to 271 ns at fast and 301 ns at sf, 1.32 V, 85 C (`signoff sim signoff/lishyst_review.toml step --corner tt,slow,fast,sf_132_85,fs_108_85`), so they stay at 4/0.5.

`make trip-window` records the kept design at Iref 0.5 to 4 uA in steps of 0.5 uA at the eleven review corners in doc/runs/trip_window.txt (bank and core extracted). In that record the row trip_margin prints over all 88 points, because `--at` sets Iref for every row; the row holds at 1 uA, with 0.119 V at fs, 1.08 V, -20 C.

| corner | margin at 0.5 uA | at 1 uA | at 4 uA | largest Iref with 0.1 V |
|---|---|---|---|---|
| tt | 0.203 V | 0.267 V | 0.167 V | 4 uA |
| slow | 0.194 V | 0.150 V | 0.031 V | 1.5 uA |
| fast | 0.140 V | 0.160 V | 0.058 V | 2 uA |
| sf | 0.195 V | 0.191 V | 0.093 V | 3.5 uA |
| fs | 0.129 V | 0.212 V | 0.105 V | 4 uA |
| fs, 1.08 V, -20 C | 0.131 V | 0.119 V | 0.023 V | 1 uA |
| fs, 1.08 V, 85 C | 0.096 V | 0.134 V | 0.045 V | 2.5 uA, from 1 uA |
| fs, 1.32 V, 85 C | 0.122 V | 0.191 V | 0.164 V | 4 uA |
| ss, 1.08 V, 85 C | 0.191 V | 0.229 V | 0.059 V | 2.5 uA |
| sf, 1.32 V, 85 C | 0.154 V | 0.131 V | 0.042 V | 1.5 uA |
| ff, 1.32 V, 85 C, wcs | 0.140 V | 0.160 V | 0.058 V | 2 uA |

The last column is the largest Iref of the 0.5 uA grid up to which every point holds 0.1 V. At fs, 1.08 V, 85 C the 0.5 uA point holds 0.096 V, where the conveyor's negative output under its short cascode sets the upper edge; with 4/1 cascodes it held 0.126 V.

The thresholds hold within 5 % at both ends of the range at every review corner (rows threshold_range_pos and threshold_range_neg, `signoff sim signoff/lishyst_review.toml thresholds --at iref=5e-7,4e-6 --samples 0 -j 8`): the worst are +4.17 % (Ith+, ss, 1.08 V, 85 C, 4 uA) and -4.98 % (Ith-, fast, 0.5 uA).

## What remains

trip_margin_range stays in signoff/pending with 0.023 V at fs, 1.08 V, -20 C, 4 uA, and the datasheet derates Iref per corner from the table above. Closing it needs an edge that follows the trip, or a trip that follows the edges: a replica of the trip that sets the clamps (tried for the step and taken out because ngspice could not simulate it at every corner, see the note on the step response), or an NC that rises less with Iref, which at 0.5 uA and 85 C puts the copies into triode.
