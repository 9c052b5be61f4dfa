# Power-up

The macro has no power-on reset of its own, and PD serves as its reset. While PD is high the bias rails are parked, the wake timer is reset with VT at VDD, and REL holds SW high and OUT low. The release starts the wake timer, whose hold keeps CMP clamped until the conveyor's negative path conducts, exactly as after any power-down.

## Sequence

You must hold PD high while VDD and the reference ramp up, and release it once both have settled. The powerup bench (benches/powerup.sp) ramps VDD and Iref from zero to their final values in 10 us with PD following VDD, and releases PD 5 us after the ramp. The input current is present from the start, through 10 MOhm and 1 pF returned to the zero-input IN voltage. The review rows hold this sequence at all eleven corners of the review configuration, with the bank and core extracted (`signoff sim signoff/lishyst_review.toml powerup -j 2`; the figures below are from the CI run of the design as built).

| row | limit | figure | where |
|---|---|---|---|
| highest OUT from the end of the ramp to the release at 0.8 uA | 10 % of VDD | 0.00027 % | fs, 1.32 V, 85 C |
| highest OUT after the release at 0.8 uA | 10 % of VDD | 0.014 % | fs, 1.32 V, 85 C |
| release to OUT rising at 1.2 uA | 2 us | 1.64 us | slow |
| OUT rising edges after the release at 1.2 uA | 1 | 1 | every corner |

## Power-up with PD low

With PD held low through the same ramp, OUT comes up high at tt and fast with 0.8 uA at IN and stays high, and it comes up low at slow (`make powerup-pd-low`, recorded in doc/runs/powerup_pd_low.txt). At 1.2 uA OUT comes up high at all three corners, as it should. The design with the MIM timer capacitor gives the same result at 0.8 uA, so the MOS capacitor did not cause it.

Two effects add up. With PD low nothing resets the wake timer, and its latch sets during the ramp, so no hold follows. More important, the reference ramps together with the supply, so a 0.8 uA input lies above the momentary Iref for the first 80 % of the ramp. The slicer then correctly decides high, and the hysteresis keeps OUT high once Iref has passed the input.

A small change that holds the wake timer until the supply is up was tried on a copy of the project. There the output block (inv1's gate and the wake timer) took a power-down input of its own, which followed VDD through the ramp and fell at a time trel, while the rest of the slicer had PD low. That stands for an ideal supply detector inside the macro, and no built one could do better. OUT at 0.8 uA came up as follows (`signoff sim signoff/lishyst_review.toml powerup --corner tt,slow,fast --at pdup=0 --at iwake=8e-7 --at trel=6e-6,8e-6,10e-6,11e-6 -j 2`, and the same at trel=7e-6, bank and core extracted).

| output block released at | tt | slow | fast |
|---|---|---|---|
| 6 us, 60 % of the ramp | high | low | high |
| 7 us | low | low | low |
| 8 us | low | low | low |
| 10 us and 11 us | low | low | low |

A detector would therefore have to release the timer above 0.79 V at fast (60 % of 1.32 V) and below 1.08 V at slow. A threshold built from MOS thresholds falls at the fast corner, where it would need to be highest, and it would need a standing current. It would also hold only for a reference that ramps with the supply, since the decision depends on where the reference stands at the release and not on VDD. The change was not taken, and the power-up sequence with PD high stands.
