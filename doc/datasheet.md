# lishyst current-comparator data slicer

lishyst slices the baseband current of a duty-cycled wake-up radio into a logic level. It compares a bidirectional input current with two thresholds, +Iref and -Iref, which only the reference current sets. OUT goes high when the input rises above +Iref and low when it falls below -Iref, and in between it keeps its state. The macro is built on IHP SG13G2 with sg13_lv MOS devices only, runs from 1.08 to 1.32 V and draws under 12 uA: 9.21 uA at 1.2 V and zero input, and at most 11.1 uA of its own at any corner and input level (the input's own current aside). Between listen windows you power it down, and it wakes with OUT held low.

The input current enters a class-AB current conveyor, which holds IN at low impedance and delivers the same current into a high-impedance comparison node (CMP). A bank of cascoded mirrors copies Iref twice. A switch pair driven by the output passes the NMOS copy into CMP while OUT is low and the PMOS copy while OUT is high, so the loop regenerates and the two copies of Iref set the thresholds. A follower buffer and two inverters drive OUT. The technique follows Chong and Smith, "A CMOS current comparator with well-controlled hysteresis".

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| IN | analog input | input current, positive into the pin |
| IREF | analog input | reference current, sourced into the pin |
| PD | digital input | power-down, active high |
| OUT | digital output | decision, high above +Iref and low below -Iref, low in power-down and during the wake-up hold |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply voltage VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| reference current Iref | 0.5 | 1 | 4 | uA, derated at some corners (see "Iref range") |
| input current | -2 Iref | | 2 Iref | |
| source at IN (the verified case) | | 10 MOhm with 1 pF | | |
| source at IREF (the verified case) | | ideal current source, no capacitance of its own | | |
| load on OUT (the verified case) | | D input of one sg13g2_dfrbp_1 | | |

## Electrical characteristics

Figures hold at Iref = 1 uA and untrimmed unless the conditions say otherwise. The source column says what was simulated: "extracted" means the four blocks from their drawn layouts (capacitance only) with the top level from its schematic, "macro" means the macro extracted whole, and "model" means the real-number model with its parameters from block runs at that corner. The runs are listed below the table. Where a figure is given at one corner, it is the worst of tt, slow and fast unless the table says otherwise.

| parameter | conditions | value | limit | corner | source | run |
|---|---|---|---|---|---|---|
| Ith+ error, 100 (Ith+ - Iref) / Iref | Iref 0.5, 1 and 4 uA | +1.90 % | within 3 % | tt, 4 uA | extracted | CI |
| Ith- error, 100 (-Ith- - Iref) / Iref | Iref 0.5, 1 and 4 uA | +1.45 % | within 3 % | tt, 0.5 uA | extracted | CI |
| Ith+ and Ith- error at every review corner | Iref 0.5 and 4 uA | +4.17 %, -4.46 % | within 5 % | fast, 0.5 uA | extracted | CI |
| Ith+ and Ith- | Iref 1 uA | 1.016 uA, -1.013 uA | | tt | extracted | plots |
| Ith+ and Ith- | Iref 1 uA | 1.028 uA, -0.985 uA | | fast | extracted | plots |
| threshold error, mean +/- 3 sigma of 30 mismatch samples | | 8.63 % (Ith+), 10.68 % (Ith-) | within 12 % | fast, slow | extracted | CI |
| the same on 200 samples | | 9.23 % (Ith+), 9.94 % (Ith-) | within 12 % | fast, slow | extracted | mismatch |
| threshold lag of the ramp bench | | 0.28 % of Iref | 0.5 % | tt | extracted | CI |
| step -2 to +2 uA, input edge to OUT at VDD/2 | | 237 ns typ, 248 ns max | 300 ns | tt, fast | extracted | CI |
| the same on the macro extracted whole | | 245 ns typ, 258 ns max | 300 ns | tt, fast | macro | CI |
| step +2 to -2 uA | | 228 ns typ, 254 ns max | 300 ns | tt, fast | extracted | CI |
| the same on the macro extracted whole | | 232 ns typ, 257 ns max | 300 ns | tt, fast | macro | CI |
| step at the 15 crossings of supply, temperature and process | | 285 ns max | 300 ns | ss, 1.08 V, 85 C | extracted | crossings |
| recovery from 6 uA to the opposite 2 uA, input edge to OUT at VDD/2 | -6 to +2 uA; +6 to -2 uA | 258 / 275 ns typ, 311 / 318 ns max, missed at four of 22 points | 300 ns | tt; ss, 1.08 V, 85 C | extracted | CI |
| IN voltage while 6 uA is pulled from or pushed into IN | | 0.163 to 0.603 V | -0.3 to 0.7 V | fast; ss, 1.08 V, 85 C | extracted | CI |
| decision time from rest, input step to OUT at VDD/2 | +1.1 and -1.1 Iref | 677 / 784 ns typ, 837 ns max | | tt; ss, 1.08 V, 85 C, +1.1 Iref | extracted | CI |
| active supply current, Iref included | zero input | 9.21 uA | 12 uA | tt | extracted | CI |
| VDD current, Iref included | -2 Iref, of which 2.0 uA is the input leaving through IN | 11.94 uA typ, 13.07 uA max | | tt, fast | extracted | CI |
| the macro's own current at -2 Iref, the input's share taken out | | 9.94 uA typ, 11.08 uA max | 12 uA | tt, fast | extracted | CI |
| VDD current, Iref included | zero input, the larger OUT state | 9.21 uA typ, 10.45 uA max | 12 uA | tt, fast | extracted | CI |
| VDD current, Iref included | +2 Iref | 6.95 uA typ, 7.60 uA max | 12 uA | tt, fast | extracted | CI |
| power-down supply current | reference off | 19.2 nA | 50 nA | fast | extracted | CI |
| highest OUT after release | 0.8 uA input | 0.110 % of VDD | 10 % | fast | extracted | CI |
| release to OUT rising | 1.2 uA input | 1.53 us typ, 1.69 us max | 2 us | tt, slow | extracted | CI |
| OUT rising edges after release | 1.2 uA input | 1 | 1 | every corner | extracted | CI |
| CMP trip to the nearer edge of its window | Iref 1 uA | 0.119 V | at least 0.1 V | fs, 1.08 V, -20 C | extracted | CI |
| the same | Iref 0.5 and 4 uA | 0.023 V, missed (see "Iref range") | at least 0.1 V | fs, 1.08 V, -20 C, 4 uA | extracted | CI |
| model step error against the transistors | larger of rise and fall | 6.1 % typ, 8.1 % max | 20 % | tt, fast | model against extracted | CI |
| power-up with PD high through a 10 us ramp | highest OUT at 0.8 uA after the release; release to OUT rising at 1.2 uA | 0.109 % of VDD; 1.66 us max | 10 %; 2 us | fast; slow | extracted | CI |

| run | what was run |
|---|---|
| CI | `bash .ci/run` on a clean clone, which calls `make test`: the five layouts built, then `signoff run` on every configuration in signoff/ |
| plots | `make plots`, recorded in doc/runs/plots.txt |
| trip-window | `make trip-window`, recorded in doc/runs/trip_window.txt |
| wake-iref | `make wake-iref`, recorded in doc/runs/wake_iref.txt |
| powerup-pd-low | `make powerup-pd-low`, recorded in doc/runs/powerup_pd_low.txt |
| crossings | `make crossings`, recorded in doc/runs/crossings.txt |
| mismatch | `make mismatch`, 200 samples at slow and fast, recorded in doc/runs/mismatch.txt |
| decision | `make decision`, recorded in doc/runs/decision.txt |
| records | `make records CORNER=tt`, `slow` and `fast`, recorded in doc/runs/records_tt.txt, records_slow.txt and records_fast.txt, on the design before the Iref-range changes |

The locked threshold rows hold at tt only. At the other corners the systematic error grows at the ends of the Iref range: at fast it reaches -4.5 % (Ith-) and +4.2 % (Ith+) at 0.5 uA, and at slow +2.4 % (Ith+) at 3 uA (run plots). Within 1 to 4 uA it stays within 2.9 % at every corner.

## Iref range

The thresholds follow Iref from 0.5 to 4 uA at every corner, within 5 % of Iref at both ends (review rows threshold_range_pos and threshold_range_neg, worst +4.17 % (Ith+) and -4.46 % (Ith-), both at fast and 0.5 uA, run CI). The CMP trip, however, keeps 0.1 V from both edges of its window over the whole range only at tt, sf, fs and fs, 1.32 V, 85 C. At 1.08 V the window's lower edge rises with Iref while the trip does not, and at fast the upper edge falls. Where the margin is under 0.1 V a mismatch draw or a supply step can leave a copy outside its flat range at the decision, so use Iref up to the figure below at each corner (run trip-window, four blocks extracted). Every corner keeps 0.1 V at Iref = 1 uA.

| corner | largest Iref with 0.1 V of trip margin | margin at 4 uA |
|---|---|---|
| tt, 1.2 V, 27 C | 4 uA | 0.173 V |
| slow (ss, 1.08 V, -20 C) | 1.5 uA | 0.031 V |
| fast (ff, 1.32 V, 85 C) | 2.5 uA | 0.064 V |
| sf, 1.2 V, 27 C | 4 uA | 0.101 V |
| fs, 1.2 V, 27 C | 4 uA | 0.103 V |
| fs, 1.08 V, -20 C | 1 uA | 0.023 V |
| fs, 1.08 V, 85 C | 2 uA | 0.045 V |
| fs, 1.32 V, 85 C | 4 uA | 0.170 V |
| ss, 1.08 V, 85 C | 2.5 uA | 0.057 V |
| sf, 1.32 V, 85 C | 1.5 uA | 0.046 V |
| ff, 1.32 V, 85 C, passives wcs | 2.5 uA | 0.064 V |

At Iref = 0.5 uA the spread under mismatch also grows: at fast the first 30 mismatch samples reach +12.5 % (Ith+) and -14.4 % (Ith-) at the mean +/- 3 sigma, against 8.6 % and -8.8 % at 1 uA (`signoff sim signoff/lishyst.toml thresholds --corner fast --at iref=5e-7 --samples 30`, four blocks extracted). The Iref grid is 0.5 uA, and the figure is the largest point up to which every point holds 0.1 V. Over the whole temperature and supply range with all process corners, Iref from 0.5 to 1 uA keeps the margin. doc/notes/iref-range.md gives the cause and the three attempts.

## Typical curves

The hysteresis loop comes from the threshold bench's slow ramps at the three corners. The insets show each threshold's edge.

![hysteresis loop](plots/hysteresis.png)

Both thresholds track Iref from 0.5 to 4 uA.

![threshold error against Iref](plots/thresholds.png)

Over 30 fixed-seed mismatch samples at tt, the threshold error reaches 7.9 % (Ith+) and 10.1 % (Ith-) at the mean plus 3 sigma (run plots).

![mismatch spread](plots/mismatch.png)

After PD is released, OUT is held low for the wake-up hold, then follows the input. At 0.8 uA, below Ith+, it stays low, and at 1.2 uA it rises once.

![wake-up](plots/wakeup.png)

The step from -2 to +2 uA and back, on the transistors and on the model at tt, is shown below.

![step response](plots/step.png)

From rest at zero input, with OUT in the other state, the decision time falls with the overdrive beyond the threshold, because CMP charges with the net current of the input and the copy. At 10 % overdrive it takes 677 ns rising and 784 ns falling at tt, and at most 837 ns over the review corners (review row decision_time, run CI). At 5 % it takes up to 1.42 us and at 100 % 163 to 200 ns (run decision).

![decision time against overdrive](plots/decision.png)

## Real-number model

model/lishyst.sv is a real-number SystemVerilog model of the whole slicer for system simulation. It runs in Icarus Verilog (`iverilog -g2012`).

| port | type | function |
|---|---|---|
| iin | input real | input current in A, positive into IN |
| pd | input logic | power-down, active high |
| out | output logic | decision |
| cmp | output real | CMP voltage |
| isupply | output real | supply current in A |

The model reads its parameters from a file (module parameter PARAMETERS), with one `name value` line each in SI units. The model bench writes that file at each corner from block runs on the corner's netlists: `signoff sim signoff/lishyst.toml model --corner tt` leaves it as spec/model/tt/lishyst.par in its output folder. The model stops with an error when the file is missing, a line is garbled, or a parameter is missing, repeated or out of order.

| parameter | meaning | tt value (run CI) |
|---|---|---|
| icn, icp | copy currents through the switches, CMP at the trip | 1.0044 uA, 1.0048 uA |
| offset, gain_pos, gain_neg | conveyor output = offset + gain x input | 2.9 nA, 0.984, 0.994 |
| tau_rise, tau_fall | conveyor delay, first moment of its output step | 94 ns, 95 ns |
| poles_rise, poles_fall | equal poles that give the spread of that step | 1, 4 |
| cp_rise, cp_fall | CMP charge over swing from the resting level near the threshold to the trip | 91 fF, 134 fF |
| v_low, v_low_knee, v_high, v_high_knee | CMP resting levels at -2 Iref, 0.9 Iref, +2 Iref and -0.9 Iref | 0.056, 0.279, 1.191, 1.053 V |
| v_trip | CMP trip | 0.676 V |
| out_rise, out_fall | CMP at the trip to OUT at VDD/2 | 18 ns, 15 ns |
| hold | release to the end of the wake-up hold | 1.03 us |
| i_active, i_powerdown | supply current | 9.4 uA, 0.6 nA |

The thresholds follow from the copies and the conveyor: Ith+ = (icn - offset) / gain_pos and Ith- = -(icp + offset) / gain_neg. Between decisions CMP rests where the copies and the conveyor's output are in triode, and that level rises with the input toward the threshold. A decision charges CMP from there to the trip, so its time is t = Cp dV / di after the conveyor's delay, with di the net current of the input and the copy. Power-down forces OUT low. After release, CMP is clamped to VSS and OUT held low for the hold time. The model holds at the Iref of its parameter file. It does not model mismatch, noise or the supply's own dependence, and it takes its resting levels and output delay at the step bench's input of +/-2 Iref.

### Long records

The model runs records that are too long for the transistors (run records). These records were made on the design before the changes for the Iref range, the switch sizes and the overload fix, whose model parameters differ from the table above (at tt v_low was 0.107 V and the hold 0.98 us), and were not run again. Each record sends 100,000 random bits (seed 1) at 2 us a bit, +A for a 1 and -A for a 0 with 10 ns edges, and samples OUT in the middle of each bit, as a flop on OUT would. Gaussian white noise is added at the input. Its density is the larger of the two loop states' input-referred noise at 1 MHz from a `.noise` run of the conveyor and the copies at the same corner (benches/noise.sp), so it is an estimate from `.noise` and not a transient noise simulation. The model's conveyor poles filter it as the conveyor would. For the false wake-up rate, the model is powered down and released 5000 times with a constant 0.8 uA input and noise, and the rising edges of OUT are counted over a 20 us listen window after each release. A count of zero is given as its 95 % upper bound, 3.0 divided by the bits or the listening time.

| figure | tt | slow | fast |
|---|---|---|---|
| input noise density at 1 MHz (transistors, .noise) | 1.65 pA/sqrt(Hz) | 1.57 pA/sqrt(Hz) | 1.74 pA/sqrt(Hz) |
| model thresholds Ith+, Ith- | 1.019, -1.012 uA | 1.013, -1.013 uA | 1.030, -0.983 uA |
| BER at A = 1.02 uA | 0.499 | 0.489 | 0.499 |
| BER at A = 1.05, 1.06, 1.07 uA | 0.500, 0.500, 0.497 | 0.250 | 0.250 |
| BER at A = 1.08 uA | 0.104 | 0.250 | 0.250 |
| BER at A = 1.1, 1.2, 1.5 and 2 uA | no errors, below 3.0e-5 | no errors, below 3.0e-5 | no errors, below 3.0e-5 |
| false wake-ups at 0.8 uA in 0.1 s of listening | none, below 30 per s | none, below 30 per s | none, below 30 per s |

![bit error rate against amplitude](plots/ber.png)

The bit error rate falls from one half to nothing between 1.05 and 1.1 uA at every corner, and the noise plays almost no part in it. Near the threshold the net current into CMP is small, so the decision comes later than the middle of the bit. At tt and A = 1.08 uA the net current is about 60 nA, and CMP needs about 0.6 us to travel the 0.36 V from its resting level to the trip on 96 fF, after the conveyor's delay of 100 ns. At slow only the falling decisions are late below 1.1 uA, and at fast only the rising ones, so a quarter of the bits fail. At 2 us a bit you therefore need an input at least 10 % beyond Iref. The input noise over 100 kHz to 10 MHz is 13.5 to 18.9 nA rms, against the 200 nA between a 0.8 uA input and Ith+, so no false wake-up is seen.

## Layout

The macro is 126.6 um wide and 153.2 um high (19393 um2), with its origin at the lower left corner, and uses Metal1 to Metal5. Every pin lies on the macro's edge on one metal.

| pin | direction | layer | edge | position from the origin |
|---|---|---|---|---|
| VDD | power | Metal5 | top | bar from x = 41.2 to 126.6 um, y = 151.98 to 153.18 um |
| VSS | ground | Metal5 | bottom | bar from x = 43.4 to 124.4 um, y = 0 to 0.3 um |
| IN | input | Metal4 | bottom | x = 62.3 um, 0.4 um wide |
| IREF | input | Metal2 | bottom | x = 21.03 um, 0.3 um wide |
| PD | input | Metal2 | bottom | x = 15.4 um, 0.3 um wide |
| OUT | output | Metal3 | right | y = 98.25 um, 0.3 um wide |

| cell | size | area |
|---|---|---|
| lishyst_bank | 33.9 x 139.1 um | 4709 um2 |
| lishyst_conveyor | 51.4 x 65.7 um | 3374 um2 |
| lishyst_core | 52.3 x 23.1 um | 1209 um2 |
| lishyst_output | 56.4 x 34.3 um | 1935 um2 |

The bank holds the reference diode, the two threshold copies and their cascodes in one NMOS and one PMOS common-centroid array with dummies at both ends. The conveyor draws the pairs that set the gain of each path (MNd with MNc1, MPd with MPc2, MPf1 with MPo1, MNf2 with MNo2) as common-centroid arrays with dummies. In the core the switch and steering pairs stand in mirrored columns. The macro and each cell pass DRC with zero errors and match their schematics in LVS, and the LEF abstract passes signoff's LEF check (run CI).

![lishyst](lishyst.png)

## Integration

**Placing the macro.** `make layout` writes the macro's GDS (build/layout/lishyst.gds) and its LEF abstract (build/layout/lishyst.lef, CLASS BLOCK, the inside covered by obstructions on GatPoly and Metal1 to Metal5). Place it as a hard macro and route to the pins from outside its outline. For a digital top level, model/lishyst_stub.v declares the module lishyst with its six pins as a black box, and VDD and VSS appear only when USE_POWER_PINS is defined. Connect VDD and VSS to the two Metal5 bars. Inside the macro every block is fed from both ends, so one connection to each bar is enough. The macro has no pin of its own for the substrate. Its substrate ties are on VSS.

**Pin loads.** The verified loads are a current source of 10 MOhm with 1 pF at IN, an ideal current source at IREF, with no capacitance of its own, PD driven through 1 kOhm with 1 ns edges, and the D input of one sg13g2_dfrbp_1 at OUT. OUT is an inverter of 2/0.3 PMOS and 1/0.13 NMOS. Keep the wire from IN short, because IN is the conveyor's low-impedance X node and extra capacitance there slows the step.

**Reference.** Source Iref into IREF from a current source. At Iref = 1 uA the pin sits at 0.54 V at tt, 0.67 V at slow and 0.40 V at fast (the model bench's iref_pin_v, run CI), so at 1.08 V the source has about 0.4 V of room. The pin feeds the bank's stacked NMOS diodes through a transmission gate. In power-down the gate isolates the pin, so a source that stays on drives IREF toward VDD. Switch the reference off together with PD, as the power-down figure assumes. In a long power-down IREF leaks to VSS, so after the release the reference must charge the pin and the bank's diodes again. Capacitance at IREF therefore lengthens the hold and the wake-up, and the wake-up figures hold for a reference with no capacitance of its own. With 1 pF at IREF, release to OUT rising at 1.2 uA fails 2 us at tt and slow.

**Input.** Drive IN from a current source. The verified case is a source of 10 MOhm with 1 pF. IN sits near 0.32 V (tt) at zero input. In power-down a positive input is sunk to VSS and a negative one is drawn through a diode, so IN stays above -0.3 V at -2 uA (-0.218 V at slow, run CI).

**Power-down timing.** Raise PD to power down, and OUT is forced low. On release, OUT is held low while an internal timer runs (0.82 us at fast to 1.28 us at slow at Iref = 1 uA, the model bench's hold parameter in run CI; see the table below for other Iref), and then follows the input. A PD pulse of 100 ns is enough to reset the timer (CI, review configuration). At Iref = 1 uA, with the reference of the verified case, allow 2 us after release before you rely on OUT.

**Wake-up against Iref.** The hold and the first decision both run on copies of Iref, so the wake-up time follows 1/Iref. Release to OUT rising at 1.2 Iref, and the hold (release to the end of the timer), with the four blocks extracted (run wake-iref; the 1 uA row from run CI):

| Iref | hold, tt / slow / fast | release to OUT rising at 1.2 Iref, tt / slow / fast | highest OUT at 0.8 Iref |
|---|---|---|---|
| 0.5 uA | 1.79 / 2.21 / 1.24 us | 2.36 / 2.78 / 1.82 us | 0.109 % of VDD |
| 1 uA | 1.13 / 1.34 / 0.89 us | 1.53 / 1.69 / 1.28 us | 0.110 % of VDD |
| 4 uA | 0.48 / 0.55 / 0.44 us | 0.64 / 0.68 / 0.61 us | 0.110 % of VDD |

At Iref = 0.5 uA the 2 us that holds at 1 uA is passed at tt and slow, so allow 3 us there.

**Power-up.** Hold PD high while VDD and the reference ramp up, and release it once both have settled. With VDD and Iref ramped from zero in 10 us and PD released 5 us later, OUT stays low at 0.8 Iref and rises once at 1.2 Iref at every review corner (review rows powerup_hold_ramp, powerup_hold_release, powerup_rise_time and powerup_rise_once: OUT at most 0.109 % of VDD at 0.8 Iref, and one rise within 1.66 us at 1.2 Iref, run CI). With PD low through the ramp this does not hold: OUT comes up high at 0.8 Iref at tt and fast and stays there (run powerup-pd-low), because the reference ramps with the supply and a fixed input lies above the momentary Iref, so the slicer rightly decides high and its hysteresis keeps it there. The macro has no power-on reset of its own; PD is its reset (doc/notes/power-up.md).

**Sampling OUT.** OUT is asynchronous, and its delay grows as the input's overdrive beyond the threshold shrinks, because CMP charges with the net current (t = Cp dV / di). At Iref = 1 uA, OUT settles within 300 ns of a step to +/-2 Iref. At Iref = 0.5 uA it fails 300 ns. Near the thresholds it takes longer, about 0.8 us at 10 % overdrive and 1.4 us at 5 %, so leave enough time between the input edge and the sampling clock for the smallest overdrive you need (see the decision time plot and the long records). The verified load is the D input of one sg13g2_dfrbp_1.

## Known limits

- The locked stretch rows are missed: the step takes up to 254 ns against 150 ns (258 ns on the macro extracted whole), and the mismatch error reaches 8.6 % and 10.7 % against 6 % (run CI), and 9.2 % and 9.9 % on 200 samples (run mismatch).
- The project's own step aim of 250 ns is missed at fast and at several crossings, up to 285 ns (run crossings).
- Recovery from a 6 uA overload to the opposite 2 uA takes up to 319 ns at the hot 1.08 V and 1.32 V crossings, against 300 ns (run CI). IN stays within 0.16 to 0.60 V.
- Iref is derated at several corners, down to 1 uA at fs, 1.08 V, -20 C, and at 0.5 uA the threshold spread under mismatch reaches 14 % at fast (see "Iref range").
- At Iref = 0.5 uA the wake-up takes up to 2.78 us (slow).
- A power-up with PD low can leave OUT high at 0.8 Iref; hold PD high through the supply ramp.
- The long records were made on the design before the Iref-range changes, the switch sizes, the overload fix and the drawn conveyor and output block, and were not run again.
