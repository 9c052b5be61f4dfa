# Threshold spread at the slow corner

The mismatch rows now draw 30 samples at tt, slow and fast. On the first run after the threshold copies moved into the bank, Ith- read 12.00 % at slow (mean plus 3 sigma, mean 2.5 %, sigma 3.2 %) against the 12 % limit, and 10.9 % at tt. The same circuit had read 9.0 % at slow before the move. Moving devices between cells changes the order in which the samples are drawn, so the two runs drew different mismatch, and 30 samples estimate sigma to about 13 %. A 9 % figure with a sigma this close to 3 % was never margin. (schematic, `signoff run signoff/lishyst.toml --only faults`, whose clean run repeats every row.)

## Where the spread comes from

Each device's gate was offset by 1 mV in turn, and the thresholds bench was run at slow without mismatch (scratch copy of the netlists, `signoff sim signoff/lishyst.toml thresholds --corner slow --samples 0`). The product of that sensitivity and the device's threshold sigma from the kit's mismatch card (3.9 mV um NMOS, 2.2 mV um PMOS) gives its share of the Ith- sigma.

| pair | role | Ith- shift, % per mV | share of sigma, % each |
|---|---|---|---|
| MNf2, MNo2 | conveyor NMOS fold | 2.6 | 1.87 |
| MN0, MN2 | bank NMOS diode and the copy that feeds the PMOS diode | 1.8 | 1.27 |
| MNd, MNc1 | conveyor X diode and its copy | 1.6 | 1.12 |
| MPd, MPc2 | conveyor PMOS diode and its copy | 2.4 | 0.93 |
| MP2, MP1 | bank PMOS diode and the ICP copy | 1.5 | 0.82 |
| MPf1, MPo1 | conveyor PMOS fold | 1.4 to 1.6 | 0.76 |

The conveyor carries more than the plan assumed. With Iq = Iref the translinear loop puts 1.62 Iref in the negative path and 0.62 Iref in the positive one at Ith-, so the conveyor pairs weigh more than the threshold copies. Every replica and cascode device moved Ith- by less than 0.07 % per mV.

## Attempts

1. The NMOS fold pair MNf2, MNo2 (and its two replicas in the wake timer) went from 3/10 to 3/20. Ith- at slow fell to 10.4 %, but the step at fast rose from 269/254 ns to 376/395 ns, because the fold node carries twice the gate area at a lower gm/Id. Not kept.
2. The bank's NMOS units MN0, MN1 and MN2 went to 6/20 and the PMOS units MP2 and MP1 to 8/8, four times the area at the same W/L. Ith- at slow fell to 9.9 %, but wake_rise at slow rose to 1.98 us against 2 us, and the step at fast to 276/274 ns. Not kept.
3. The bank's NMOS units went to 4.5/15 (2.25 times the area, W/L 0.3, so the 4 uA window is unchanged), and the cascode MNc1C from 12 to 8 um, which moves the conveyor's zero-input offset from +11 nA toward zero and so centres Ith+ and Ith- at slow. Kept.

Every figure of the attempts is from the schematic, with 30 samples at the corner named (`signoff sim signoff/lishyst.toml thresholds --corner tt,slow,fast -j 4`) and the step and wake benches at slow and fast (`signoff sim signoff/lishyst.toml step wake_rise --corner slow,fast`).

| worst of mean plus or minus 3 sigma | before | attempt 3 |
|---|---|---|
| Ith+ at tt, slow, fast, % | 7.8, 8.1, 7.9 | 8.0, 8.1, 8.3 |
| Ith- at tt, slow, fast, % | 10.8, 11.9, -7.6 | 9.2, 10.1, -8.4 |
| step at fast, rise/fall, ns | 269/254 | 274/258 |
| wake_rise at slow, us | 1.40 | 1.59 |

The "before" column is the circuit with the power-down changes and the first-cut bank (`signoff sim signoff/lishyst.toml thresholds --corner tt,slow,fast -j 4`, schematic), which reads 11.9 % at slow. The largest share of sigma is still the conveyor's NMOS fold, which cannot grow without slowing the step, and Ith- at slow keeps a margin of 1.9 % of Iref. The 6 % stretch rows stay missed.
