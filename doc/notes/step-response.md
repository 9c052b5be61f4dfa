# Step response and the CMP clamps

The first cut took 453 ns to rise and 374 ns to fall at tt (schematic, scratch step deck with the bench's source). Two causes were found in the waveforms.

- CMP ran to a rail after each decision. The NMOS copy and its cascode fell into deep triode, so the next decision first had to recharge their inner nodes through CMP. CMP then crept from 0 V to the trip.
- With Iq at Iref/2 the fold nodes of the conveyor idled near 0.12 uA, and each needed about 200 ns to follow the input.

The fix has three parts. Clamps at CMP (XMNCL gated by NC, XMNCM gated by PG, XMPCL gated by PC) keep CMP 0.2 to 0.4 V from the trip. Iq rose to Iref, within the supply budget, and the conveyor's TIMER copy left the NMOS fold node. At the end of this work the step bench gives 238/227 ns at tt, 201/211 ns at slow and 267/251 ns at fast (rise/fall, schematic, `make test`).

The clamps must stay out of the comparison. A clamp that passes 1 % of Iref within 0.1 V of the trip moves the threshold and narrows the CMP window. So all three are long and narrow, and the review row trip_margin measures the window with the clamps in it.
