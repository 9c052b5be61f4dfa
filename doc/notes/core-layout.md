# Core layout

The core is drawn by one Magic script (layout/lishyst_core.tcl) that places the kit's device generators in two rows and wires them by fixed coordinates. The NMOS hang below a VSS rail and the PMOS stand above a VDD rail. The channel between the rows carries the drains and sources on horizontal metal3 tracks, and the channels above and below carry the gates. Nets that join two channels climb on metal4.

CMP is one metal3 track in the middle of the channel, 12.5 um long. The switch pair (XMNS, XMPS) and the steering pair (XMNT, XMPT) stand in two columns, each PMOS exactly above its NMOS, and ICN and ICP run on tracks mirrored about CMP, so the two decisions see mirrored wiring. The followers sit next to CMP, XMNF beside the switch pair with its gate dropping straight onto the CMP track. XMPF has its own ring and well on BUF, 2.4 um from the VDD wells (NW.b1 asks 1.8 um), and the VDD rail crosses it on metal3. Every other PMOS well is on VDD, and VSS alone taps the substrate.

You build the layout and its view with:

```
make build/layout/lishyst_core.gds
make views
```

The view (doc/lishyst_core.png) is drawn by doc/draw_cell.py, as is the bank's.

## Results

DRC has zero errors and LVS matches, from `signoff run signoff/lishyst_core.toml -j 2 --out build/signoff/core_run4`, which ends SIGNOFF PASS. The capacitances below are read from the netlist that this run extracted (capacitance only).

| figure | value |
|---|---|
| lishyst_core.area_um2 | 1208.7 um2 |
| lishyst_core.wiring_fF, every net | 75.4 fF |
| CMP, to every other net | 9.5 fF (the schematic estimate was 15 fF) |
| ICN | 2.6 fF |
| ICP | 5.9 fF |
| f1 | 8.3 fF |
| BUF | 3.9 fF |

Most of CMP's capacitance is to VSS (4.5 fF) and VDD (2.0 fF), and 1.0 fF is to ICP, between the strips of XMPS. ICP carries more than ICN because the 8 um PMOS have the longer strips, so the two decisions see mirrored wiring but not equal loads.

## Core row

The core row (core_delay in signoff/lishyst_core.toml) drives CMP from a source that steps from -2 to +2 uA and back, so that the net current into CMP is +1 uA and -1 uA once the switch's Iref is counted. The source loses its current within about 0.1 V of either rail, as the conveyor's output does. Kit diodes at the bank's sizes make the bias rails, ideal sources stand in for the bank's copies, and inv1 and inv2 at the output block's sizes close the loop through SW and SWB. HOLD is high for the first microsecond. The figure is the later of the two times from the source's zero crossing to BUF crossing VDD/2.

The bound is 120 ns, the share of the step budget that the architecture gives to CMP and the buffer. Note that this bench carries only the core's own capacitance on CMP, not the conveyor's output.

| core.delay_ns (rise, fall) | tt | slow | fast |
|---|---|---|---|
| schematic with the 15 fF estimate on CMP (`signoff sim signoff/lishyst_core.toml core --corner tt,slow,fast --schematic`, before the wire loads were removed) | 45.4, 77.2 | 24.5, 67.0 | 66.4, 87.3 |
| schematic without wire loads (same command) | 40.4, 64.1 | 19.0, 53.5 | 62.2, 75.1 |
| extracted (core_run3, XMP1A at 8/1 in the bench) | 42.9, 68.3 | 21.8, 59.0 | 65.5, 78.3 |
| extracted (core_run4 above, XMP1A at 6/0.5) | 26.9, 69.4 | 15.4, 61.9 | 36.8, 78.8 |

## Slicer benches on the extracted core

signoff/lishyst.toml gives the core its layout, so every locked row simulates the extracted core.

| bench, extracted core | figure | schematic with the estimates |
|---|---|---|
| step at tt (`signoff sim signoff/lishyst.toml step --corner tt`) | 238.9, 225.4 ns | 246, 233 ns |
| step at slow (`signoff sim signoff/lishyst.toml step --corner slow`) | 206.5, 211.9 ns | 202.8, 213.0 ns |
| step at fast (`signoff sim signoff/lishyst.toml step --corner fast`, trtol 1) | 266.4, 251.4 ns | 274, 258 ns |
| powerdown at fast (`signoff sim signoff/lishyst.toml powerdown --corner fast -j 2`) | 19.32 nA | 19.4 nA |

The schematic without wire loads gives 259.8 and 250.6 ns at fast (`signoff sim signoff/lishyst.toml step --corner fast --schematic`).

## Problems met

**Timestep too small at fast.** With the extracted core the step bench stopped at fast at 6.27 us, about 260 ns after the step up, with "trouble with node pd". Two copies of that run's deck finished, one with the extracted coupling capacitors tied to VSS and one with the schematic's devices and the extracted capacitors, so no single element was to blame. The configuration now sets trtol to 1, as the review configuration already did, which takes shorter time steps. The step at fast then reads 266.4 and 251.4 ns (`signoff sim signoff/lishyst.toml step --corner fast`, extracted core, schematic bank). rshunt at 1e13 Ohm in place of trtol gave the same figures within 0.1 ns.

**Gate contact on one side.** The first cut took a single gate contact on each device, so that the drains and sources could leave the other way. On the side without a contact the generator draws the guard ring within 0.3 um of the gate, and KLayout reported pSD.i on every PMOS and pSD.j on every NMOS. Every ringed device now takes both contacts, and the drain and source wires step 0.2 um outward to clear the spare one. The spare contact is lengthened to reach the metal2 area rule (M2.d).

**Generator contacts on narrow and short devices.** On XMndi (0.15/0.13), XMNCM (0.15/6), XMNH (0.3/0.13), XMpdi (0.3/0.3) and XMNTX (0.5/0.13) the generator places its gate contact too close to the drain and source strips (M1.b, M2.b, V1.b), in a layout that holds that device alone. These five are drawn bare, with the gate extended 0.55 um beyond the channel to a contact of the script's own, and their drains and sources get metal1 tabs to reach M1.d. Their substrate and wells are tied by the neighbouring rings, all within 5 um.

**Ring metal across a long gate contact.** With its metal1 running across the top and bottom of the ring, the generator leaves 0.19 um to the gate contact of the long devices (XMNCL, XMPCL, XMNFB, XMPFB). KLayout reported this as M1.e, which asks 0.22 um beside a run over 1 um. The rings are now contacted on their sides only (gtc 0, gbc 0, full_metal 0), and two metal1 ears join each ring to its rail, which runs just outside the rings.

**NWell notch.** The VDD well fill stopped 0.19 um below the top of the 8 um PMOS wells and left a notch between XMPT and XMPS (NW.b). The fill now reaches above the tallest well.

**Rebuild onto an old cell.** Magic's `load` reads an existing lishyst_core.mag, so a second `make` painted over the first layout. The script now deletes that file before it loads the cell.
