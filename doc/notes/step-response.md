# Step response and the CMP clamps

The first cut took 453 ns to rise and 374 ns to fall at tt (schematic, scratch step deck with the bench's source). Two causes were found in the waveforms.

- CMP ran to a rail after each decision. The NMOS copy and its cascode fell into deep triode, so the next decision first had to recharge their inner nodes through CMP. CMP then crept from 0 V to the trip.
- With Iq at Iref/2 the fold nodes of the conveyor idled near 0.12 uA, and each needed about 200 ns to follow the input.

The fix has three parts. Clamps at CMP (XMNCL gated by NC, XMNCM gated by PG, XMPCL gated by PC) keep CMP 0.2 to 0.4 V from the trip. Iq rose to Iref, within the supply budget, and the conveyor's TIMER copy left the NMOS fold node. At the end of this work the step bench gives 238/227 ns at tt, 201/211 ns at slow and 267/251 ns at fast (rise/fall, schematic, `make test`).

The clamps must stay out of the comparison. A clamp that passes 1 % of Iref within 0.1 V of the trip moves the threshold and narrows the CMP window. So all three are long and narrow, and the review row trip_margin measures the window with the clamps in it.

## Clamps referenced to the trip

At fast the step still took 269/254 ns before extraction, and 290 ns at sf, 1.32 V and 85 C (`make crossings` on the first cut, schematic). The waveforms showed X lagging about 100 ns, then CMP slewing about 0.74 V from its low clamp (0.13 V) to the trip (0.87 V) through about 180 fF. The clamps were gated from bias rails (NC, PG and PC), so their levels did not follow the trip, which rises by 0.4 V from slow to fast.

The clamps now hang from a replica of the trip. TRIP is the output of the two followers and inv1, copied at an eighth and a sixteenth of their currents, with TRIP fed back to the replica follower's input, so the loop settles where the replica of inv1 switches. Two wide diodes take their gate voltages from TRIP. UPPER sits one PMOS gate-source drop below it and LOWER one NMOS drop above it, each biased by a long stack at a few nA. The clamp devices are single fingers of those diodes, so at the trip each passes only the diode's finger current (tens of pA) and stays out of the comparison, while a few uA of overdrive is held 0.3 to 0.45 V from the trip. LOWER is boosted during the hold, because its nA bias alone would take tens of microseconds to charge it after every power-down. The PMOS switch went from 8/0.5 to 3/0.5, which takes 5 um2 of gate off SW.

Two attempts were recorded, both on the schematic. The first had the PMOS switch at 4/0.5. The second, kept, has it at 3/0.5, because the first stopped on a timestep too small in the wake-up run at sf, 1.32 V, -20 C.

| run | rise, ns | fall, ns |
|---|---|---|
| before, tt and fast (`signoff sim signoff/lishyst.toml step --corner tt,slow,fast`) | 246 and 274 | 233 and 258 |
| attempt 1, tt and fast (same command) | 214 and 239 | 194 and 230 |
| attempt 1, slowest crossings (`make crossings`) | 264 (ss, 1.08 V, 85 C) | 235 (sf, 1.08 V, 85 C) |
| attempt 2, tt, slow and fast (CI run, `make test`) | 213, 210 and 238 | 190, 172 and 225 |
| attempt 2, slowest crossings (`make crossings`, recorded in doc/runs/crossings.txt) | 263 (ss, 1.08 V, 85 C) | 231 (sf, 1.08 V, 85 C) |

The project's aim of 250 ns is met at tt, slow, fast, sf and fs and at 13 of the 15 crossings. It is missed by the rising step at ss, 1.08 V, 85 C (263 ns) and fs, 1.08 V, 85 C (253 ns). Both are hot crossings at low supply with a slow NMOS, and their cause was not traced further. The 300 ns limit holds everywhere with 37 ns to spare, and the review configuration keeps both crossings as rows.

The replica costs 0.85 uA at tt, so the supply bench reads 11.0 uA against 12 uA. The trip margin is now at least 0.115 V at every crossing (see the note on the CMP trip). The narrow nA-biased nodes made the transient harder for ngspice: with the hold clamp at 0.3/0.13 the slow wake-up run stopped on a timestep too small at the release, and with the PMOS switch at 4/0.5 the wake-up run at sf, 1.32 V, -20 C did the same. The hold clamp stays at 0.3/0.5, and the 3/0.5 switch converges at every corner and crossing.
