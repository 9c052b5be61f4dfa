# CMP trip against its window

With inv1 sized 2/0.13 PMOS and 0.5/0.5 NMOS, the CMP trip fell from 0.67 V at fast to 0.35 V at slow, at the lower edge of the slow window (0.345 to 0.88 V). The NMOS copy then sank only 0.44 uA at the decision. This was seen on the schematic in a DC sweep of CMP with the loop open, now the trip_window bench.

Sizing alone does not fix the spread, because the buffer's shift and inv1's trip both follow the PMOS threshold. Fifteen inv1 sizings were swept at tt, slow, fast, sf and fs, and at three crossings (fs and ss at 1.08 V and 85 C, ff at 1.32 V and -20 C). Two of them kept the trip 0.1 V inside every window, and the strong long PMOS (8/1) against a weak long NMOS (0.15/4) had the larger margin. The weak NMOS also limits inv1's current while BUF rests near 0.5 V in the low state, to about 0.9 uA at tt (the supply bench's low state less its high state).

The review configuration holds this as trip_margin at 1 uA, and as trip_margin_range at 0.5 and 4 uA (see the note on the CMP window over the Iref range).

## Skewed crossings

The crossings run puts the trip less than 0.1 V inside its window at three skewed crossings: 0.077 V at fs, 1.08 V, 85 C, 0.094 V at fs, 1.08 V, -20 C and 0.089 V at fs, 1.32 V, 85 C (`signoff sim signoff/lishyst_review.toml trip_window --corner fs_108_85,fs_108_m20,fs_132_85`, schematic). At each the trip sits near the lower edge, which the clamps in the copies set. Clamps hung from a replica of the trip lifted the smallest margin over the crossings to 0.115 V, but were taken out (see the note on the step response). The review configuration holds trip_margin at those three crossings. The third attempt below meets the row by sizing alone.

## Third attempt, by sizing

The lower edge of the window is set by the CMP clamps in the two copies, not by the copies themselves. You can see which clamp by tying one clamp's gate to VSS in a copy of the netlists and running `signoff sim benches/crossings.toml trip_window --schematic -j 6` on it. The PG-gated clamp XMNCM sets the edge at every hot crossing, and the NC-gated clamp XMNCL at the cold ones.

| lower edge, V (schematic) | both clamps | XMNCL off | XMNCM off |
|---|---|---|---|
| fs_108_85 | 0.430 | 0.428 | 0.386 |
| fs_132_85 | 0.646 | 0.646 | 0.576 |
| ff_108_85 | 0.534 | 0.534 | 0.520 |
| fs_108_m20 | 0.354 | 0.330 | 0.340 |
| ss_108_m20 | 0.370 | 0.292 | 0.370 |

The trip cannot simply be lifted, because the window's upper edge at sf, 1.08 V, 85 C is the headroom of the PMOS copy (0.79 V), and the trip there stands 0.16 V above the trip at fs. The margin at fs therefore needs both a small lift of the trip and a lower clamp edge. A weaker XMNCM costs step time at sf, 1.32 V, 85 C, where it holds CMP at about 0.12 V before the rising step. A wider inv1 PMOS costs more, because BUF rises on the PMOS follower's half-unit source and inv1's gate area is most of its load. A shorter PMOS lifts the trip and unloads BUF at once.

| change, schematic | trip at fs_108_85, V | smallest margin, V (crossing) | rise at sf_132_85, ns |
|---|---|---|---|
| none (XMP1A 8/1, XMNCM 0.15/6) | 0.507 | 0.077 (fs_108_85) | 277.7 |
| XMP1A 12/1 | 0.528 | 0.094 (fs_108_85) | 319.3 |
| XMP1A 16/1 | 0.540 | 0.102 (sf_108_85) | 369.0 |
| XMN1A 0.15/6 | 0.528 | 0.094 (fs_108_85) | 284.9 |
| XMP1A 4/0.5 | 0.498 | 0.070 (fs_108_85) | 253.6 |
| XMP1A 6/0.5 | 0.519 | 0.087 (fs_108_85) | 257.1 |
| XMP1A 8/0.5 | 0.533 | 0.099 (fs_108_85) | 260.6 |
| XMNCM 0.15/8 | 0.507 | 0.085 (fs_108_85) | 284.3 |
| XMNCM 0.15/10 | 0.507 | 0.091 (fs_108_85) | 289.5 |

The margins come from `signoff sim benches/crossings.toml trip_window --schematic -j 6` and the rise from `signoff sim benches/crossings.toml step --corner sf_132_85 --schematic`, each on a copy of the netlists with the one change.

The kept sizes are XMP1A at 6/0.5, XMNCM at 0.15/12 and XMPCL at 0.6/4. The narrower XMPCL is needed at 4 uA, where its leakage sets the upper edge at tt (0.754 V at 1 um width and 0.768 V at 0.6 um on the schematic). The drawn XMNCM is 6 um longer, so the cell grows by 6 um to the right of it.

| trip margin, V | before | after, schematic | after, extracted |
|---|---|---|---|
| fs_108_85 | 0.078 | 0.107 | 0.108 |
| fs_108_m20 | 0.095 | 0.104 | 0.103 |
| fs_132_85 | 0.092 | 0.124 | 0.127 |
| sf_108_85 | 0.117 | 0.121 | 0.116 |
| tt, 4 uA | not recorded | 0.130 | 0.111 |
| smallest over the 15 crossings | 0.078 (fs_108_85) | 0.104 (fs_108_m20) | 0.103 (fs_108_m20) |

The "before" column is the recorded crossings run (`make crossings`, bank and core extracted). The schematic column is from `signoff sim benches/crossings.toml function thresholds step powerdown wake_hold wake_rise trip_window -j 4 --schematic` and `signoff sim signoff/lishyst_review.toml trip_window powerdown_input wake_pulse --schematic -j 2`, with XMP1A's junction areas still at their 8 um values. The extracted column is from `signoff sim benches/crossings.toml trip_window -j 6` and `signoff sim signoff/lishyst_review.toml trip_window -j 6`.

## Problems met

**Wide inv1 PMOS.** XMP1A at 12/1 and 16/1 lifted the trip by 21 and 33 mV at fs_108_85, but the rise at sf_132_85 grew to 319 and 369 ns on the schematic, because the gate area loads BUF. The PMOS was shortened to 0.5 um instead.

**Schematic margin lost on extraction.** XMP1A at 8/0.5 with XMNCM at 0.15/8 kept at least 0.107 V at every crossing on the schematic, but with the bank and core extracted it gave 0.092 V at sf_108_85, 0.099 V at sf_132_85 and 0.086 V at tt and 4 uA (`signoff sim benches/crossings.toml trip_window -j 4` and `signoff sim signoff/lishyst_review.toml trip_window -j 4`). The extracted cells lift the trip by 7 to 9 mV, and at those corners the trip is limited by the upper edge. The fix took the PMOS to 6/0.5, so that the trip rises less, and made up the margin at fs with a longer XMNCM and at 4 uA with a narrower XMPCL.

