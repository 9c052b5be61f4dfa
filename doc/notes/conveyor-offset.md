# Conveyor copy errors

The first conveyor had an output offset of 80 nA at zero input (tt, schematic, block deck), so the thresholds sat at +0.93 and -1.12 uA. MNd's copy ran at 0.8 V of drain voltage against 0.29 V on MNd, and MPd's copy at 0.15 V against 0.4 V.

- MPd became a low-voltage cascode diode (cascode MPdC from PC), like every other diode of the macro.
- MNd's copy got a cascode from VB, the common-gate bias. Its drain then sits near X. The cascode is three times Mcn's width, which balances the two thresholds at the current ratio found at a threshold.
- The NMOS fold diode got a source cut-off matched to the one in its output copy. A 0.5 mV drop there had cost 0.7 % of gain.

The replica that sets VB runs at 0.4 Iref to give Iq = Iref. Mcn's drain sits 0.2 V above the replica's, and its current rose 27 % with it. At the end of this work the thresholds bench reads +0.96 % and +1.82 % at tt and 1 uA (schematic, `make test`).

The cascode MNc1C later went from 12 to 8 um. At slow the conveyor still sourced 11 nA into CMP at zero input, so Ith- read 1.8 % and Ith+ 0.4 %, and Ith- had the larger spread under mismatch. The narrower cascode lowers the positive path's gain at a threshold and centres the two (see the note on the threshold spread at slow).
