* lishyst core: CMP decision time from a net +/-1 uA step to BUF at VDD/2

.include ../netlist/lishyst_core.spice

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

* threshold copies of the bank
Iicn icn 0 {iref}
Iicp 0 icp {iref}

* inv1 and inv2 of the output block, with REL as the inverse of HOLD
XMP1A sw buf vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP1B sw rel vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1A sw buf m1 0 sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1B m1 rel 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2A swb sw vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2A swb sw 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HOLD high for the first microsecond, then released
Vhold hold 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
Vrel rel 0 PWL(0 0 1u 0 1.01u {vdd})

* CMP input in uA: -2, then +2 at 3 us and -2 at 6 us with 10 ns edges
* With the switch's Iref against it, the net current into CMP steps to +1 uA and to -1 uA.
* The source loses its current within about 0.1 V of either rail, as the conveyor's output does,
* so CMP rests where the clamps hold it and never passes a rail.
Vcmp ctl 0 PWL(0 0 0.5u 0 0.51u -2 3u -2 3.01u 2 6u 2 6.01u -2 9u -2)
Bcmp 0 cmp I = 1e-6 * v(ctl) * (v(ctl) > 0 ? tanh(max(v(vdd) - v(cmp), 0) / 0.1) : tanh(max(v(cmp), 0) / 0.1))

Xdut vdd 0 pd cmp buf sw swb hold icn icp ng nc pg pc lishyst_core

.control
set num_threads=1
save v(vdd) v(buf) v(cmp) v(ctl)
tran 1n 9u

* waveforms for the delays
set wr_singlescale
set wr_vecnames
wrdata core.dat v(vdd) v(buf) v(cmp) v(ctl)
.endc
