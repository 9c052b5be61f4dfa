# Output block layout

The output block is drawn by one Magic script (layout/lishyst_output.tcl) in two bands, each built like the core: NMOS hang below a VSS rail, PMOS stand on a VDD rail, drains and sources meet on horizontal metal3 tracks in the channel between them, and nets that join channels climb on metal4. The lower band holds the logic, the upper band the wake timer.

The logic band holds inv1, inv2, the power-down inverter, the REL NOR, the latch XMNK, the RUN NOR with its inverter, the HOLD driver and the three parking switches. Every device there is small, so they are drawn bare, each PMOS over the NMOS that shares its gate. Tap strips under the two rails tie the substrate and the well. The NMOS gates meet on three metal3 tracks below the band, and each PMOS gate is reached by a metal4 column that lands on its contact. The SW, SWB, HOLD and BUF pin columns are placed at the x of the core's metal4 risers and BUF track, so the macro can join them by straight metal4. No other metal4 column comes within 1.1 um of their centres.

The timer band holds the replica devices at the sizes that the netlist gives them, in guard rings, with the timer capacitor XCT and its reset XMPTR beside them in the same PMOS row. The replica nodes YR, VBR, ddr and A2R run on four channel tracks, VT shares the lowest with YR, and the series nodes of the cut-offs take short pieces of the top one. XMNCL is drawn as two 6/1 halves in parallel, which LVS merges into the netlist's 12/1. A single 12/1 device would hang 6 um deeper than the rest of the row. inv1's 6/0.5 PMOS (XMP1A) stands in a gap of the timer's PMOS row, because over its NMOS it would set the height of the whole logic band. SW reaches it on a metal4 column at x = 28.5 um and BUF on a metal3 stub from the BUF column.

The cell is 56.4 um wide and 34.3 um high (1934.5 um2), with its origin at the lower left corner of the bounding box.

You build the layout and its view with:

```
make build/layout/lishyst_output.gds
make views
```

## Pins

Every pin is a labelled wire that reaches the edge of the bounding box.

| pin | layer | position (um) |
|---|---|---|
| SWB | metal4, 0.3 wide, vertical | x = 5.0, from the bottom edge to y = 7.8 |
| SW | metal4, 0.3 wide, vertical | x = 8.0, from the bottom edge to y = 10.45 |
| HOLD | metal4, 0.3 wide, vertical | x = 14.0, from the bottom edge to y = 7.8 |
| BUF | metal4, 0.3 wide, vertical | x = 25.95, from the bottom edge to y = 31.65 |
| PD | metal3, 0.3 wide | y = 0.6, from the left edge to x = 46.2 |
| PG | metal3, 0.3 wide | y = 32.9, from the left edge to x = 3.86 |
| PC | metal3, 0.3 wide | y = 33.6, from the left edge to x = 8.68 |
| OUT | metal3, 0.3 wide | y = 5.5, from x = 10.05 to the right edge |
| VSS | metal1 rail, 0.6 wide | y = 4.25 to 4.85, left edge to right edge |
| VDD | metal1 rail, 0.6 wide | y = 8.05 to 8.65, left edge to right edge |

The timer band has rails of its own (VSS at y = 20.3 and VDD at y = 24.3, 0.3 wide). Metal2 straps join them to the pin rails, VSS at the left end and VDD at the right end. No metal above metal4 is used.

## Results

DRC has zero errors and LVS matches, from `signoff run signoff/lishyst_output.toml -j 2 --out build/signoff/output_final`, which ends SIGNOFF PASS.

| figure | value |
|---|---|
| lishyst_output.area_um2 | 1934.5 um2 |
| lishyst_output.wiring_fF, every net | 164.6 fF |
| output_tie_distance (rules.lub_um) | 1.94 um (at most 20) |
| output_wide_metal_space (rules.wide_space_ratio) | 2.375 (at least 1) |

The replica nodes carry the most wiring, A2R 23.0 fF, YR 21.4 fF, ddr 18.6 fF, VBR 15.7 fF and VT 12.5 fF, because they run the width of the timer and the parking switches sit in the logic band. Against the gate area that each node carries on purpose (about 0.3 to 1.1 pF) that is 2 to 5 %. SW carries 12.4 fF and OUT 7.8 fF.

## Output row

The output row (output_delay in signoff/lishyst_output.toml) drives the block alone from benches/output.sp. Kit diodes at the bank's sizes make PG and PC, PD is low, and the wake timer releases from the operating point, so HOLD is low and REL high before BUF moves. BUF then steps from 0.5 V to VDD at 3 us and back at 4 us with 10 ns edges, and OUT drives the D pin of an sg13g2_dfrbp_1. The figure is the later of the two delays from BUF through VDD/2 to OUT through VDD/2. The measurement fails if HOLD is still high 0.5 us before BUF rises.

The bound is 40 ns, the output stage's share of the step budget. inv1 trips near 0.65 VDD, so on the falling edge OUT can cross VDD/2 before BUF does, and that delay is then negative.

| output.delay_ns (rise, fall) | tt | slow | fast |
|---|---|---|---|
| schematic without wire loads (`signoff sim signoff/lishyst_output.toml output --corner tt,slow,fast --schematic -j 2`) | 6.71, -0.87 | 7.21, 0.71 | 7.37, -2.17 |
| extracted (output_final above) | 8.50, -0.40 | 9.54, 1.35 | 8.90, -1.77 |

## Slicer benches with the extracted output block

A copy of signoff/lishyst.toml that gives lishyst_output its layout, beside the bank and the core, was run with `signoff sim COPY wake_hold wake_rise --corner tt,slow,fast -j 2`. The conveyor stays on its schematic.

| corner | timer_us | rise_us | wake_hold out_peak_pct |
|---|---|---|---|
| tt | 1.112 | 1.546 | 0.092 % of VDD |
| slow | 1.322 | 1.695 | 0.079 % of VDD |
| fast | 0.874 | 1.304 | 0.109 % of VDD |

The timer and the wake-up move by at most 0.03 us from the schematic with its wire estimates (1.09, 1.30 and 0.87 us, 1.55, 1.69 and 1.30 us). OUT's peak during the hold rises from 0.014 % to 0.11 % of VDD at most, still far inside 10 %.

On the same copy the step at fast reads 252.1 and 249.9 ns (250.9 and 249.5 ns with the output schematic), and power-down at fast reads 19.3 nA (`signoff sim COPY step powerdown --corner fast -j 2`).

## Problems met

**Notch between two pads of one net.** On XMNR2 with XMPR2 (REL) and on XMNE2 with XMPE2 (RUN) the NMOS and PMOS strips of one net leave the channel 0.6 um apart, and their via pads on one track left a 0.195 um gap in metal2 and metal3. KLayout reported it as M2.b and M3.b (0.21 um), because a notch within one net counts as a space. The script now fills metal2 and metal3 between the two pads (proc merge).
