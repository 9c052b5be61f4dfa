* lishyst CMP trip against the CMP window

.include sg13g2_stdcell.spice

* supplies and bank
Vdd vdd 0 {vdd}
Vpd pd 0 0
Iref vdd iref {iref}
Xbank vdd 0 iref pd ng nc pg pc icn icp lishyst_bank

* trip, open loop
* CMP comes from a swept source, so inv1 switches through the buffer without regeneration.
Vcmp cmp 0 0
Xcore vdd 0 pd cmp buf sw swb hold icn icp ng nc pg pc lishyst_core
Xout vdd 0 pd buf sw swb hold out pg pc lishyst_output

* NMOS copy into CMP, switch held on
* The cores below give the window of each copy with the clamps in it, so a clamp that leaks near the trip narrows it.
* Each has a bank of its own, because a bank drives one core's switch pair.
Irefn vdd irefn {iref}
Xbankn vdd 0 irefn pd ngn ncn pgn pcn icnn icpn lishyst_bank
Vsn cmp cmpn 0
Vswn swn 0 {vdd}
Vswbn swbn 0 0
Vheld held 0 0
Xcoren vdd 0 pd cmpn bufn swn swbn held icnn icpn ngn ncn pgn pcn lishyst_core

* PMOS copy into CMP, switch held on
Irefp vdd irefp {iref}
Xbankp vdd 0 irefp pd ngp ncp pgp pcp icnp icpp lishyst_bank
Vsp cmp cmpp 0
Vswp swp 0 0
Vswbp swbp 0 {vdd}
Xcorep vdd 0 pd cmpp bufp swp swbp held icnp icpp ngp ncp pgp pcp lishyst_core

* conveyor outputs, each carrying 1.2 Iref
Iinp 0 inp {1.2 * iref}
Vscp cmp cp 0
Xconvp vdd 0 pd inp cp ng nc pg pc lishyst_conveyor
Iinm inm 0 {1.2 * iref}
Vscm cmp cm 0
Xconvm vdd 0 pd inm cm ng nc pg pc lishyst_conveyor

* flop load on OUT
Vflop vflop 0 {vdd}
Xflop q qn 0 out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vdd) v(sw) i(Vsn) i(Vsp) i(Vscp) i(Vscm)

* sweep CMP across the supply
dc Vcmp 0 1.32 2m

set wr_singlescale
set wr_vecnames
wrdata trip_window.dat v(vdd) v(sw) i(Vsn) i(Vsp) i(Vscp) i(Vscm)
.endc
