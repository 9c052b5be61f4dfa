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

## 200 samples

The 30 samples of the locked rows estimate sigma to about 13 %, so the spread is now also run on 200 samples at slow and fast with the bank and core extracted (`make mismatch JOBS=2`, recorded in doc/runs/mismatch.txt). CI's 30 samples are samples 1 to 30 of the same set and read 9.96 % (Ith-, slow) and 8.02 % (Ith+, fast). The five following sets of 30 read 9.19 to 13.16 % for Ith- at slow.

| corner | threshold | mean, % | sigma, % | mean + 3 sigma, % | mean - 3 sigma, % |
|---|---|---|---|---|---|
| slow | Ith+ | 0.97 | 2.53 | 8.55 | -6.61 |
| slow | Ith- | 1.18 | 3.20 | 10.77 | -8.40 |
| fast | Ith+ | 2.79 | 2.02 | 8.85 | -3.27 |
| fast | Ith- | -1.88 | 2.51 | 5.67 | -9.41 |

Ith- misses the 9 % aim at both corners, at slow on its spread and at fast on its mean. The two means move in opposite directions between the corners, so a fixed trim of the copies cannot centre both.

The table above is the design before the smaller switch and steering devices (doc/notes/step-response.md) and the overload fix (doc/notes/overload.md). On the design as built, sample 135 at fast stopped on the operating point at -2 Iref (gmin and source stepping failed). A shunt of 1 TOhm on every node, set in the thresholds bench before that operating point, lets it converge, and the sample then reads +0.26 % and +2.74 % (a copy of its run deck). With the shunt, doc/runs/mismatch.txt records the design as built:

| corner | threshold | mean, % | sigma, % | mean + 3 sigma, % | mean - 3 sigma, % |
|---|---|---|---|---|---|
| slow | Ith+ | 0.93 | 2.53 | 8.51 | -6.64 |
| slow | Ith- | 1.39 | 3.20 | 10.98 | -8.20 |
| fast | Ith+ | 2.88 | 2.06 | 9.06 | -3.30 |
| fast | Ith- | -1.56 | 2.54 | 6.06 | -9.17 |

The spread is unchanged, and the means moved by up to 0.3 %, so Ith+ at fast now also passes 9 %.

## Variance budget

Each group of devices below was given its own run with mismatch on that group only. The run uses a scratch configuration under build/ whose cells are copies of the netlists of the 200-sample run: the extracted bank and core from its run folder and the conveyor and output block from their schematics, with `mm_ok=0` on every other MOS instance. With `mm_ok=0` on every instance, three samples at slow read the nominal thresholds to 0.0001 %, so the kit's flop, whose draw stays on, adds nothing. The command was `signoff sim build/budget/GROUP.toml thresholds --corner CORNER --samples N -j 2`, with 50 samples at slow and 40 at fast, and each sigma comes from `python3 -m measure.mismatch` on its run folder.

| group | devices | Ith+ at slow | Ith- at slow | Ith+ at fast | Ith- at fast |
|---|---|---|---|---|---|
| bank NMOS chain | MN0, MN1, MN2 | 1.04 (17 %) | 1.06 (11 %) | 0.78 (15 %) | 0.73 (8 %) |
| bank PMOS chain | MP2, MP1 | 0.01 (0 %) | 0.91 (8 %) | 0.01 (0 %) | 0.67 (7 %) |
| conveyor NMOS copy | MNd, MNc1 | 1.95 (60 %) | 1.28 (16 %) | 1.50 (55 %) | 1.01 (16 %) |
| conveyor PMOS copy | MPd, MPc2 | 0.52 (4 %) | 1.05 (11 %) | 0.46 (5 %) | 1.03 (17 %) |
| positive fold | MPf1, MPo1 | 1.17 (22 %) | 0.88 (8 %) | 1.08 (29 %) | 0.75 (9 %) |
| negative fold | MNf2, MNo2 | 0.86 (11 %) | 2.16 (46 %) | 0.70 (12 %) | 1.50 (35 %) |
| sum of the groups | | 2.70 (114 %) | 3.18 (99 %) | 2.18 (116 %) | 2.42 (93 %) |
| all devices, 200 samples | | 2.53 | 3.20 | 2.02 | 2.51 |

Each cell gives sigma in % of Iref and, in parentheses, its share of the 200-sample variance. The sigma of N samples is uncertain by about 1/sqrt(2(N - 1)), which is 10 % at 50 samples and 11 % at 40, so each share is known to about 20 % of itself, and the sums agree with the totals within that. The draws of a group differ from its draws in the full run (the per-sample figures do not correlate), so only the variances can be compared.

At slow the negative fold carries almost half of the Ith- variance, as the earlier sensitivity table said, and at fast a third. Ith+ is set mostly by the conveyor's NMOS copy MNd and MNc1, whose error reaches both paths through the translinear loop.

## Attempts on 200 samples

The aim is mean +/- 3 sigma within 9 % of Iref for both thresholds on 200 samples at slow and fast, and then the 6 % stretch rows at tt, slow and fast, with the step, supply and wake rows still met. The four attempts below were each checked first on the step at fast, where the step has its least margin, and on CI's 30 samples at slow and fast, with the bank and core extracted (`signoff sim signoff/lishyst.toml step --corner fast -j 2` and `signoff sim signoff/lishyst.toml thresholds --corner slow,fast --samples 30 -j 2`). None met the aim on that first check, so none was run on 200 samples or on the other rows. Every attempt stays far from the 6 % stretch rows at slow, so none was run at tt. Each stands in its own commit and is reverted in the next.

4. Negative fold degenerated (commit c25aff7). Share attacked: MNf2 and MNo2. The source cut-offs MNf2X and MNo2X went from 2/0.13 to 0.5/6, which drops about 50 mV at 1 uA and slow, and the wake timer's replica fold got the same device in both sources. The spread of Ith- fell, but the step down at fast rose to 322.5 ns, because the fold diode's node now sees its degeneration as well as 1/gm. The mean of Ith- also moved away from zero at both corners (slow +0.7 %, fast -2.5 % against the same 30 samples), because MNo2 loses the drain voltage that its source device takes. Dropped.
5. Negative fold degenerated less (commit 230f469). Share attacked: MNf2 and MNo2. The same change with 1/4 devices, about 17 mV at 1 uA and slow. The step holds at 266.8/266.5 ns at fast, but Ith- at slow reads 9.39 % and at fast -8.38 %: sigma fell by a tenth while the means moved the same way as in attempt 4, by less. On 200 samples that projects to about 10 % at slow. Dropped.
6. Conveyor NMOS copy enlarged (commit 721c455). Share attacked: MNd and MNc1, the largest share of Ith+ and the third of Ith-. Both went from 3/10 to 6/20, four times the area at the same W/L. The Ith+ spread fell by 12 % at slow and 16 % at fast, but the step up at fast rose to 305.9 ns, because the added gate area sits on IN. Dropped.
7. Negative fold degenerated with wider cascodes (commit 1bdb59c). Share attacked: MNf2 and MNo2, and the mean shift of attempts 4 and 5. It is attempt 5 with MNf2C and MNo2C at 8/0.5 in place of 4/0.5, so that their lower gate-source voltage gives MNo2 back the drain voltage that its source device takes. The step holds at 270.0/260.2 ns at fast, and Ith- at fast is centred (mean +0.44 %, mean +/- 3 sigma 6.13 and -5.25 %), but Ith- at slow still reads 9.41 % with the same spread and mean as attempt 5, and Ith+ at fast rises to 8.11 %. On 200 samples Ith- at slow projects to about 10 %. Not kept, because it misses the aim at slow, and its other rows and 200 samples were not run. It is the best starting point found, since it clears Ith- at fast and keeps the step.

| CI's 30 samples, bank and core extracted | before | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|
| Ith+ at slow, mean +/- 3 sigma, % | 7.80, -7.17 | 7.34, -7.16 | 7.64, -7.17 | 6.66, -6.47 | 7.92, -6.90 |
| Ith- at slow, % | 9.96, -6.35 | 9.81, -4.75 | 9.39, -5.30 | 9.81, -6.34 | 9.41, -5.28 |
| Ith+ at fast, % | 8.02, -3.66 | 7.31, -3.92 | 7.75, -3.76 | 6.94, -2.88 | 8.11, -3.41 |
| Ith- at fast, % | 4.88, -7.85 | 2.61, -10.51 | 3.35, -8.38 | 3.25, -8.80 | 6.13, -5.25 |
| sigma of Ith- at slow, % | 2.72 | 2.43 | 2.45 | 2.69 | 2.45 |
| step at fast, rise/fall, ns | 261.1/253.2 | 295.2/322.5 | 266.8/266.5 | 305.9/283.5 | 270.0/260.2 |

The "before" column reads samples 1 to 30 of the 200-sample run and the step from the CI run. The design is unchanged, so its 200-sample record above stands, and F29 and the 6 % stretch rows stay open. Reaching 9 % at slow needs a third of the Ith- variance taken out, which is about three quarters of the negative fold's share or most of two smaller groups, and the fast Ith- mean of -1.9 % must move toward zero as well. Both fold and copy devices sit on the step's path, so more area costs speed that the step at fast does not have. Attempt 7 is the next step, with the slow Ith- mean brought back toward zero (for example by the conveyor's positive-path gain, as MNc1C did before) and then the full set of rows and 200 samples.
