# Power-down leakage at the fast corner

In power-down every bias branch is cut by a PD device, the bias rails are parked (NG and NC at VSS, PG and PC at VDD), and REL holds SW high and OUT low. HOLD is low in power-down and rises at the release, one inverter after RUN. With HOLD low, XMPCX lifts the clamp node to VDD, and the PG-gated clamp (on, because PG is parked at VDD) pulls CMP up to about 1.2 V at fast. The switch XMNS then carries ICN up with it. No NMOS gate in the core then sits at VDD over a channel at VSS, and the hold clamp is off. REL, not HOLD, keeps OUT low, so the output state in power-down does not change.

What is left is spread over the wake timer's reset and parking logic, the inverters that hold SW and OUT, and a few conveyor devices. The powerdown bench read 19.3 nA at fast on the schematic, and reads 19.2 nA at fast and at most that in every crossing with the bank and core extracted (CI and `make crossings`), against the 50 nA limit and the 35 nA aim.

## Kit leakage figures

The figures below are from a scratch deck at fast (ff, 1.32 V, 85 C) that biases single devices of 1 um width (`ngspice -b` on that deck, schematic models). Note that the kit's short NMOS has the higher threshold, so an off NMOS leaks least at minimum length. The PMOS follows the usual trend.

| off device, VDS = VDD, VGS = 0 | 0.13 um | 0.2 um | 0.3 um | 0.5 um | 1 um | 4 um |
|---|---|---|---|---|---|---|
| NMOS, nA/um | 1.9 | 5.4 | 9.9 | 13 | 12 | 5.3 |
| PMOS, nA/um | 4.3 | 1.0 | 0.55 | 0.33 | 0.19 | 0.07 |

An NMOS gate at VDD over a channel at VSS draws 4.5 nA/um2 in a wide device. Narrow devices draw more per area, because the gate current behaves as if the width were about 0.15 um larger (0.15/6 draws 7.3 nA, 0.15/2 draws 2.5 nA). A PMOS gate at VSS under a channel at VDD draws about a tenth of the NMOS figure. The first cut's note gave 40 nA/um for a 0.13 um NMOS, which these models do not show. Devices that are off in power-down were therefore moved to 0.13 um NMOS and 0.3 um PMOS.

## Breakdown method

The breakdown deck is the powerdown bench at fast (PD high, reference off, 20 us settling) with a zero-volt source in series with the drain, gate, source and bulk of every MOS in the four blocks. It prints each device's four currents at the end of the transient, and the currents at the VDD terminals add up to the bench's figure. Every breakdown figure below comes from `ngspice -b` on that deck built from the netlists of the attempt named (schematic).

## Attempts

The first cut read 46.1 nA at fast (`signoff sim signoff/lishyst.toml powerdown --corner fast`, schematic). The largest items were the PG-gated clamp's gate (7.3 nA) and the switch XMNS's gate (4.8 nA) over CMP at VSS, the VT reset (5.3 nA, mostly XMNR1's gate and XMNK), SW's pull-up (5.9 nA), and the 0.2 um NMOS and 0.13 um PMOS logic that is off in power-down (1.8 to 2.5 nA each).

Attempt 1 made HOLD the logical copy of RUN, so that CMP and ICN are lifted in power-down. It also set the off-in-power-down logic to the lengths in the table above (XMNK, XMNEB and XMNH in the output block at 0.13 um, XMPE2, XMPR2 and XMPH at 0.3 um), the core's hold clamp at 0.3/0.13, XMNR1 at 0.15/1, the conveyor's MPdX and MPc2X at 2/0.3, and MNc1X at 1/0.13. The powerdown bench read 19.3 nA at fast and at most 19.3 nA over the crossings (`signoff sim benches/crossings.toml powerdown wake_hold wake_rise -j 3`, schematic). Ith+ at tt and 4 uA rose from 1.97 % to 2.09 % (`signoff sim signoff/lishyst.toml thresholds --corner tt --samples 0`), which the narrower MNc1X caused. The step bench at tt and the powerdown bench at ss_132_m20 stopped on convergence. Both passed again in a copy of the deck when any single change was taken back, so neither failure points at one device.

Attempt 2 returned MNc1X to 2/0.13 and set XMNR1 at 0.15/0.5. Every row held at every corner and crossing (the three final commands in the table below, schematic). The step at tt took 240.15 and 229.25 ns against 240.02 and 229.06 ns before, because the 2/0.3 cut-offs in the X branch have up to 39 % more on-resistance than the 1/0.13 they replace.

Attempt 3 widened MPdX and MPc2X to 3/0.3, whose on-resistance is below the 1/0.13's at tt, slow and fast. The step at tt fell to 239.84 and 228.84 ns, but the step bench at slow stopped with a timestep too small at OUT's first edge (1.18 us), and the powerdown bench rose to 20.0 nA at fast (`signoff sim signoff/lishyst.toml step supply powerdown wake_hold wake_rise thresholds --corner tt,slow,fast -j 3 --samples 0`, schematic). Attempt 2 is kept.

## Results

The figures are from the schematic with attempt 2's netlists. The runs are `signoff sim benches/crossings.toml powerdown wake_hold wake_rise -j 3`, `signoff sim signoff/lishyst_review.toml powerdown_input wake_pulse --corner tt,slow,fast,sf,fs -j 3` and `signoff sim signoff/lishyst.toml step supply powerdown wake_hold wake_rise thresholds --corner tt,slow,fast -j 3 --samples 0`. The first-cut figures are from the recorded crossings run (`make crossings`) and from the same commands on the first cut.

| powerdown, nA | first cut | now |
|---|---|---|
| fast (ff, 1.32 V, 85 C) and ff_wcs | 46.1 | 19.3 |
| ff_108_85 | 31.2 | 16.8 |
| ff_108_m20 | 3.3 | 0.61 |
| fs_132_85 | 15.8 | 6.9 |
| fs_108_85 | 9.1 | 5.7 |
| fs_132_m20 | 4.4 | 0.51 |
| fs_108_m20 | 1.5 | 0.2 |
| sf_132_85 | 11.5 | 5.1 |
| sf_108_85 | 8.2 | 4.3 |
| sf_132_m20 | 1.7 | 0.39 |
| sf_108_m20 | 0.65 | 0.18 |
| ss_108_85 | 1.6 | 1.0 |
| ss_132_m20 | 0.84 | 0.25 |
| slow (ss, 1.08 V, -20 C), ss_108_m20 and ss_bcs | 0.22 | 0.17 |
| tt | 2.5 | 0.64 |
| +2 uA at IN, fast | 42.6 | 18.1 |
| -2 uA at IN, fast | 45.3 | 18.3 |

The other rows moved as follows.

| row | first cut | now |
|---|---|---|
| step rise and fall at tt, ns | 240.02, 229.06 | 240.15, 229.25 |
| step rise and fall at fast, ns | 269.24, 253.03 | 269.09, 253.80 |
| step rise and fall at slow, ns | 202.77, 213.03 | 202.76, 213.01 |
| wake_rise at slow (ss_108_m20), us | 1.403 | 1.404 |
| wake_rise at fast, us | 0.982 | 1.010 |
| wake_hold, worst OUT peak, % of VDD | 0.0023 | 0.011 |
| wake_after_short_powerdown, worst OUT peak, % of VDD | 0.0024 | 0.010 |
| lowest IN at -2 uA in power-down, slow, V | -0.218 | -0.218 |
| supply at tt, uA | 10.2 | 10.2 |
| worst threshold error at tt, % | 1.97 (Ith+, 4 uA) | 1.96 (Ith+, 4 uA) |

The shorter hold clamp leaks less out of CMP while the slicer runs, so the thresholds at fast moved toward Iref (Ith+ 2.27 to 1.84 %, Ith- -1.67 to -1.26 % at 1 uA). The step fall at fast is 0.8 ns slower for the same reason, because the overdrive past Ith- is smaller. The shorter XMNR1 trips later, and HOLD now falls two gates after REL. Together they delay the release by 27 ns at fast and by less than 1 ns at slow.

## What remains at fast

| branch | nA |
|---|---|
| wake timer reset and parking (XMPTR into VT, XMPPD into the replica, XMPEB into RUNB, the trip and enable stacks) | 6.0 |
| conveyor: PMOS diode pair held on by MNc1X's leakage, MPd and MPc2 gate current through their cut-offs | 4.4 |
| SW held high by XMP1B against inv1's NMOS stack and the inv2 gates, OUT and SWB low | 3.3 |
| CMP and ICN lifted through XMPCX and the PG-gated clamp, and the NMOS follower | 2.6 |
| bank rails PG and PC parked at VDD against the NMOS unit copies | 1.7 |
| four PD inverters | 1.0 |
| other | 0.3 |
| total | 19.3 |

Three more nodes float in power-down since CMP and ICN are lifted: the core's ts (near VDD), the conveyor's o2s and the bank's n1 (near 0.14 V). Each sits between two off devices in a branch that is cut, and each returns to its bias within the wake-up hold.
