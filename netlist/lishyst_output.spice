* lishyst output stage and wake timer

.subckt lishyst_output VDD VSS PD BUF SW SWB HOLD OUT TIMER

* inv1, gated by the released hold
* strong PMOS and a long NMOS put the trip near 0.6 VDD and keep BUF's low level (about 0.4 V) from drawing current
XMP1A SW BUF VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1B SW REL VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1A SW BUF m1 VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1B m1 REL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* inv2 for the core's steering devices
XMP2A SWB SW VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2A SWB SW VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* inv2 for the output pin
XMP2B OUT SW VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2B OUT SW VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* timer mirror from the conveyor's TIMER sink
* the diode branch opens once the hold is released, so the timer draws nothing while listening
XMPTX t1 PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPTR t2 REL t1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPTD TIMER TIMER t2 VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPTC VT TIMER t3 VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPTY t3 PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* timer capacitor, 20 x 20 um MIM, about 0.6 pF
XCT VT VSS cap_cmim w=20u l=20u
* reset in power-down
XMNTR VT PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* timer trip, long devices to limit crossover current on the slow ramp
XMPT1 X1 VT VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNT1 X1 VT VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* released hold, REL = NOR(X1, PD)
XMPR1 r1 X1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPR2 REL PD r1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNR1 REL X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR2 REL PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HOLD
XMPH HOLD REL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNH HOLD REL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
C1 SW VSS 5f
C2 SWB VSS 5f
C3 OUT VSS 10f
C4 TIMER VSS 5f
C5 REL VSS 5f
C6 HOLD VSS 5f

.ends
