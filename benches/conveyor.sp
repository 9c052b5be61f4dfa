* lishyst conveyor: gain error of each path at Iin = +Iref and -Iref, CMP held at 0.6 V

.include ../netlist/lishyst_conveyor.spice

* supplies
Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias rails from kit diodes at the bank's sizes
Inc vdd nc {iref}
XMB nc nc ng 0 sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM0 ng ng 0 0 sg13_lv_nmos w=4.5u l=15u as=1.53p ad=1.53p ps=9.68u pd=9.68u
Ipg pg 0 {iref}
XMPG pg pg vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Ipc pc 0 {iref/2}
XMPC pc pc vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Iin is positive into IN, and I_CMP is positive out of the conveyor into CMP, which is
* the current that flows into Vcmp's plus node. A perfect conveyor gives I_CMP = Iin on
* both paths, so CMP sources at +Iref and sinks at -Iref.
Iin 0 in dc {iref}
Vcmp cmp 0 0.6

Xdut vdd 0 pd in cmp ng nc pg pc lishyst_conveyor

.control
set num_threads=1
save v(in) i(Vcmp)

* positive path
* Each op starts a new plot, so the figures are kept as variables.
op
let iin = @Iin[dc]
let in_v = v(in)
let icmp_ua = i(Vcmp) * 1e6
let gain = 100 * (i(Vcmp) - iin) / iin
let reverse = -iin
set in_pos = "$&in_v"
set icmp_pos = "$&icmp_ua"
set gain_pos = "$&gain"

* negative path
alter Iin dc = $&reverse
op
let iin = @Iin[dc]
let in_v = v(in)
let icmp_ua = i(Vcmp) * 1e6
let gain = 100 * (i(Vcmp) - iin) / iin

echo "in_pos_v = $in_pos"
echo "in_neg_v = $&in_v"
echo "icmp_pos_ua = $icmp_pos"
echo "icmp_neg_ua = $&icmp_ua"
echo "gain_pos_pct = $gain_pos"
echo "gain_neg_pct = $&gain"
.endc

.end
