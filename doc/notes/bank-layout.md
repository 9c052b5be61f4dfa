# Mirror bank layout

The bank is drawn by layout/lishyst_bank.tcl, which you run with `make layout` (or `make build/layout/lishyst_bank.gds`). Every device is a kit generator cell in a row of its own, centred on one vertical axis. The NMOS rows sit inside a substrate tap ring tied to VSS, and the PMOS rows above them inside one NWell with an N+ tap ring tied to VDD. The nets run on vertical Metal2 tracks to the right of the rows. A device's gate and right terminal reach their tracks on Metal1, and its left terminal on Metal3, so no two wires of a row share a layer where they cross.

The matched devices are split into equal fingers and drawn as two common-centroid columns, each with a dummy at both ends:

| column | rows, bottom to top | finger |
|---|---|---|
| NMOS | dummy, MN0, MN1, MN2, MN3, MN3, MN2, MN1, MN0, dummy | 2.25/15 (MN3 0.75/10) |
| PMOS | dummy, MP2, MP1, MP1, MP2, dummy | 2/4 |

The NMOS dummies have gate, source and drain on VSS and the PMOS dummies on VDD, so LVS drops them. The cascodes, cut-offs, power-down switches, the input transmission gate and the power-down inverter fill the rows below and above the arrays.

| port | track | where it leaves |
|---|---|---|
| ICN | Metal2 | bottom edge |
| ICP | Metal2 | top edge |
| VDD, VSS | Metal2, 1 um wide | inside the cell, on their tap rings |
| IREF, PD, NG, NC, PG, PC | Metal2 | inside the cell |

Every N+ area outside the NWell lies within 17 um of the left side of the substrate ring, so LU.b (20 um) holds by construction. The project's own measurement of the GDS (measure/rules.py, row bank_tie_distance) reads 16.4 um.

## Results

The figures below come from `signoff run signoff/lishyst_bank.toml -j 2` on the extracted layout, which ended SIGNOFF PASS, and from `signoff sim signoff/lishyst_bank.toml bank --corner CORNER` with and without `--schematic`.

| item | figure |
|---|---|
| DRC (KLayout deck) | no violation |
| LVS | 29 devices and 10 ports match |
| area | 4708.6 um2 (33.9 by 139.1 um) |
| wiring capacitance | 300.6 fF |
| fault_cascode_bias | caught by LVS |

| corner | ICN error, extracted | ICN error, schematic | ICP error, extracted | ICP error, schematic |
|---|---|---|---|---|
| tt | 0.33 % | 0.35 % | 0.52 % | 0.56 % |
| slow | 0.24 % | 0.26 % | 0.21 % | 0.22 % |
| fast | 0.52 % | 0.63 % | 0.78 % | 0.95 % |

With the extracted bank in signoff/lishyst.toml, the slicer's figures read as follows. The extracted column comes from `signoff sim signoff/lishyst.toml BENCH --corner CORNER -j 2` (review rows from signoff/lishyst_review.toml), and the schematic column from the same command with `--schematic`. The schematic is the netlist without the estimated wire loads, so its step is 2 to 3 ns faster than the 246/233 ns that the loads gave.

| figure | corner | extracted | schematic |
|---|---|---|---|
| Ith+ error at 0.5, 1, 4 uA | tt | 1.55, 1.69, 2.12 % | 1.32, 1.49, 2.12 % |
| Ith- error at 0.5, 1, 4 uA | tt | 1.18, 1.26, 0.94 % | 0.85, 1.06, 1.03 % |
| Ith+ and Ith- error, 3 sigma of 30 samples | tt | 7.70 and 9.15 % | not run |
| step rise, fall | tt | 245.1, 231.9 ns | 243.3, 229.9 ns |
| wake-up at 1.2 uA | slow | 1.638 us | 1.546 us |
| highest OUT after release at 0.8 uA | tt, slow, fast | 0.011 % of VDD at most | not run |
| power-down current | fast | 19.3 nA | not run |
| CMP trip margin at 1 uA, 4 uA | tt | 0.187, 0.107 V | 0.185, 0.126 V |

The power-down and wake-hold figures were taken on the first cut (5664 um2), whose devices and nets are those of the final layout. Every figure in this table predates the resizing of inv1 and two CMP clamps for the trip margin (see the note on the CMP trip), and the core was still simulated from its schematic. The README gives the figures of the final cells.

## Problems met

**Via1 spacing (V1.b).** By default the kit's generator puts Via1 and Metal2 on every source, drain and gate contact. The script's own vias on the same strips landed within 0.22 um of them. The devices are now generated with `viasrc 0 viadrn 0 viagate 0`, and the script draws the only vias.

**Metal1 area (M1.d).** Without the generator's vias, the spare lower gate contact of a short device is a 0.26 by 0.16 um Metal1 pad, under the 0.09 um2 minimum. The script widens it to 0.6 um.

**Metal1 spacing at the narrow devices (M1.b, V1.c, V1.c1).** In the power-down inverter (MNDI 0.15/0.13, MPDI 0.3/0.3) the gate contact sits 0.16 um above the source and drain strips, so a Metal1 gate stub over the strip broke the 0.18 um spacing. The inverter's gate and both terminals now leave on Metal3, and each terminal pad is extended outwards so that its Via1 has the 0.05 um endcap.

**Stale paint.** Magic's `load` reads back the cell saved by the previous run, so wires of an older script stayed in the layout and gave DRC errors at places where the new script drew nothing. The script deletes everything in the cell after loading it.

**ICN capacitance.** The first cut put the ICN copy's cascode MNC1 above the NMOS array and ran ICN up through the PMOS rows to the top edge, which gave ICN 14.3 fF of wiring. MNC1 is now the bottom row, and ICN leaves at the bottom edge with 2.1 fF. ICP has 2.7 fF.

**Bias node capacitance.** The extraction gives NG 68 fF, NC 41 fF, PG 29 fF and PC 30 fF, against the 20 fF each that the schematic estimated. Most of it is the 15 um gate contacts of the NMOS array and the long tracks. It slows the wake-up at slow by 0.09 us, which stays within its 2 us limit. The thresholds at tt moved by up to 0.33 % (Ith- at 0.5 uA) while the copies themselves moved by less than 0.2 %, and the cause was not traced.

**Narrow fingers.** Splitting MN0, MN1 and MN2 into 2.25 um fingers raises the NMOS diode's gate voltage, because the kit's model gives a narrower device a higher threshold. At Iref = 4 uA and tt, NG rises from 0.461 to 0.472 V and NC from 0.743 to 0.755 V, and a schematic with the same fingers gives the same voltages, so the shift is the fingers' and not the wiring's (`signoff sim signoff/lishyst_bank.toml bank --corner tt --at iref=4e-6`, extracted and schematic). The NMOS copy then needs 12 mV more at ICN, and the CMP window at 4 uA narrows. The review row trip_margin_4ua (since replaced by trip_margin_range at 0.5 and 4 uA) read 0.107 V on the extracted bank against 0.126 V on the schematic (`signoff sim signoff/lishyst_review.toml trip_window --corner tt`), above its 0.1 V limit. At 1 uA the margin hardly moves (0.104 V at fs, 0.078 V at fs, 1.08 V, 85 C, extracted).

**Area.** The first cut kept 0.8 um between rows and 0.7 um between tracks and measured 5664.5 um2. Rows 0.4 um apart and tracks at a 0.6 um pitch bring it to 4708.6 um2. The power-down inverter keeps 1 um to the substrate ring above it, because its gate pad stands 0.28 um above its cell.

