Design review
=============

The plan was reviewed before design work by reading it against the specification, the locked limits, the seed paper (Chong and Smith, "A CMOS current comparator with well-controlled hysteresis", sections "Basic principle" and "Silicon implementation") and the kit's model cards. A second review of the plan added R1 to R3, a review of the first cut added F14 to F19, and the drawn bank and core added F20. The table keeps each finding with its failing case, the fix and the run that covers it. Rows F1 to F14 and F19 give figures from the CI run on a clean clone before the bank and core were drawn, so they are from the schematic. Rows F2 and F15 to F20 give figures from the CI run with the bank and core extracted (``bash .ci/run``, which calls ``make test`` and so ``signoff run`` of every configuration), where the row says so, or from the run that the row names.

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
     - thresholds at tt for 0.5, 1 and 4 uA, and at slow and fast. Worst error 2.12 % (Ith+, tt, 4 uA).
   * - F2
     - The CMP trip leaves the CMP window over the corners. The first cut tripped at 0.35 V at slow, below the window.
     - serious
     - Two-follower buffer (NMOS then PMOS, 4/1 each) into an inv1 of 8/1 PMOS and 0.15/4 NMOS. CMP clamps are long and narrow so that they stay out of the window.
     - Review rows trip_margin (tt, slow, fast, sf, fs and six crossings) and trip_margin_4ua, bench trip_window; make target ``trip-window``. Met at every corner and crossing since F15, thinnest 0.103 V at fs, 1.08 V, -20 C.
   * - F3
     - A half-rate reference ramp reads only 29 % of the lag.
     - serious
     - The reference is a DC sweep that continues from its previous point, and both crossings are printed.
     - ramp_lag at tt for three Iref values and at every corner. Largest lag 0.30 % of Iref.
   * - F4
     - The CMP window closes at Iref = 4 uA.
     - serious
     - Switches are 2/0.5 NMOS and 8/0.5 PMOS, and the cascode bias leaves the NMOS and PMOS copies 0.41 and 0.34 V of drain voltage at 4 uA.
     - thresholds at tt and 4 uA, trip_margin_4ua (0.126 V).
   * - F5
     - The mismatch budget does not close at 1.25 % a stage.
     - serious
     - NMOS mirror units of 3/10 (30 um2) in the conveyor and 4.5/15 (68 um2) in the bank, PMOS units of 4/4 and 8/4. Copies are repeated instances.
     - threshold_mismatch rows, 30 samples at tt, slow and fast (8.3 % for Ith+, 10.1 % for Ith-), and the review rows at sf and fs.
   * - F6
     - The step budget misses a node and most of the CMP swing. The first cut took 453 ns at tt.
     - serious
     - CMP clamps, Iq = Iref, and no TIMER copy on the NMOS fold node (see R3).
     - step rows at every corner. Slowest 274 ns (rise, fast).
   * - F7
     - Power-down counts bias-gated devices as off, and the steering branch of the first cut had no cut-off (127 nA at fast).
     - serious
     - A PD cut-off in every branch, logic that is off in power-down at 0.13 um NMOS and 0.3 um PMOS, and HOLD low in power-down so that the clamps lift CMP and ICN and no core gate stays on across the supply.
     - supply_powerdown at every corner. 19.4 nA at fast, under the 50 nA limit and the 35 nA aim.
   * - F8
     - The copies of MNd draw supply current in power-down.
     - serious
     - The copies are cut by PDB, and MNd stays connected.
     - Review row powerdown_positive_input at +2 uA; make target ``powerdown-input``. 18.2 nA at fast.
   * - F9
     - The conveyor's negative path settles after HOLD falls.
     - serious
     - HOLD is timed by a replica of the negative path at 0.225 Iref with the conveyor's gate areas. At 0.8 uA the real path carries 0.5 to 0.6 Iref, so the replica settles later than it.
     - wake_hold at every corner, 0.010 % of VDD at worst.
   * - F10
     - A short power-down leaves the wake timer partly charged.
     - serious
     - PD discharges the timer capacitor through its own switch and parks every replica node.
     - Review row wake_after_short_powerdown (100 ns PD pulse); make target ``wake-pulse``. OUT peaks at 0.011 % of VDD.
   * - F11
     - Negative input in power-down drives X below VSS.
     - serious (reliability)
     - A diode (20/1) behind a PD switch holds X up and carries nothing at zero input.
     - Review row powerdown_negative_input at -2 uA; make target ``powerdown-input``. Lowest X -0.218 V at slow.
   * - F12
     - The mismatch run takes longer than planned.
     - minor
     - Ramps are slow only within 15 % of each threshold. One thresholds run takes about 7 s at 1 uA.
     - The README records the time of the whole CI run (about 13 minutes on 8 cores).
   * - F13
     - The conveyor's port list lacks its cascode biases.
     - minor
     - The conveyor takes NG, NC, PG and PC. TIMER has gone since (see R1).
     - The netlists' port lists.
   * - R1
     - The wake timer runs on a current that shrinks as the positive input grows. With the TIMER copy, a 2 uA input was still low 8 us after release.
     - serious
     - The timer runs from a replica of the negative path at a constant current inside lishyst_output.
     - Review rows wake_rise_strong_time and wake_rise_strong_once at 2 uA; make target ``wake-strong``. 1.19 us at slow, one edge.
   * - R2
     - Skewed NMOS and PMOS thresholds put the CMP trip outside its window.
     - serious
     - inv1 was sized against the trip at sf and fs as well.
     - Review rows at sf and fs: trip_margin, skew_threshold_pos and _neg, skew_step_up and _down, skew_wake_hold and skew_wake_rise, all met (README, review table).
   * - R3
     - The step budget gives CMP its full overdrive too early, and the real total exceeds 300 ns.
     - serious
     - The CMP clamps are part of the base design, and Iq was raised to Iref within the 12 uA limit.
     - step rows at every corner, with 274 ns the slowest. The 150 ns stretch rows are missed.
   * - F14
     - The locked mismatch rows ran at tt only, and slow read 9.0 % ungated. With samples at every corner, the moved copies read 12.00 % for Ith- at slow.
     - serious
     - The lock was copied again, so both rows draw 30 samples at tt, slow and fast. The bank's NMOS units grew to 4.5/15 and the cascode MNc1C fell to 8 um, which centres the two thresholds at slow (doc/notes/threshold-mismatch.md).
     - threshold_mismatch_pos and threshold_mismatch_neg at tt, slow and fast. 8.3 % (Ith+) and 10.1 % (Ith-).
   * - F15
     - The CMP trip sat 0.092 V inside its window at fs, 1.08 V, -20 C and fs, 1.32 V, 85 C, and 0.080 V at fs, 1.08 V, 85 C.
     - minor
     - Clamps hung from a replica of the trip reached 0.115 V at every crossing but made ngspice stop on a timestep too small at changing corners, and were taken out. The third attempt resized inv1's PMOS (8/1 to 6/0.5), XMNCM (0.15/6 to 0.15/12) and XMPCL (1/4 to 0.6/4), which lifts the trip and lowers the clamp edge at fs (doc/notes/cmp-trip.md).
     - Review row trip_margin at eleven corners, 0.103 V at fs, 1.08 V, -20 C, and trip_margin_4ua, 0.111 V at tt (CI, bank and core extracted). All 15 crossings hold 0.103 V or more (make crossings).
   * - F16
     - The step took 267 ns at fast and 287 ns at sf, 1.32 V, 85 C, because CMP slewed 0.74 V from a clamp level that did not follow the trip.
     - serious
     - Not fixed. Two attempts with clamps referenced to a replica of the trip met the 250 ns aim at tt, slow and fast, but could not be simulated at every corner and were taken out (doc/notes/step-response.md).
     - step rows at tt, slow and fast (268.0 ns rise at fast, CI, bank and core extracted), review rows crossing_step_up and _down (280.2 ns rise at sf, 1.32 V, 85 C), and the stretch rows step_up_aim and step_down_aim against 250 ns, missed and listed in signoff/pending.
   * - F17
     - The pairs that set the thresholds spanned two cells, so neither could be common-centroid.
     - serious
     - The NMOS copy (ICN) and the PMOS copy (ICP) moved into lishyst_bank beside their diodes, and the core takes their drains (doc/notes/ports.md).
     - The drawn bank holds one NMOS array (dummy, MN0, MN1, MN2, MN3, MN3, MN2, MN1, MN0, dummy) and one PMOS array (dummy, MP2, MP1, MP1, MP2, dummy), and LVS matches it (signoff/lishyst_bank.toml in CI). With the bank and core extracted, the copy errors are 0.52 % (ICN) and 0.78 % (ICP) at fast, and the mismatch rows read 7.9 % and 10.0 % at slow (CI).
   * - F18
     - Power-down read 46 nA at fast against 50 nA before extraction.
     - serious
     - Off devices at the lengths that leak least in this kit (0.13 um NMOS, 0.3 um PMOS), HOLD low in power-down so that CMP and ICN are lifted, and the conveyor's PMOS cut-offs at 2/0.3 (doc/notes/power-down-leakage.md).
     - supply_powerdown at every corner on the extracted bank and core, 19.2 nA at fast (CI), against the 35 nA aim, and 19.2 nA at the worst of the 15 crossings (make crossings). Review row crossing_powerdown at the hot crossings.
   * - F19
     - Some operating points converged only through ngspice's transient fallback.
     - minor
     - None needed for the figures, which come from transients after the state is set. The floating nodes are named with the reason each is harmless (doc/notes/operating-points.md).
     - Every run of the CI configurations gives its figure.
   * - F20
     - With the core extracted, ngspice stopped on a timestep too small in the step bench at fast, about 260 ns after the step up.
     - serious
     - Every configuration sets trtol to 1, which takes shorter time steps. Runs with the extracted coupling capacitors tied to VSS, or with the schematic devices and the extracted capacitors, finished, so no single element was to blame (doc/notes/core-layout.md).
     - step at fast on the extracted bank and core, 268.0 and 250.7 ns (CI), and every bench at the 15 crossings (make crossings).
