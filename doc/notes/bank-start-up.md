# Bank start-up state

The first bank derived the NMOS cascode bias NC from a PMOS copy of PG, while PG came from an NMOS copy cascoded by NC. That loop has a second stable state with no current. At the slow corner the operating point settled there (NC at 0.08 V, IREF pin at 3 V, supply 1.0 uA, OUT stuck), and a power-down release at tt with a 5 ns reference edge stayed there for 8 us. Both were seen on the schematic with `signoff sim signoff/lishyst.toml function --corner slow` and a wake-up deck.

The fix stacks a wide diode (MNB0, 10/1) between the IREF input and NG, so NC is the input node itself and no bias depends on a copy of itself. The PMOS cascode bias PC keeps a branch of its own at Iref/2, because a stacked drop on the PMOS side left the PG branch no headroom at 1.08 V (the PMOS copy read 3 % low at slow). No start-up circuit is needed.

The IREF input switch had to become a transmission gate as well. An NMOS alone, with only VDD - NC of gate drive, passed too little near 0.6 V at 1.08 V and -20 C, and the pin rose above VDD.
