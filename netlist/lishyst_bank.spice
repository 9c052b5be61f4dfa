* lishyst mirror bank

.subckt lishyst_bank VDD VSS IREF PD NG NC PG PC ICN ICP

* power-down inverter
XMpdi PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMndi PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference diode, low-voltage cascode
* 68 um2 unit, since the Ith- spread at slow was 3.1 % with 30 um2; W/L stays 0.3 for the 4 uA window
XMN0 n0 NG s0 VSS sg13_lv_nmos w=4.5u l=15u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNC0 NG NC n0 VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* source cut-off, matched by one in every NMOS copy
XMNX0 s0 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode bias stacked on the diode, so NC needs no branch of its own
* W/L 10 leaves MN0 0.21 to 0.31 V of drain voltage over the corners at 1 uA
XMNB0 NC NC NG VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* input transmission gate, so that PD alone isolates the pin
* an NMOS alone passes too little near 0.6 V at 1.08 V and -20 C
XMNI0 IREF PDB NC VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPI0 IREF PD NC VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS reference diode fed by a unit NMOS copy
* 16 um2 PMOS unit for 1.0 % per stage
XMN2 n2 NG s2 VSS sg13_lv_nmos w=4.5u l=15u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNC2 PG NC n2 VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNX2 s2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC2 PG PC p2 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 p2 PG t2 VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPX2 t2 PD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PC bias, NMOS copy at half the unit's W/L into a narrow PMOS diode
* a stacked drop as on the NMOS side leaves the PG branch no headroom at 1.08 V
* W/L 1/8 at Iref / 2 sets MP2 near 0.15 V of drain voltage, and Iref / 2 settles PC within the wake-up
XMN3 n3 NG s3 VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNC3 PC NC n3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNX3 s3 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB3 PC PC t3 VDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPX3 t3 PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS threshold copy, drain ICN to the core's switch pair
* same unit and cut-off as MN0, drawn in one array with it
XMN1 n1 NG s1 VSS sg13_lv_nmos w=4.5u l=15u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNC1 ICN NC n1 VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNX1 s1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS threshold copy, drain ICP to the core's switch pair
* same unit and cut-off as MP2, drawn in one array with it
XMP1 p1 PG t1 VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC1 ICP PC p1 VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPX1 t1 PD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias rails parked in power-down
XMNP0 NG PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNP1 NC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPP2 PG PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPP3 PC PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends
