# Wake timer and strong inputs

The wake timer was first charged by a copy at the end of the conveyor's negative path (TIMER). With a positive input that path carries only the translinear remainder, so the timer slows as the input grows. With that timer a 2 uA input was still held low 8 us after the release at tt and slow, and a 1.2 uA input took 6.3 us at slow (schematic, wake deck).

HOLD is now timed by a replica of the negative path inside lishyst_output (common-gate bias, MPd, NMOS fold), at a constant 0.225 Iref and with the gate area of each conveyor node. It cannot settle before the real path does at a 0.8 uA input, and its delay does not depend on the input. The conveyor lost its TIMER copy and port. The replica stops once HOLD falls, and every replica node is parked in power-down and after the release. The review row wake_rise_strong_time holds the 2 us limit at 2 uA.

## Timer capacitor

The timer capacitor was a 7 x 7 um MIM (about 75 fF) between VT and VDD, which the kit allows but the macro's device set does not. It is now the gate of an sg13_lv PMOS (XCT, 5/4 um) with source, drain and well on VDD. In that form VT still starts at VDD with no charge on the capacitor, follows supply steps together with the trip gate's source, and has no voltage across the gate oxide in power-down, so the power-down current does not change. An NMOS gate to VSS would hold its full capacitance over the swing, but it would sit at VDD through the whole power-down and draw gate current there.

The PMOS capacitance depends on the bias. It is small while VT is within a threshold of VDD and reaches the oxide figure only in inversion, and REL trips when VT is near VDD/2. The device was therefore sized on the timer's hold time (release to REL rising, the figure timer_us of the wake_rise bench) against the MIM's rather than on its oxide area. At 5/4 um the hold equals the MIM's at slow and is longer at tt and fast, where the PMOS threshold is lower. It is never shorter than the MIM's, so the margin that keeps OUT low at 0.8 uA is kept. After the trip VT is latched at VSS, and the PMOS gate then draws current while the slicer listens. The active supply rises by 1.6 nA at tt and 9 nA at fast, to 9.82 and 10.44 uA (`signoff sim signoff/lishyst.toml supply --corner tt,slow,fast -j 2`, on both designs).

The table compares both capacitors at Iref = 1 uA with the bank and core extracted. The MIM figures come from the design before the change, the timer figures of both from `signoff sim signoff/lishyst.toml wake_rise --corner tt,slow,fast -j 2` (the MIM's on a copy of the project with the MIM put back), and the rest from `signoff sim signoff/lishyst.toml wake_hold wake_rise --corner tt,slow,fast -j 2`.

| corner | hold, MIM | hold, PMOS | release to OUT rising at 1.2 uA, MIM | the same, PMOS | highest OUT at 0.8 uA, MIM | the same, PMOS |
|---|---|---|---|---|---|---|
| tt | 1.046 us | 1.097 us | 1.48 us | 1.53 us | 0.010 % of VDD | 0.010 % of VDD |
| slow | 1.294 us | 1.295 us | 1.64 us | 1.64 us | 0.0074 % of VDD | 0.0074 % of VDD |
| fast | 0.784 us | 0.856 us | 1.16 us | 1.29 us | 0.012 % of VDD | 0.012 % of VDD |

Power-down at fast reads 19.2 nA as before (`signoff sim signoff/lishyst.toml powerdown --corner fast`). At the review corners the 100 ns power-down leaves OUT at 0.012 % of VDD at most, the 2 uA input rises within 1.38 us (slow), and sf and fs rise within 1.56 us (`signoff sim signoff/lishyst_review.toml wake_pulse wake_rise wake_hold -j 2`, recorded by `make wake-pulse` and `make wake-strong`).

## Wake-up against Iref

The hold and the decision both run on copies of Iref, so the wake-up time follows 1/Iref. `make wake-iref` records wake_rise at 1.2 Iref and wake_hold at 0.8 Iref at Iref = 0.5 and 4 uA in doc/runs/wake_iref.txt. The table gives that record on the design as built, after the changes for the Iref range (see the note on the CMP window), and the 1 uA row from the CI run of the same design. Every figure has the bank and core extracted.

| Iref | hold, tt / slow / fast | release to OUT rising at 1.2 Iref, tt / slow / fast | highest OUT at 0.8 Iref |
|---|---|---|---|
| 0.5 uA | 1.73 / 2.11 / 1.21 us | 2.37 / 2.74 / 1.85 us | 0.014 % of VDD |
| 1 uA | 1.09 / 1.30 / 0.87 us | 1.55 / 1.69 / 1.30 us | 0.014 % of VDD |
| 4 uA | 0.47 / 0.53 / 0.43 us | 0.63 / 0.66 / 0.58 us | 0.014 % of VDD |

Before those changes the same runs read 2.37 / 2.71 / 1.83 us at 0.5 uA and 0.61 / 0.62 / 0.57 us at 4 uA.

At Iref = 0.5 uA the wake-up misses 2 us at tt and slow. OUT stays low at 0.8 Iref at both ends of the range.

A hold independent of Iref was tried and not taken. The hold would have to fall to 1.41 us at 0.5 uA and slow, because the decision after the release also follows 1/Iref there (0.59 us). A copy of the project with the replica's bias device XMPR widened from 0.9/4 to 1.8/4, which doubles the replica current, kept OUT at 0.012 % of VDD at 0.8 Iref for Iref = 0.5 and 1 uA, but the hold at 0.5 uA only fell to 1.45, 1.74 and 1.06 us and the wake-up to 2.10, 2.33 and 1.68 us at tt, slow and fast (`signoff sim signoff/lishyst_review.toml wake_hold wake_rise --corner tt,slow,fast --at iref=5e-7 --at iwake=4e-7,6e-7 -j 2` and the same wake_hold run at iref=1e-6 and iwake=8e-7). Most of the hold is the replica's own settling, whose nodes carry the conveyor's gate areas on purpose. A hold that does not scale with Iref would need a current that the macro does not have, since Iref is its only reference. The wake-up time is therefore given against Iref at each corner.
