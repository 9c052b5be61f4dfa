Design review
=============

The plan was reviewed before design work by reading it against the specification, the locked limits, the seed paper (Chong and Smith, "A CMOS current comparator with well-controlled hysteresis", sections "Basic principle" and "Silicon implementation") and the kit's model cards. A second review of the plan added R1 to R3, a review of the first cut added F14 to F19, the drawn bank and core added F20, their review added F21 to F30, and a review of the datasheet added F31; F27 is partly fixed, F28 and F29 are not fixed yet, and all three stand in signoff/pending. The table keeps each finding with its failing case, the fix and the run that covers it. Every figure comes from the CI run of the design as built, with the four blocks extracted (``bash .ci/run`` on a clean clone, which calls ``make test`` and so ``signoff run`` of every configuration), unless the row names another run; those runs are the make targets recorded in doc/runs/ on the same design.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 30 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - F1
     - The 10 MOhm source returned to VSS steals 45 nA (4.5 % of Iref) at X.
     - serious
     - Every bench returns the source to the zero-input IN voltage of its own corner, found by two operating points in the deck, and reads a threshold as the current into the IN pin.
     - thresholds at tt for 0.5, 1 and 4 uA, and at slow and fast. Worst error 2.02 % (Ith+, tt, 4 uA).
   * - F2
     - The CMP trip leaves the CMP window over the corners. The first cut tripped at 0.35 V at slow, below the window.
     - serious
     - Two-follower buffer (NMOS then PMOS, 4/1 each) into an inv1 of 8/1 PMOS and 0.15/4 NMOS. CMP clamps are long and narrow so that they stay out of the window.
     - Review rows trip_margin (tt, slow, fast, sf, fs and six crossings) at 1 uA and trip_margin_range at 0.5 and 4 uA, bench trip_window; make target ``trip-window``. At 1 uA met at every corner and crossing since F15, thinnest 0.119 V at fs, 1.08 V, -20 C; at the ends of the range see F21.
   * - F3
     - A half-rate reference ramp reads only 29 % of the lag.
     - serious
     - The reference is a DC sweep that continues from its previous point, and both crossings are printed.
     - ramp_lag at tt for three Iref values and at every corner. Largest lag 0.30 % of Iref.
   * - F4
     - The CMP window closes at Iref = 4 uA.
     - serious
     - Switches are 1/0.5 NMOS and 8/0.5 PMOS, and the cascode bias leaves the NMOS and PMOS copies 0.41 and 0.34 V of drain voltage at 4 uA.
     - thresholds at tt and 4 uA (2.02 %), and trip_margin_range at 4 uA, 0.167 V at tt but missed at the cold 1.08 V corners and at fast (F21).
   * - F5
     - The mismatch budget does not close at 1.25 % a stage.
     - serious
     - NMOS mirror units of 3/10 (30 um2) in the conveyor and 4.5/15 (68 um2) in the bank, PMOS units of 4/4 and 8/4. Copies are repeated instances.
     - threshold_mismatch rows, 30 samples at tt, slow and fast (8.63 % for Ith+ at fast, 10.68 % for Ith- at slow), and the review rows at sf and fs.
   * - F6
     - The step budget misses a node and most of the CMP swing. The first cut took 453 ns at tt.
     - serious
     - CMP clamps, Iq = Iref, and no TIMER copy on the NMOS fold node (see R3).
     - step rows at every corner. Slowest 251 ns (rise, fast).
   * - F7
     - Power-down counts bias-gated devices as off, and the steering branch of the first cut had no cut-off (127 nA at fast).
     - serious
     - A PD cut-off in every branch, logic that is off in power-down at 0.13 um NMOS and 0.3 um PMOS, and HOLD low in power-down so that the clamps lift CMP and ICN and no core gate stays on across the supply.
     - supply_powerdown at every corner. 19.2 nA at fast, under the 50 nA limit and the 35 nA aim.
   * - F8
     - The copies of MNd draw supply current in power-down.
     - serious
     - The copies are cut by PDB, and MNd stays connected.
     - Review row powerdown_positive_input at +2 uA; make target ``powerdown-input``. 19.8 nA at fast.
   * - F9
     - The conveyor's negative path settles after HOLD falls.
     - serious
     - HOLD is timed by a replica of the negative path at 0.225 Iref with the conveyor's gate areas. At 0.8 uA the real path carries 0.5 to 0.6 Iref, so the replica settles later than it.
     - wake_hold at every corner, 0.110 % of VDD at worst.
   * - F10
     - A short power-down leaves the wake timer partly charged.
     - serious
     - PD discharges the timer capacitor through its own switch and parks every replica node.
     - Review row wake_after_short_powerdown (100 ns PD pulse); make target ``wake-pulse``. OUT peaks at 0.110 % of VDD.
   * - F11
     - Negative input in power-down drives X below VSS.
     - serious (reliability)
     - A diode (20/1) behind a PD switch holds X up and carries nothing at zero input.
     - Review row powerdown_negative_input at -2 uA; make target ``powerdown-input``. Lowest X -0.218 V at slow.
   * - F12
     - The mismatch run takes longer than planned.
     - minor
     - Ramps are slow only within 15 % of each threshold. One thresholds run takes about 7 s at 1 uA.
     - The README records the time of the whole CI run (about 19 minutes on 8 cores).
   * - F13
     - The conveyor's port list lacks its cascode biases.
     - minor
     - The conveyor takes NG, NC, PG and PC. TIMER has gone since (see R1).
     - The netlists' port lists.
   * - R1
     - The wake timer runs on a current that shrinks as the positive input grows. With the TIMER copy, a 2 uA input was still low 8 us after release.
     - serious
     - The timer runs from a replica of the negative path at a constant current inside lishyst_output.
     - Review rows wake_rise_strong_time and wake_rise_strong_once at 2 uA; make target ``wake-strong``. 1.37 us at slow, one edge.
   * - R2
     - Skewed NMOS and PMOS thresholds put the CMP trip outside its window.
     - serious
     - inv1 was sized against the trip at sf and fs as well.
     - Review rows at sf and fs: trip_margin, skew_threshold_pos and _neg, skew_step_up and _down, skew_wake_hold and skew_wake_rise, all met (README, review table).
   * - R3
     - The step budget gives CMP its full overdrive too early, and the real total exceeds 300 ns.
     - serious
     - The CMP clamps are part of the base design, and Iq was raised to Iref within the 12 uA limit.
     - step rows at every corner, with 251 ns the slowest. The 150 ns stretch rows are missed, after three recorded attempts (doc/notes/step-response.md).
   * - F14
     - The locked mismatch rows ran at tt only, and slow read 9.0 % ungated. With samples at every corner, the moved copies read 12.00 % for Ith- at slow.
     - serious
     - The lock was copied again, so both rows draw 30 samples at tt, slow and fast. The bank's NMOS units grew to 4.5/15 and the cascode MNc1C fell to 8 um, which centres the two thresholds at slow (doc/notes/threshold-mismatch.md).
     - threshold_mismatch_pos and threshold_mismatch_neg at tt, slow and fast. 8.63 % (Ith+) and 10.68 % (Ith-); on 200 samples see F29.
   * - F15
     - The CMP trip sat 0.092 V inside its window at fs, 1.08 V, -20 C and fs, 1.32 V, 85 C, and 0.080 V at fs, 1.08 V, 85 C.
     - minor
     - Clamps hung from a replica of the trip reached 0.115 V at every crossing but made ngspice stop on a timestep too small at changing corners, and were taken out. The third attempt resized inv1's PMOS (8/1 to 6/0.5), XMNCM (0.15/6 to 0.15/12) and XMPCL (1/4 to 0.6/4), which lifts the trip and lowers the clamp edge at fs (doc/notes/cmp-trip.md). For F21 XMNCM later moved to PC at 0.15/5 and XMPCL to PG (doc/notes/iref-range.md).
     - Review row trip_margin at eleven corners, 0.119 V at fs, 1.08 V, -20 C (CI). All 15 crossings hold 0.119 V or more (make crossings). The ends of the Iref range are F21.
   * - F16
     - The step took 267 ns at fast and 287 ns at sf, 1.32 V, 85 C, because CMP slewed 0.74 V from a clamp level that did not follow the trip.
     - serious
     - Not fixed. Two attempts with clamps referenced to a replica of the trip met the 250 ns aim at tt, slow and fast, but could not be simulated at every corner and were taken out (doc/notes/step-response.md). The NMOS switch went from 2/0.5 to 1/0.5 and the PMOS steering device from 8/0.5 to 4/0.5, which takes capacitance off CMP, and with the wider PMOS cascodes of F27 the step at fast fell from 261.1 to 250.9 ns.
     - step rows at tt, slow and fast (254.0 ns fall at fast, CI), macro_step_up and _down on the macro extracted whole (257.9 ns rise at fast, CI), review rows crossing_step_up and _down (284.6 ns rise at ss, 1.08 V, 85 C, CI and among the 15 crossings, make crossings), and the stretch rows step_up_aim and step_down_aim against 250 ns, missed and listed in signoff/pending.
   * - F17
     - The pairs that set the thresholds spanned two cells, so neither could be common-centroid.
     - serious
     - The NMOS copy (ICN) and the PMOS copy (ICP) moved into lishyst_bank beside their diodes, and the core takes their drains (doc/notes/ports.md). The conveyor's own pairs, which set the gain of each path, are drawn in lishyst_conveyor as four common-centroid arrays of two units per device between dummies (doc/notes/conveyor-layout.md).
     - The drawn bank holds one NMOS array (dummy, MN0, MN1, MN2, MN3, MN3, MN2, MN1, MN0, dummy) and one PMOS array (dummy, MP2, MP1, MP1, MP2, dummy), and LVS matches it (signoff/lishyst_bank.toml in CI). The drawn conveyor holds the MNd and MNc1, MPd and MPc2, MPf1 and MPo1, and MNf2 and MNo2 arrays, each A B B A between dummies, and LVS matches it (signoff/lishyst_conveyor.toml in CI). The copy errors are 0.52 % (ICN) and 0.78 % (ICP) at fast, the conveyor's gain errors -1.36 % (positive path) and +1.61 % (negative path) at fast, and with the four blocks extracted the mismatch rows read 8.63 % (Ith+, fast) and 10.68 % (Ith-, slow) (CI).
   * - F18
     - Power-down read 46 nA at fast against 50 nA before extraction.
     - serious
     - Off devices at the lengths that leak least in this kit (0.13 um NMOS, 0.3 um PMOS), HOLD low in power-down so that CMP and ICN are lifted, and the conveyor's PMOS cut-offs at 2/0.3 (doc/notes/power-down-leakage.md).
     - supply_powerdown at every corner on the four extracted blocks, 19.2 nA at fast (CI), against the 35 nA aim, and 19.2 nA at the worst of the 15 crossings (make crossings). Review row crossing_powerdown at the hot crossings.
   * - F19
     - Some operating points converged only through ngspice's transient fallback.
     - minor
     - None needed for the figures, which come from transients after the state is set. The floating nodes are named with the reason each is harmless (doc/notes/operating-points.md).
     - Every run of the CI configurations gives its figure.
   * - F20
     - With the core extracted, ngspice stopped on a timestep too small in the step bench at fast, about 260 ns after the step up.
     - serious
     - Every configuration sets trtol to 1, which takes shorter time steps. Runs with the extracted coupling capacitors tied to VSS, or with the schematic devices and the extracted capacitors, finished, so no single element was to blame (doc/notes/core-layout.md).
     - step at fast on the four extracted blocks, 248.1 and 254.0 ns (CI), and every bench at the 15 crossings (make crossings).
   * - F21
     - At Iref = 4 uA the CMP window nearly closed: 7.4 mV of margin about the trip at slow, 6.5 mV at fs, 1.08 V, -20 C, 18.7 mV at ss, 1.08 V, 85 C and 21.9 mV at fast; at 0.5 uA 62 mV at fs, 1.32 V, 85 C.
     - serious
     - Partly fixed, in three recorded attempts (doc/notes/iref-range.md): the clamp gates swapped (XMNCM on PC, XMPCL on PG), a weaker NC-gated clamp (0.15/4), XMNCM shortened to 5 um to keep the step, and equal 4/0.5 cascodes in the conveyor's output pairs. The trip follows the supply and the process while the NMOS side's lower edge rises with Iref, so at 4 uA the cold 1.08 V corners and fast stay under 0.1 V. The row stays in signoff/pending, and the datasheet derates Iref per corner.
     - Review rows trip_margin_range at 0.5 and 4 uA, missed at seven of 22 points, all at 4 uA, down to 0.023 V at fs, 1.08 V, -20 C; trip_margin at 1 uA, 0.119 V at fs, 1.08 V, -20 C; threshold_range_pos and _neg, +4.17 % and -4.46 % (fast, 0.5 uA) (CI). The margin from 0.5 to 4 uA at the eleven review corners (make trip-window, doc/runs/trip_window.txt).
   * - F22
     - Release to OUT rising at Iref = 0.5 uA took 2.22 us at slow with 1.2 uA at IN, while the datasheet promised 2 us over the whole Iref range.
     - serious
     - The hold stays proportional to 1/Iref, because the timer must not end before the real negative path conducts at 0.8 Iref, and that path runs on copies of Iref (doc/notes/wake-timer.md). The datasheet gives the wake-up time against Iref.
     - make wake-iref (doc/runs/wake_iref.txt): at 0.5 uA release to OUT rising at 1.2 Iref takes 2.36, 2.78 and 1.82 us at tt, slow and fast, and at 4 uA 0.64, 0.68 and 0.61 us; OUT stays under 0.111 % of VDD at 0.8 Iref at both ends.
   * - F23
     - The VDD current at the signal's levels was not reported: 13.1 to 13.4 uA at -2 Iref, of which 2 uA is the input, while the datasheet said "under 10 uA".
     - serious
     - Review rows report the VDD current at -2, 0 and +2 Iref at every review corner, and hold the macro's own current, the VDD current less the input's share at -2 Iref, within 12 uA. The datasheet gives all three levels with the input's share named. No change was made for the clamp alone, but the weaker low CMP clamps of F21 pass less: at -2 Iref the VDD current fell from 13.13, 13.21 and 13.35 uA to 12.13, 11.55 and 13.17 uA at tt, slow and fast, and read 12.14, 11.58 and 13.18 uA on the design as built.
     - Review rows supply_own_negative, supply_own_zero and supply_own_positive, 11.08, 10.45 and 7.60 uA at fast, and the totals supply_total_negative, _zero and _positive, 13.07, 10.45 and 7.60 uA at fast, of which 2.0 uA at -2 Iref is the input (CI).
   * - F24
     - The wake timer's capacitor was a MIM, which the specification's device set does not allow.
     - serious
     - The gate of an sg13_lv PMOS (5/4 um) with source, drain and well on VDD, sized on the timer's hold against the MIM's (doc/notes/wake-timer.md).
     - No netlist holds a device but sg13_lv_nmos, sg13_lv_pmos and the kit's flop on the bench. The wake rows hold at every corner (CI): release to OUT rising at 1.2 uA within 1.69 us (slow), and OUT at most 0.110 % of VDD at 0.8 uA (fast).
   * - F25
     - The recorded review runs came from a superseded design, and the power-down record read 42.6 nA where the README quoted 18.0 nA.
     - serious
     - Every review run is recorded again on the design as built, layouts first, and the first line of each record names its command and the netlists that it simulated. The model records (doc/runs/records_*.txt) were not run again; the README and the datasheet say so.
     - doc/runs/trip_window.txt, powerdown_input.txt (19.8 nA at fast, +2 uA), wake_pulse.txt, wake_strong.txt, wake_iref.txt, powerup_pd_low.txt, crossings.txt and plots.txt.
   * - F26
     - On a fresh clone ``make`` stopped at once, and ``make test`` stopped at ``pip install pytest`` under Debian's python3.
     - serious
     - ``make`` builds both layouts and the Python environment before the function bench. The environment is made in build/venv from the system's python3 with its site packages visible, so the kit's klayout module stays importable, and build/venv/bin leads PATH for every recipe. ``.ci/run`` installs make, python3 and python3-venv and checks for the tools that it cannot install.
     - ``make`` and ``make test`` on a clean clone with Debian's python3 first on PATH and an empty HOME, recorded in doc/runs/setup.txt on commit d65a743: ``make`` 51 s, bits_right=16; ``make test`` through ``bash .ci/run`` 773 s, 339 tests passed, SIGNOFF PASS on three configurations and OPEN on the review configuration with its pending row only.
   * - F27
     - After -6 uA a step to +2 uA took 340.7, 448.1 and 333.2 ns at tt, slow and fast, and IN fell to -0.432 V at slow. After +6 uA the step to -2 uA missed 300 ns at six hot corners, up to 317.6 ns at fs, 1.08 V, 85 C.
     - serious
     - Partly fixed (doc/notes/overload.md). MPdC and MPc2C went from 4/1 to 8/0.5, because the 4/1 cascode capped MPd's branch just under 6 uA and the rest of the input came out of X. A keep-alive PMOS (XMPK, 0.15/10, gate on VB) from dd into X holds MPd on under a positive overload. A keep-alive gated from Y moved the thresholds at fast and 0.5 uA by 1.1 % and was dropped. Recovery still misses 300 ns at three hot crossings, where the plain step is slowest and the fold node a2 carries the whole overload. The rows stay in signoff/pending.
     - Review rows overload_in_low and overload_in_high at every review corner, 0.163 V (fast) and 0.603 V (ss, 1.08 V, 85 C). Review rows overload_recovery_up and overload_recovery_down, missed: 310.8 and 318.5 ns at ss, 1.08 V, 85 C, met at ten and eight of eleven corners (CI). With the four blocks extracted the slowest recovery grew from 310.0 ns (bank and core extracted) to 318.5 ns.
   * - F29
     - The locked mismatch rows draw 30 fixed samples, and the Ith- margin at slow rested on which 30 they were. CI's set reads 9.96 % at slow, and the five following sets of 30 of the same 200 samples read 9.19 to 13.16 %.
     - serious
     - ``make mismatch`` runs the thresholds bench on 200 samples at slow and fast and records the mean, sigma and mean +/- 3 sigma of both thresholds, failing on a missing or garbled sample. A variance budget with mismatch on one device group at a time puts 46 % of the Ith- variance at slow in the negative fold (MNf2, MNo2). Four attempts on the fold and the conveyor's NMOS copy were dropped, because each slowed the step at fast or still read over 9 % for Ith- at slow on CI's 30 samples, so the design is unchanged and the 9 % aim is missed (doc/notes/threshold-mismatch.md).
     - ``make mismatch``, doc/runs/mismatch.txt, on the design as built with the four blocks extracted: mean +/- 3 sigma of Ith- 9.94 % at slow (mean 1.45 %, sigma 2.83 %) and -8.12 % at fast (mean -1.30 %, sigma 2.28 %), and of Ith+ 8.56 % at slow and 9.23 % at fast; missed, pending. With the bank and core extracted and the conveyor and output block from their schematics the same run read 10.98 % and -9.17 % for Ith- and 8.51 % and 9.06 % for Ith+.
   * - F30
     - With PD low while VDD and the reference ramp from zero in 10 us, OUT came up high at fast with 0.8 uA at IN and stayed there.
     - serious
     - The power-up sequence is PD high through the ramp, stated in the datasheet. A power-up with PD low is not held: the reference ramps with the supply, so a fixed input lies above the momentary Iref and the slicer rightly decides high (doc/notes/power-up.md).
     - Review rows powerup_hold_ramp, powerup_hold_release, powerup_rise_time and powerup_rise_once at every review corner: OUT at most 0.109 % of VDD at 0.8 uA, and one rise within 1.66 us at 1.2 uA (CI); PD low through the ramp, OUT high at tt and fast (make powerup-pd-low, doc/runs/powerup_pd_low.txt).
   * - F31
     - The datasheet's wake-up figures assumed no capacitance at IREF, and its 300 ns step held only at Iref = 1 uA, unstated.
     - serious
     - Datasheet and README state both conditions.
     - No project run; the failing cases are the review's.
