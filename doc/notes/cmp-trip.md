# CMP trip against its window

With inv1 sized 2/0.13 PMOS and 0.5/0.5 NMOS, the CMP trip fell from 0.67 V at fast to 0.35 V at slow, at the lower edge of the slow window (0.345 to 0.88 V). The NMOS copy then sank only 0.44 uA at the decision. This was seen on the schematic in a DC sweep of CMP with the loop open, now the trip_window bench.

Sizing alone does not fix the spread, because the buffer's shift and inv1's trip both follow the PMOS threshold. Fifteen inv1 sizings were swept at tt, slow, fast, sf and fs, and at three crossings (fs and ss at 1.08 V and 85 C, ff at 1.32 V and -20 C). Two of them kept the trip 0.1 V inside every window, and the strong long PMOS (8/1) against a weak long NMOS (0.15/4) had the larger margin. The weak NMOS also limits inv1's current while BUF rests near 0.5 V in the low state, to about 0.9 uA at tt (the supply bench's low state less its high state).

The review configuration holds this as trip_margin at five corners and trip_margin_4ua at 4 uA.

## Skewed crossings

The crossings run puts the trip less than 0.1 V inside its window at three skewed crossings: 0.077 V at fs, 1.08 V, 85 C, 0.094 V at fs, 1.08 V, -20 C and 0.089 V at fs, 1.32 V, 85 C (`signoff sim signoff/lishyst_review.toml trip_window --corner fs_108_85,fs_108_m20,fs_132_85`, schematic). At each the trip sits near the lower edge, which the NMOS copy and the NC-gated clamp set. Clamps hung from a replica of the trip lifted the smallest margin over the crossings to 0.115 V, but were taken out (see the note on the step response). The review configuration holds trip_margin at those three crossings, and signoff/pending lists the row as missed there.
