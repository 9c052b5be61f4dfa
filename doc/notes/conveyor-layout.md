# Conveyor layout

The conveyor is drawn by layout/lishyst_conveyor.tcl in the manner of the bank. Every device is a kit generator cell in a row of its own, and the rows stand in columns. A column is wired to a bundle of vertical metal2 net tracks beside it, with its far strip on metal3 and its gate and near strip on metal1, and a bundle can serve a column on each side, the right-hand one wired as a mirror image. The NMOS bundles (N1 to N3) sit at the bottom inside a substrate tap ring, and the PMOS bundles (P1 and P2) at the top inside one NWell with an N+ tap ring. A channel of horizontal metal3 lines between them joins the bundles, and lines that do not overlap share a height, so thirteen nets take ten lines.

The four pairs that set the gain of the two paths are common-centroid columns, each device split into two equal units placed A B B A between two dummies. The dummies have every terminal on their rail, so LVS drops them, and LVS merges the units.

| array | unit (W/L, um) | bundle |
|---|---|---|
| MNd, MNc1 | 1.5/10 | N1, bottom left |
| MNf2, MNo2 | 1.5/10 | N3, bottom right |
| MPd, MPc2 | 4/4 | P1, top left |
| MPf1, MPo1 | 2/4 | P2, top right |

The MNf2 and MNo2 units keep their own source strips, because their sources (s2f and s2) differ, and so do MPd and MPc2 (t0 and t2). Every other device is drawn whole, at its schematic size. Devices from 0.34 um wide take their gate contact on top only, which saves 0.37 um of height a row.

X (IN) stays inside bundle N1, which holds the MNd and MNc1 array, Mcn, the keep-alive XMPK and the power-down diode XMNNP, so IN needs no channel line. XMPK has its own NWell with an N+ tap below its source strip, tied to dd. The cascode MNc1C, the replica diode XMNCR and the cut-offs MNc1X and MNNX stand in bundle N2 beside N1, MPdC and MPc2C beside the MPd array, and XMPQ and XMPQC above the MPf1 array. CMP is kept short. MNo2C stands at the top of its column and MPo1C at the bottom of its own, their two tracks share one x, so CMP crosses the channel straight on metal2, and each track has an empty place on either side.

Before it writes the GDS, the script compares every routing shape that it draws with the shapes of other nets on the same layer, and every Via1 and Via2 cut with the others. It stops without a GDS at the first layout with a clash, because the stubs of the two columns of one bundle can meet at the same height.

You build the layout and its view with:

```
make build/layout/lishyst_conveyor.gds
make doc/lishyst_conveyor.png
```

## Pins

The cell measures 51.4 by 65.65 um (3374 um2). Positions are in cell coordinates, with the origin at the lower left corner.

| pin | layer | where | edge |
|---|---|---|---|
| VSS | metal1 rail, 0.8 um wide | y 0 to 0.8, x 0 to 51.4 | left and right |
| VDD | metal1 rail, 0.8 um wide | y 64.45 to 65.25, x 0 to 51.4 | left and right |
| IN | metal4, 0.4 um wide | x 16.7, from y 0 | bottom |
| CMP | metal4, 0.4 um wide | x 43.8, up to y 65.65 | top |
| NC | metal3 | y 25.97, from x 0 | left |
| NG | metal3, no device | y 26.57, from x 0 | left |
| PC | metal3 | y 27.17, from x 0 | left |
| PD | metal3 | y 27.77, from x 0 | left |
| PG | metal3 | y 28.37, from x 0 | left |

There is no other metal4 in the cell, and nothing above metal4.

## Results

DRC has no violation and LVS matches, from `signoff run signoff/lishyst_conveyor.toml -j 2`, which ends SIGNOFF PASS. LVS matched from the first cut, and it compares 31 devices and 9 ports once the units are merged and the dummies dropped. NG has no device in the conveyor, so its pin is a bare metal3 stub, which netgen matches as an unconnected port. The block row drives IN from an ideal DC current source, holds CMP at 0.6 V and reads the gain error 100 (I_CMP - Iin) / Iin at Iin = +Iref and -Iref. I_CMP is positive out of the conveyor into CMP, so the positive path sources and the negative path sinks. The schematic rows come from `signoff sim signoff/lishyst_conveyor.toml conveyor --corner tt,slow,fast --schematic`.

| gain error (%) | tt | slow | fast |
|---|---|---|---|
| positive path, extracted | -0.85 | -0.72 | -1.36 |
| positive path, schematic | -0.81 | -0.66 | -1.35 |
| negative path, extracted | -0.75 | -0.78 | 1.61 |
| negative path, schematic | -0.78 | -0.85 | 1.74 |

| figure | value |
|---|---|
| conveyor_tie_distance | 12.09 um |
| conveyor_wide_metal_space | 2.02 |
| wiring capacitance, every net | 260.5 fF |

The estimated wire loads were removed from the schematic. The extraction gives the following, with every coupling counted on the net.

| net | estimate (fF) | extracted (fF) |
|---|---|---|
| IN | 20 | 24.8 |
| dd | 10 | 28.3 |
| a1x | 10 | 25.3 |
| a2 | 10 | 33.6 |
| CMP | 15 | 6.8 |
| VB | 10 | 32.8 |

IN, dd and a2 each carry about 1 pF of gate, so their wiring adds 3 % or less. Most of it is the long gate contacts of the arrays over the substrate or the well.

## Slicer figures with the extracted conveyor

signoff/lishyst.toml does not give the conveyor its layout yet. The figures below come from a copy of it with the conveyor's layout key added, so the bank, the core and the conveyor are extracted and the output block is simulated from its schematic (`signoff sim CONFIG step --corner tt,slow,fast` and `signoff sim CONFIG thresholds --corner tt --samples 0`).

| step rise, fall (ns) | tt | slow | fast |
|---|---|---|---|
| conveyor extracted | 235.3, 227.8 | 221.1, 209.9 | 246.9, 253.6 |
| conveyor schematic with the estimated loads | 236.3, 223.2 | 218.5, 204.6 | 250.9, 249.5 |
| conveyor schematic without loads | 221.2, 212.4 | not run | 233.9, 240.6 |

The step rows (300 ns) hold with margin. The fall at fast is 4.1 ns longer than with the estimated loads, so the project's 250 ns aim at fast is now missed on the fall as well as the rise. Splitting the arrays into units accounts for 2.1 ns of it (242.7 ns on a schematic with the same units and no loads).

| threshold error at tt (%) | 0.5 uA | 1 uA | 4 uA |
|---|---|---|---|
| Ith+, conveyor extracted | 1.56 | 1.60 | 1.90 |
| Ith+, schematic with the estimated loads | 1.52 | 1.60 | 2.02 |
| Ith-, conveyor extracted | 1.45 | 1.34 | 1.00 |
| Ith-, schematic with the estimated loads | 1.46 | 1.37 | 1.03 |

## Problems met

**Metal3 endcap at the strip vias (M3.c1).** The first cut started each metal3 stub at its Via2 on the far strip, so the via had only its own 0.2 um pad as endcap, and KLayout reported 59 places. Every stub now runs 0.15 um past its vias at both ends.

**Metal2 endcap at the supply tracks (M2.c1).** The VSS and VDD tracks ended at the Via1 on their rings. They now run 0.2 um past it.

**Spare gate contact of the 0.5 um devices (M1.d).** On XMNf2C, XMNo2C, XMPf1C, XMPo1C, XMPdC and XMPc2C the generator's spare lower gate contact was a 0.46 by 0.16 um metal1 pad (0.074 um2, against 0.09 um2). The bank widens this pad only below 0.5 um, and the script widened it up to 0.5 um inclusive. These devices have since lost their lower contact, and only the narrow devices keep one.

**Strip tabs of XMPK (M1.b, V1.c, V1.c1).** On a 0.15/10 device the generator's gate contacts run the length of the gate and end 0.09 um from the strips. The bank's metal1 tabs, which also grow 0.15 um inward, came within 0.12 um of them. The tabs of XMPK now grow outward only, and each Via1 sits 0.2 um outside its strip on the tab.

**Two cuts on one track (V1.b).** The VDD stubs of XMPQX and of a dummy in the MPf1 array reached the same track 0.15 um apart. XMPQX was moved up 0.4 um, and the script now refuses two cuts closer than 0.41 um.

**Split cascode and the positive gain.** The first placement also split MNc1C (8/1), MPdC and MPc2C (8/0.5) into two 4 um rows and XMNNP into four 5 um rows, to even out the column heights. The extracted positive path then read -1.27 % at tt against -0.81 % on the schematic. A schematic with the same splits gave the same figures, and splitting MNc1C alone gave -1.25 %. A 4 um unit has a higher threshold than the 8 um device, so the split cascode holds the drain of MNc1 at another voltage than the schematic does. Only the four arrays are split now, and the extracted figures lie within 0.13 % of the schematic at every corner.

**CMP wiring and the step.** In the first placement MNo2C stood at the bottom of its column, and CMP crossed the channel on a metal3 line between bias lines. CMP carried 15.5 fF, and the step at fast took 254.2 ns up and 256.0 ns down. With 20 fF added to one net at a time on the schematic, the step up at fast grew by 18.3 ns for CMP and by 1.9 ns or less for any other conveyor net, so CMP was rerouted as described above. It now carries 6.8 fF, and the step at fast takes 246.9 and 253.6 ns.

**Line clashes.** The clash check of the script caught stubs of the left and right columns of one bundle at the same height, for example VDD and f1s in P2 or NC and VSS in N3. They were cleared by reordering the tracks of a bundle and by moving single rows, or the right-hand column of N3 or P2, up by 0.05 to 0.9 um.
