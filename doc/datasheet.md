# lishyst current-comparator data slicer

lishyst slices the baseband current of a duty-cycled wake-up radio into a logic level. It compares a bidirectional input current with two thresholds, +Iref and -Iref, which only the reference current sets. OUT goes high when the input rises above +Iref and low when it falls below -Iref, and in between it keeps its state. The macro is built on IHP SG13G2 with sg13_lv MOS devices only, runs from 1.08 to 1.32 V and draws under 10 uA at 1.2 V. Between listen windows you power it down, and it wakes with OUT held low.

The input current enters a class-AB current conveyor, which holds IN at low impedance and delivers the same current into a high-impedance comparison node (CMP). A bank of cascoded mirrors copies Iref twice. A switch pair driven by the output passes the NMOS copy into CMP while OUT is low and the PMOS copy while OUT is high, so the loop regenerates and the hysteresis is exactly two copies of Iref wide. A follower buffer and two inverters drive OUT. The technique follows Chong and Smith, "A CMOS current comparator with well-controlled hysteresis".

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
| reference current Iref | 0.5 | 1 | 4 | uA |
| input current | -2 Iref | | 2 Iref | |
| source at IN (the verified case) | | 10 MOhm with 1 pF | | |
| load on OUT (the verified case) | | D input of one sg13g2_dfrbp_1 | | |

## Electrical characteristics

Figures hold at Iref = 1 uA and untrimmed unless the conditions say otherwise. The source column says what was simulated: "extracted" means the bank and core from their drawn layouts (capacitance only) with the conveyor and output block from their schematics, and "model" means the real-number model with its parameters from block runs at that corner. The runs are listed below the table. Where a figure is given at one corner, it is the worst of tt, slow and fast unless the table says otherwise.

| parameter | conditions | value | limit | corner | source | run |
|---|---|---|---|---|---|---|
| Ith+ error, 100 (Ith+ - Iref) / Iref | Iref 0.5, 1 and 4 uA | +2.13 % | within 3 % | tt, 4 uA | extracted | CI |
| Ith- error, 100 (-Ith- - Iref) / Iref | Iref 0.5, 1 and 4 uA | +1.22 % | within 3 % | tt, 1 uA | extracted | CI |
| Ith+ and Ith- | Iref 1 uA | 1.017 uA, -1.012 uA | | tt | extracted | plots |
| Ith+ and Ith- | Iref 1 uA | 1.027 uA, -0.983 uA | | fast | extracted | plots |
| threshold error, mean +/- 3 sigma of 30 mismatch samples | | 7.87 % (Ith+), 10.01 % (Ith-) | within 12 % | slow | extracted | CI |
| threshold lag of the ramp bench | | 0.35 % of Iref | 0.5 % | tt | extracted | CI |
| step -2 to +2 uA, input edge to OUT at VDD/2 | | 232 ns typ, 268 ns max | 300 ns | tt, fast | extracted | CI |
| step +2 to -2 uA | | 225 ns typ, 251 ns max | 300 ns | tt, fast | extracted | CI |
| step at the 15 crossings of supply, temperature and process | | 280 ns max | 300 ns | sf, 1.32 V, 85 C | extracted | crossings |
| active supply current, Iref included | zero input, OUT low | 9.82 uA | 12 uA | tt | extracted | CI |
| power-down supply current | reference off | 19.2 nA | 50 nA | fast | extracted | CI |
| highest OUT after release | 0.8 uA input | 0.012 % of VDD | 10 % | fast | extracted | CI |
| release to OUT rising | 1.2 uA input | 1.48 us typ, 1.64 us max | 2 us | tt, slow | extracted | plots, CI |
| OUT rising edges after release | 1.2 uA input | 1 | 1 | every corner | extracted | CI |
| CMP trip to the nearer edge of its window | | 0.103 V | at least 0.1 V | fs, 1.08 V, -20 C | extracted | CI |
| model step error against the transistors | larger of rise and fall | 3.0 % typ, 8.8 % max | 20 % | tt, slow | model against extracted | CI |

| run | what was run |
|---|---|
| CI | `bash .ci/run` on a clean clone, which calls `make test`: both layouts built, then `signoff run` on every configuration in signoff/ |
| plots | `make plots`, recorded in doc/runs/plots.txt |
| crossings | `make crossings`, recorded in doc/runs/crossings.txt |
| records | `make records`, recorded in doc/runs/records.txt |

The locked threshold rows hold at tt only. At the other corners the systematic error grows at the ends of the Iref range: at fast it reaches -4.0 % (Ith-) at 0.5 uA and +4.5 % (Ith+) at 4 uA, and at slow +2.3 % (Ith-) at 4 uA (run plots). Within 1 to 3 uA it stays within 3.1 % at every corner.

## Typical curves

The hysteresis loop comes from the threshold bench's slow ramps at the three corners. The insets show each threshold's edge.

![hysteresis loop](plots/hysteresis.png)

Both thresholds track Iref from 0.5 to 4 uA.

![threshold error against Iref](plots/thresholds.png)

The mismatch spread of 30 fixed-seed samples at tt gives a 3-sigma threshold error of 7.7 % (Ith+) and 9.1 % (Ith-) about the mean (run plots).

![mismatch spread](plots/mismatch.png)

After PD is released, OUT is held low for the wake-up hold, then follows the input. At 0.8 uA, below Ith+, it stays low, and at 1.2 uA it rises once.

![wake-up](plots/wakeup.png)

The step from -2 to +2 uA and back, on the transistors and on the model at tt, is shown below.

![step response](plots/step.png)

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

| parameter | meaning | tt value |
|---|---|---|
| icn, icp | copy currents through the switches, CMP at the trip | 1.0044 uA, 1.0048 uA |
| offset, gain_pos, gain_neg | conveyor output = offset + gain x input | 3.2 nA, 0.983, 0.996 |
| tau_rise, tau_fall | conveyor delay, first moment of its output step | 99 ns, 101 ns |
| poles_rise, poles_fall | equal poles that give the spread of that step | 2, 4 |
| cp_rise, cp_fall | CMP charge over swing from the resting level near the threshold to the trip | 96 fF, 142 fF |
| v_low, v_low_knee, v_high, v_high_knee | CMP resting levels at -2 Iref, 0.9 Iref, +2 Iref and -0.9 Iref | 0.107, 0.319, 1.181, 1.028 V |
| v_trip | CMP trip | 0.676 V |
| out_rise, out_fall | CMP at the trip to OUT at VDD/2 | 20 ns, 16 ns |
| hold | release to the end of the wake-up hold | 0.98 us |
| i_active, i_powerdown | supply current | 9.8 uA, 0.6 nA |

The thresholds follow from the copies and the conveyor: Ith+ = (icn - offset) / gain_pos and Ith- = -(icp + offset) / gain_neg. Between decisions CMP rests where the copies and the conveyor's output are in triode, and that level rises with the input toward the threshold. A decision charges CMP from there to the trip, so its time is t = Cp dV / di after the conveyor's delay, with di the net current of the input and the copy. Power-down forces OUT low. After release, CMP is clamped to VSS and OUT held low for the hold time. The model holds at the Iref of its parameter file. It does not model mismatch, noise or the supply's own dependence, and it takes its resting levels and output delay at the step bench's input of +/-2 Iref.

MODEL_RECORDS

## Layout

| cell | size | area |
|---|---|---|
| lishyst_bank | 33.9 x 139.1 um | 4709 um2 |
| lishyst_core | 52.3 x 23.1 um | 1209 um2 |

The bank holds the reference diode, the two threshold copies and their cascodes in one NMOS and one PMOS common-centroid array with dummies at both ends. In the core the switch and steering pairs stand in mirrored columns, and CMP is one short Metal3 track. Both cells pass DRC with zero errors and match their schematics in LVS (run CI). The conveyor and the output block are not drawn yet, so the macro's outline is not final.

| lishyst_bank | lishyst_core |
|---|---|
| ![lishyst_bank](lishyst_bank.png) | ![lishyst_core](lishyst_core.png) |

## Integration

**Reference.** Source Iref into IREF from a current source. At Iref = 1 uA the pin sits at 0.54 V at tt, 0.67 V at slow and 0.40 V at fast (operating point of the model bench's block deck), so at 1.08 V the source has about 0.4 V of room. The pin feeds the bank's stacked NMOS diodes through a transmission gate. In power-down the gate isolates the pin, so a source that stays on drives IREF toward VDD. Switch the reference off together with PD, as the power-down figure assumes.

**Input.** Drive IN from a current source. The verified case is a source of 10 MOhm with 1 pF. IN sits near 0.32 V (tt) at zero input. In power-down a positive input is sunk to VSS and a negative one is drawn through a diode, so IN stays above -0.3 V at -2 uA.

**Power-down timing.** Raise PD to power down. OUT falls within a few tens of ns. On release, OUT is held low while an internal timer runs (0.73 to 1.23 us over the corners, model bench), and then follows the input. A PD pulse of 100 ns is enough to reset the timer (CI, review configuration). Allow 2 us after release before you rely on OUT.

**Sampling OUT.** OUT is asynchronous. Sample it with a flop clocked at least 300 ns after the input can have crossed a threshold, for example mid-bit at bit times above 600 ns. The verified load is the D input of one sg13g2_dfrbp_1 with its clock held low between samples.

## Known limits

- The locked stretch rows are missed: the step takes up to 268 ns against 150 ns, and the mismatch error reaches 7.9 % and 10.0 % against 6 % (run CI).
- The project's own step aim of 250 ns is missed at fast and at several crossings, up to 280 ns.
- The conveyor and the output block are simulated from their schematics with estimated wire loads.
