# Tie distance and wide-metal spacing on the drawn cells

The drawn cells pass the kit's KLayout deck, which only says whether a rule holds. measure/rules.py reads each cell's GDS and gives two of those rules as figures, so that you can see the margin. It runs as the bench rules of signoff/lishyst_bank.toml and signoff/lishyst_core.toml, and it checks that the extracted netlist that signoff hands it holds a subcircuit named as the GDS top cell.

| figure | definition | kit rule |
|---|---|---|
| lub_um | largest distance from any point of N+ Activ outside NWell to the nearest substrate tie (P+ Activ outside NWell, gates excluded) | LU.b, at most 20 um |
| wide_space_ratio | smallest space beside wide metal over its parallel run, divided by the rule that applies | M1.e, M1.f, Mn.e, Mn.f, TM2.bR |
| wide_pieces | wide-metal shapes found; with none, no ratio is printed and the row fails as missing | |

The tie distance is found by growing the ties with a 256-sided polygon inside a circle and bisecting the radius to 1 nm until the N+ is covered, so it reads high by at most 1 nm and 0.008 %. An octagon would read up to 8 % off.

## Results

From the CI run, with both cells built by `make layout`:

| cell | lub_um | wide_space_ratio | worst wide-metal space |
|---|---|---|---|
| lishyst_bank | 16.4 | 1.11 | Metal1, 0.245 um against 0.22 um |
| lishyst_core | 7.5 | 2.71 | Metal2, 0.65 um against 0.24 um |

## Metal1 beside a short run

The measurement applies the 0.22 um Metal1 space only beside a parallel run above 1 um, as the kit's M1.e does. Without the run, the core reads 0.200 um at one 0.14 um run where a wire meets a ring corner (ratio 0.91). The plain Metal1 space of 0.18 um (M1.b) covers that place, and the kit's deck passes it.
