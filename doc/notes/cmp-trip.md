# CMP trip against its window

With inv1 sized 2/0.13 PMOS and 0.5/0.5 NMOS, the CMP trip fell from 0.67 V at fast to 0.35 V at slow, at the lower edge of the slow window (0.345 to 0.88 V). The NMOS copy then sank only 0.44 uA at the decision. This was seen on the schematic in a DC sweep of CMP with the loop open, now the trip_window bench.

Sizing alone does not fix the spread, because the buffer's shift and inv1's trip both follow the PMOS threshold. Fifteen inv1 sizings were swept at tt, slow, fast, sf and fs, and at three crossings (fs and ss at 1.08 V and 85 C, ff at 1.32 V and -20 C). Two of them kept the trip 0.1 V inside every window, and the strong long PMOS (8/1) against a weak long NMOS (0.15/4) had the larger margin. The weak NMOS also limits inv1's current while BUF rests near 0.5 V in the low state, to about 0.9 uA at tt (the supply bench's low state less its high state).

The review configuration holds this as trip_margin at five corners and trip_margin_4ua at 4 uA.

## Skewed crossings

The first crossings run (`make crossings` on the first cut, schematic) put the trip less than 0.1 V inside its window at three skewed crossings: 0.080 V at fs, 1.08 V, 85 C, 0.092 V at fs, 1.08 V, -20 C and 0.092 V at fs, 1.32 V, 85 C. At each the trip sat near the lower edge, which the NMOS copy and the NC-gated clamp set. The clamps now hang from a replica of the trip and pass only tens of pA within 0.1 V of it (see the note on the step response), so they no longer narrow the window from below. The smallest margin over the 15 crossings is now 0.115 V (ff, 1.08 V, 85 C), and 0.121 V, 0.126 V and 0.159 V at the three crossings above (`make crossings`, recorded in doc/runs/crossings.txt, schematic). The review configuration holds trip_margin at those three crossings as well.
