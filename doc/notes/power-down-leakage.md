# Power-down leakage at the fast corner

The powerdown bench read 127 nA at fast (ff, 1.32 V, 85 C) on the first cut, against the 50 nA limit. Device currents from an operating point in power-down showed three causes.

- The core's NMOS steering branch (VDD, XMNT, XMNS, CMP, hold clamp) had no PD cut-off and carried 66 nA. It now has XMNTX.
- Gates held on through the power-down draw tunnelling current, about 3.5 nA per um2 of NMOS gate at 85 C. The NMOS switch XMNS, the hold clamp and the PG-gated CMP clamp were made smaller.
- A 0.13 um NMOS that is off with VDD across it leaks about 40 nA/um at 85 C, and a 0.13 um PMOS about 4 nA/um. The output block's logic devices that are off in power-down now use 0.2 um NMOS and 0.3 um PMOS.

The bench now reads 46 nA at fast and 2.5 nA at tt (schematic, `make test`). This meets the limit but not the 25 nA design target. The remaining current is spread over a dozen devices of 2 to 5 nA each, most of it gate current into nodes parked at a rail.
