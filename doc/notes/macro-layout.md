# Macro layout

The macro is assembled by layout/lishyst.tcl, which loads the four drawn cells into the top cell lishyst and wires them by fixed coordinates. The bank stands on the left. The conveyor, the core and the output block are stacked in a column on its right, the conveyor at the bottom and the output block on top. A channel of vertical metal4 tracks between the bank and the column carries the bias nets and the two threshold copies, and metal5 straps on both sides of the column carry the supplies. The macro uses metal1 to metal5 and nothing above.

You build the macro, its LEF abstract and its view with:

```
make layout
make views
```

Magic writes build/layout/lishyst.gds and build/layout/lishyst.lef after the four cells, and doc/draw_cell.py draws doc/lishyst.png with the pins of the top cell named. The macro's own checks run from signoff/lishyst_macro.toml.

## Floorplan

The outline is 126.6 by 153.18 um (19,393 um2), with its origin at the lower left corner. The LEF outline is fixed to the GDS extent, because the bank's pSD implant reaches 0.03 um past its tap ring on the left.

| cell | origin (x, y) | extent in the macro |
|---|---|---|
| lishyst_bank | 9.03, 8.92 | x 0 to 33.86, y 8.32 to 147.38 |
| lishyst_conveyor | 45.6, 0 | x 45.6 to 97.0, y 0 to 65.65 |
| lishyst_core | 65.8, 75.65 | x 65.575 to 117.9, y 68.65 to 91.75 |
| lishyst_output | 65.8, 92.75 | x 65.8 to 122.2, y 92.75 to 127.05 |

The core's x position is set by CMP, which rises straight from the conveyor's top edge into the core's CMP track at x 23.6 of the core. The output block shares the core's x origin, so its SWB, SW and HOLD inputs continue the core's metal4 risers and BUF lands on the core's BUF track through one via3. The bank's height is set so that its ICN end (bottom edge) and ICP end (top edge) lie symmetric about the CMP track.

## Pins

The pins lie on the macro's edge, each on one metal, and their port order is that of netlist/lishyst.spice. Positions are in um from the macro's origin.

| pin | direction | layer | edge | position |
|---|---|---|---|---|
| VDD | inout, power | Metal5 | top | bar from x 41.2 to 126.6 |
| VSS | inout, ground | Metal5 | bottom | bar from x 43.4 to 124.4 |
| IN | input | Metal4 | bottom | x 62.3, 0.4 um wide |
| IREF | input | Metal2 | bottom | x 21.03, 0.3 um wide |
| PD | input | Metal2 | bottom | x 15.4, 0.3 um wide |
| OUT | output | Metal3 | right | y 98.25, 0.3 um wide |

PD steps 5 um to the left under the bank, so that its edges do not run beside IREF outside the macro. model/lishyst_stub.v gives the same pins and directions to a digital top level, with VDD and VSS under USE_POWER_PINS.

## Nets between the blocks

CMP is one metal4 wire, 12.2 um long, from the conveyor's CMP pin to a via3 on the core's CMP track. The extracted macro carries 17.0 fF on CMP, of which the wire adds about 0.9 fF to the 6.8 fF of the conveyor and the 9.3 fF of the core.

ICN and ICP leave the core on metal4 at x 6.5 of the core, ICN downwards and ICP upwards, turn on metal3 5.0 um below and above the CMP track, and meet one channel track at x 35.0. ICN runs down that track past the bank's bottom edge and ICP up past its top edge, and each returns on metal3 to its end of the bank. The two wires are mirror images about the CMP track except at the bank, where ICN's end lies 4.8 um nearer the bank's axis than ICP's. ICP therefore turns 2.4 um further out, so each wire has 116.8 um of top-level metal. In the extracted macro ICN carries 14.3 fF and ICP 15.5 fF. ICN gains 3.0 fF beside the NG track that runs next to it, and ICP keeps the 3.0 fF more that it has in the core and the bank.

NG, NC, PD, PG and PC leave the bank's metal2 tracks on metal3 at heights where the bank has no metal3 of its own nearby, and each reaches its own channel track. From there metal3 runs to the conveyor's and the output block's pins on their left edges. In the core, PD and PG run into the left ends of its top tracks, and the NC, PC and NG pads on its bottom edge drop on metal4 to three metal3 rows under the core.

## Supplies

VDD and VSS are each carried by two metal5 straps 1.2 um wide, one on each side of the column, with VSS inside VDD. The VSS straps are joined by a bar along the bottom edge and the VDD straps by a bar along the top edge, and these bars are the pins. Every metal1 rail of the conveyor, the core and the output block is run out to the straps of its net on both sides and joined to them by a via stack. A rail that crosses the other net's strap does so on metal1. The core's VSS rail starts at x 3.7 of the core and its VDD rail stops 13 um short of its right edge, so both are continued on metal1 through the core to its edges.

| block | rails fed | from |
|---|---|---|
| lishyst_conveyor | VSS at its bottom, VDD at its top | both sides |
| lishyst_core | VSS and VDD | both sides |
| lishyst_output | two VSS and two VDD rails | both sides |
| lishyst_bank | both ends of its VSS track and both ends of its VDD track | left straps |

## Results

From `signoff run signoff/lishyst_macro.toml -j 2`, which ended SIGNOFF PASS:

| check or row | result |
|---|---|
| DRC (KLayout deck) | no violation |
| LVS | 122 devices and 6 ports match |
| LEF | 6 pins, no metal outside a PIN or OBS, 126.6 by 153.18 um |
| lishyst.wiring_fF | 930.3 fF |
| macro_tie_distance | 16.44 um (at most 20) |
| macro_wide_metal_space | 1.114 (at least 1) |

The step rows simulate the macro extracted whole. The column on the right is the slicer with each of the four cells extracted on its own and the top level from its schematic (`signoff sim signoff/lishyst.toml step --corner tt,slow,fast -j 2`). The top-level wiring adds 3 to 10 ns, mostly on the rise. ICN and ICP carry 10.0 and 8.1 fF more in the macro than in the cells, and the bias nets NG, NC, PG and PC 15 to 28 fF more.

| corner | macro_step_up | macro_step_down | the four cells extracted apart (rise, fall) |
|---|---|---|---|
| tt | 245.3 ns | 232.4 ns | 236.6, 228.1 ns |
| slow | 229.1 ns | 215.0 ns | 222.7, 210.4 ns |
| fast | 257.9 ns | 257.3 ns | 248.1, 254.0 ns |

The limit is 300 ns. The step deck for the macro (benches/step_macro.sp) and the slicer's step deck (benches/step.sp) include the same stimulus (benches/step_stimulus.sp), and only the slicer's deck includes netlist/lishyst.spice. The split leaves the slicer's step at tt unchanged (236.34 and 223.16 ns before and after it, with the bank and core extracted). The model bench reads the same stimulus file, and its transistor step at tt (236.63 and 228.12 ns with the four cells extracted) equals the step bench's.

signoff reads the macro's schematic from a list of files, the top level first and then the four blocks' netlists, and takes the LEF from the same [library] table.

## Problems met

**Outline offset.** The first LEF had its origin at (0.03, -0.15). The wires to the bottom edge ran 0.15 um past it, because every wire is drawn with a 0.15 um end extension, and Magic's bounding box of the bank ends at its tap ring, 0.03 um inside the pSD implant that the GDS holds. The edge wires now stop at the edge, and the script sets the cell's FIXED_BBOX to the GDS extent, so the LEF outline starts at (0, 0) and covers every layer of the GDS.

No DRC, LVS or LEF check failed on the way.
