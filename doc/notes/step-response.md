# Step response and the CMP clamps

The first cut took 453 ns to rise and 374 ns to fall at tt (schematic, scratch step deck with the bench's source). Two causes were found in the waveforms.

- CMP ran to a rail after each decision. The NMOS copy and its cascode fell into deep triode, so the next decision first had to recharge their inner nodes through CMP. CMP then crept from 0 V to the trip.
- With Iq at Iref/2 the fold nodes of the conveyor idled near 0.12 uA, and each needed about 200 ns to follow the input.

The fix has three parts. Clamps at CMP (XMNCL gated by NC, XMNCM gated by PG, XMPCL gated by PC) keep CMP 0.2 to 0.4 V from the trip. Iq rose to Iref, within the supply budget, and the conveyor's TIMER copy left the NMOS fold node. At the end of this work the step bench gives 238/227 ns at tt, 201/211 ns at slow and 267/251 ns at fast (rise/fall, schematic, `make test`).

The clamps must stay out of the comparison. A clamp that passes 1 % of Iref within 0.1 V of the trip moves the threshold and narrows the CMP window. So all three are long and narrow, and the review row trip_margin measures the window with the clamps in it.

## Clamps referenced to the trip, taken out

At fast the step takes 274/258 ns (rise/fall) before extraction, and 296 ns at sf, 1.32 V, 85 C (`signoff sim signoff/lishyst.toml step --corner tt,slow,fast` and `signoff sim signoff/lishyst_review.toml step --corner sf_132_85`, schematic). The waveforms show X lagging about 100 ns, then CMP slewing about 0.74 V from its low clamp (0.13 V) to the trip (0.87 V) through about 180 fF. The clamps are gated from bias rails (NC, PG and PC), so their levels do not follow the trip, which rises by 0.4 V from slow to fast.

Two attempts hung the clamps from a replica of the trip. TRIP was the output of the two followers and inv1, copied at an eighth and a sixteenth of their currents, with TRIP fed back to the replica follower's input. Two wide diodes took their gate voltages from TRIP, each biased by a long stack at a few nA, and the clamp devices were single fingers of those diodes. The PMOS switch went from 8/0.5 to 4/0.5 in the first attempt and to 3/0.5 in the second.

| run, schematic | rise, ns | fall, ns |
|---|---|---|
| attempt 1, tt and fast (`signoff sim signoff/lishyst.toml step --corner tt,slow,fast`) | 214 and 239 | 194 and 230 |
| attempt 1, slowest crossings (`make crossings`) | 264 (ss, 1.08 V, 85 C) | 235 (sf, 1.08 V, 85 C) |
| attempt 2, tt, slow and fast (CI run on a clean clone) | 213, 210 and 238 | 190, 172 and 225 |
| attempt 2, slowest crossings (`make crossings`) | 263 (ss, 1.08 V, 85 C) | 231 (sf, 1.08 V, 85 C) |

Both met the 250 ns aim at tt, slow and fast, and raised the smallest CMP trip margin over the crossings to 0.115 V. Both were taken out, because ngspice stopped on a timestep too small in the wake-up and short power-down runs at corners that changed with every small change to the netlist or the options (slow with the hold clamp at 0.3/0.13, sf at 1.32 V and -20 C with the switch at 4/0.5, fast and sf in the short power-down run, sf at 1.32 V and 85 C with trtol 3, ff with the passives at wcs at a 2 uA wake-up with trtol 1). The nodes that the diodes' nA biases left nearly undriven are the likely cause. A run that stops gives no figure, so the design could not be signed off with them. The power-down operating point at slow also failed until rshunt was set. A replica of the trip with bias currents near a tenth of Iref would keep the same idea without the undriven nodes, and is the next attempt.

The project's aim of 250 ns is therefore missed at fast (274 ns) and at most crossings, and the 300 ns limit holds with 4 ns to spare at sf, 1.32 V, 85 C. The review configuration keeps that crossing as a row.

## inv1 with a short PMOS

BUF rises on the PMOS follower's half-unit source, and inv1's PMOS gate is most of its load. With XMP1A at 6/0.5 in place of 8/1, the rise at sf, 1.32 V, 85 C fell from 290.2 to 280.2 ns with the bank and core extracted, while XMNCM at 0.15/12 and XMPCL at 0.6/4 were made weaker for the trip margin (see the note on the CMP trip). The slowest fall is 257.1 ns at fs, 1.32 V, 85 C, against 256.5 ns before. Both figures are from `make crossings`.
