* lishyst class-AB current conveyor

.subckt lishyst_conveyor VDD VSS PD IN CMP NG NC PG PC

* power-down inverter
XMpdi PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMndi PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* replica of MNd and Mcn at half width, sets the common-gate bias VB
* Iq near Iref in the X branch keeps the fold nodes' smallest current near 0.4 Iref, which the 300 ns step needs
* 0.4 Iref here gives Iq = Iref, because Mcn's drain sits 0.2 V above the replica's and its current rises with it
XMPQ q1 PG tq VDD sg13_lv_pmos w=1.6u l=4u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPQC VB PC q1 VDD sg13_lv_pmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPQX tq PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNCR VB VB Y VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDR Y Y VSS VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* X branch, translinear with the replica
* MNd stays connected in power-down, so a positive input still sinks and X is settled at wake-up
XMNd IN IN VSS VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMcn dd VB IN VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MPd is wide to leave Mcn headroom at 1.08 V and -20 C
* its low-voltage cascode gives it the same drain voltage as its copy
* W/L 16, because at 4/1 the cascode ran out of gate drive near 6 uA, Mcn fell into triode and X went below VSS
XMPdC dd PC dds VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPd dds dd t0 VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Cut-off at 0.3 um, because it feeds MPd's gate current in power-down and a 0.13 um PMOS leaks 4 nA/um
* at 85 C against 0.5 nA/um. At 2 um it adds a few mV to the X branch over a 1/0.13.
XMPdX t0 PD VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down path for negative input
* The 20/1 diode holds IN near -0.22 V at 2 uA and -20 C, inside the -0.3 V limit with margin.
* The cut-off keeps it out of the active loop.
XMNNX nx PD VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNNP nx nx IN VSS sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* positive path, NMOS copy of MNd folded into a PMOS diode
XMNc1 a1 IN VSS VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* cascode from VB, a copy of Mcn, holds the copy's drain near X
* Twice Mcn's width centres the two thresholds at slow, where Ith- has the larger spread.
XMNc1C a1c VB a1 VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNc1X a1x PDB a1c VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MPf1's and MPo1's cascodes at W/L 8, so that MPo1 keeps its drain voltage at 4 uA, where it carries up to 1.8 Iref.
* 0.5 um long, so that CMP carries no more drain than at 4/1. The two are equal, because widening only the
* output cascodes (MPo1C and MNo2C) set each output at another drain voltage than its diode branch and moved Ith+
* by -13 % at 0.5 uA and slow.
XMPf1C a1x PC f1s VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPf1 f1s a1x VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPo1 o1s a1x VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPo1C CMP PC o1s VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* negative path, PMOS copy of MPd folded into an NMOS diode
XMPc2 a2s dd t2 VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same cut-off as MPdX
XMPc2X t2 PD VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* equal to MPdC
XMPc2C a2 PC a2s VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* MNf2's and MNo2's cascodes: W/L 8 and equal, as on the positive path. At 8/1 Ith- at 0.5 uA and fast moved from
* -5.0 % to -0.1 %, but the drain on CMP slowed the step up at fast from 281 to 293 ns.
XMNf2C a2 NC f2s VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNf2 f2s a2 s2f VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* source cut-off, matched by the one in MNo2's source
XMNf2X s2f PDB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNo2 o2s a2 s2 VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNo2X s2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNo2C CMP NC o2s VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* keep-alive from dd into X, in its own well
* Placed last, so that the devices above keep their mismatch draws in schematic runs. The extracted cell
* draws in its own device order.
* With Mcn cut off by a positive overload, dd floated up to the cascode's source and took 50 ns to come back.
* This device holds MPd near its +2 uA current instead, and returns that current to X, so both copies see it.
* Gated from VB, because from Y it carried enough at fast and 0.5 uA to move both thresholds by 1.1 % of Iref.
XMPK IN VB dd dd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends
