Design review
=============

The plan was reviewed before design work by reading it against the specification, the locked limits, the seed paper (Chong and Smith, "A CMOS current comparator with well-controlled hysteresis", sections "Basic principle" and "Silicon implementation") and the kit's model cards. A second review of the plan added R1 to R3. The table keeps each finding with its failing case, the fix and the run that covers it. Every figure is from the schematic, because no block is drawn yet, and comes from ``make test`` (``signoff run`` of ``signoff/lishyst.toml`` and ``signoff/lishyst_review.toml``) unless the row names another run.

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
     - thresholds at tt for 0.5, 1 and 4 uA, and at slow and fast. Worst error 1.97 % (Ith+, tt, 4 uA).
   * - F2
     - The CMP trip leaves the CMP window over the corners. The first cut tripped at 0.35 V at slow, below the window.
     - serious
     - Two-follower buffer (NMOS then PMOS, 4/1 each) into an inv1 of 8/1 PMOS and 0.15/4 NMOS. CMP clamps are long and narrow so that they stay out of the window.
     - Review rows trip_margin (tt, slow, fast, sf, fs) and trip_margin_4ua, bench trip_window; make target ``trip-window``. Smallest margin 0.101 V (tt, 4 uA).
   * - F3
     - A half-rate reference ramp reads only 29 % of the lag.
     - serious
     - The reference is a DC sweep that continues from its previous point, and both crossings are printed.
     - ramp_lag at tt for three Iref values and at every corner. Largest lag 0.34 % of Iref (tt).
   * - F4
     - The CMP window closes at Iref = 4 uA.
     - serious
     - Switches are 2/0.5 NMOS and 8/0.5 PMOS, and the cascode bias leaves the NMOS and PMOS copies 0.41 and 0.34 V of drain voltage at 4 uA.
     - thresholds at tt and 4 uA (1.97 % and 1.15 %), trip_margin_4ua (0.101 V).
   * - F5
     - The mismatch budget does not close at 1.25 % a stage.
     - serious
     - NMOS mirror units of 3/10 (30 um2) and PMOS units of 4/4 and 8/4. Copies are repeated instances.
     - threshold_mismatch rows, 30 samples at tt (7.0 % and 8.2 %), and the review rows corner_threshold_pos and corner_threshold_neg at slow and fast (7.5 % at fast and 9.0 % at slow).
   * - F6
     - The step budget misses a node and most of the CMP swing. The first cut took 453 ns at tt.
     - serious
     - CMP clamps, Iq = Iref, and no TIMER copy on the NMOS fold node (see R3).
     - step rows at every corner. Slowest 267 ns (rise, fast).
   * - F7
     - Power-down counts bias-gated devices as off, and the steering branch of the first cut had no cut-off (127 nA at fast).
     - serious
     - A PD cut-off in every branch, logic that is off in power-down at 0.13 um NMOS and 0.3 um PMOS, and HOLD low in power-down so that the clamps lift CMP and ICN and no core gate stays on across the supply.
     - supply_powerdown at every corner. 19.3 nA at fast and at most that in every crossing (``signoff sim benches/crossings.toml powerdown``), under the 50 nA limit and the 35 nA aim.
   * - F8
     - The copies of MNd draw supply current in power-down.
     - serious
     - The copies are cut by PDB, and MNd stays connected.
     - Review row powerdown_positive_input at +2 uA; make target ``powerdown-input``. 18.1 nA at fast (``signoff sim signoff/lishyst_review.toml powerdown_input``).
   * - F9
     - The conveyor's negative path settles after HOLD falls.
     - serious
     - HOLD is timed by a replica of the negative path at 0.225 Iref with the conveyor's gate areas. At 0.8 uA the real path carries 0.5 to 0.6 Iref, so the replica settles later than it.
     - wake_hold at every corner, 0.011 % of VDD at worst (``signoff sim benches/crossings.toml wake_hold``).
   * - F10
     - A short power-down leaves the wake timer partly charged.
     - serious
     - PD discharges the timer capacitor through its own switch and parks every replica node.
     - Review row wake_after_short_powerdown (100 ns PD pulse); make target ``wake-pulse``. OUT peaks at 0.010 % of VDD (``signoff sim signoff/lishyst_review.toml wake_pulse``).
   * - F11
     - Negative input in power-down drives X below VSS.
     - serious (reliability)
     - A diode (20/1) behind a PD switch holds X up and carries nothing at zero input.
     - Review row powerdown_negative_input at -2 uA; make target ``powerdown-input``. Lowest X -0.218 V at slow.
   * - F12
     - The mismatch run takes longer than planned.
     - minor
     - Ramps are slow only within 15 % of each threshold. One thresholds run takes about 7 s at 1 uA.
     - The README records the time of the whole CI run (288 s on 8 cores).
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
     - inv1 was sized against the trip at sf and fs as well. A replica-set trip was not needed.
     - Review rows at sf and fs: trip_margin (0.107 V at fs), skew_threshold_pos and _neg (7.2 % and 8.2 %, 30 samples), skew_step_up and _down (250 and 232 ns), skew_wake_hold and skew_wake_rise (1.26 us).
   * - R3
     - The step budget gives CMP its full overdrive too early, and the real total exceeds 300 ns.
     - serious
     - The CMP clamps are part of the base design, and Iq was raised to Iref within the 12 uA limit.
     - step rows at every corner, with 267 ns the slowest. The 150 ns stretch rows are missed.
