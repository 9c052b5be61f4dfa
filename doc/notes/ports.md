# Port changes against the plan

- lishyst_conveyor has no TIMER port. The wake timer is timed by a replica inside lishyst_output, because a copy of the real negative path slows down as a positive input grows (see the note on the wake timer).
- lishyst_output takes PG and PC for that replica, and no longer takes TIMER or NG.
- lishyst_bank holds the two cascoded threshold copies and hands their drains to the core as ICN (the NMOS copy, a sink) and ICP (the PMOS copy, a source). The first cut kept them in lishyst_core, so the NMOS copy and the diode MN0 that it copies sat in two cells, and so did the PMOS copy and its diode MP2. A pair split over two drawn cells cannot be common-centroid, and a gradient across the macro would become a threshold error that no simulation shows. In the bank each copy is drawn in one array with its diode. The core keeps the switch pair and the steering devices, which take ICN and ICP.

| block | ports |
|---|---|
| lishyst_bank | VDD VSS IREF PD NG NC PG PC ICN ICP |
| lishyst_conveyor | VDD VSS PD IN CMP NG NC PG PC |
| lishyst_core | VDD VSS PD CMP BUF SW SWB HOLD ICN ICP NG NC PG PC |
| lishyst_output | VDD VSS PD BUF SW SWB HOLD OUT PG PC |

ICN and ICP run between the two cells, so each carries an estimated 5 fF of wire in the bank as well as the 5 fF that the core had on the copies' drains. The move added about 2 ns to the step at tt (240 and 229 ns against 238 and 227 ns, schematic, `signoff sim signoff/lishyst.toml step --corner tt`), and the trip_window bench still reads a margin of 0.190 V at tt and 0.101 V at 4 uA (schematic, `signoff sim signoff/lishyst_review.toml trip_window --corner tt`). The drawn bank replaces the bank's estimate with its extracted wiring, 2.1 fF on ICN and 2.7 fF on ICP (extracted layout, `signoff run signoff/lishyst_bank.toml`).

The README's block diagram shows the ports as built.
