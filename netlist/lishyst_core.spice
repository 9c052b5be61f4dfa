* lishyst steering comparator core

.subckt lishyst_core VDD VSS PD CMP BUF SW SWB HOLD ICN ICP NG NC PG PC

* power-down inverter
XMpdi PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMndi PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* NMOS switch into CMP and steering device to VDD
* 0.5 um length for its lower threshold, since the gate sees only VDD - CMP
* CMP and ICN are lifted in power-down, so its gate draws little current there
* The switch is 1 um wide to take capacitance off CMP. XMNT stays at 4 um, because at 2 um Ith+ at fast and
* 0.5 uA rose from 5.0 % to 7.6 % on the schematic.
XMNS ICN SW CMP VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNT ts SWB ICN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTX ts PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS switch into CMP and steering device to VSS
* its gate sees only CMP, about 0.5 V at the slow corner, so it is wide
* At 4 um Ith- at fast and 0.5 uA fell from -4.98 % to -5.07 %, so it keeps 8 um. Its steering device is 4 um.
XMPS ICP SW CMP VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPT VSS SWB ICP VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CMP clamps
* They keep the copies out of deep triode. With the weak sizes below, CMP rests within 0.09 V of VSS or VDD between decisions.
* The NC-gated device sets the low level at slow and the PC-gated one at fast, where the trip is higher.
* All three are long and narrow, so that each passes under 1 % of Iref within 0.1 V of the trip.
* The NMOS clamps are cut during the hold, where they would fight the hold clamp.
* In power-down HOLD is low, and the PC-gated clamp lifts CMP toward VDD.
* W/L 0.15/4, weak, because NC rises with Iref: at 4 uA and 1.08 V a 0.5/2 clamp held CMP within 10 mV of the trip.
XMNCL cl NC CMP VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* On PC, which stands below PG at low Iref, so at 0.5 uA and 85 C its leakage stays 0.1 V below the trip.
* 5 um long, which lifts CMP's resting level where the weak NC-gated clamp left it low: the step up at fast
* takes 261 ns against 286 ns at 12 um.
XMNCM cl PC CMP VSS sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPCX cl HOLD VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* On PG, because PC falls with Iref and brought this clamp to the trip at 4 uA and 85 C.
* 0.6 um wide, so its leakage keeps the window's upper edge 0.1 V above the trip.
XMPCL VSS PG CMP VDD sg13_lv_pmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* hold clamp
* Minimum length, because it is off in power-down, with CMP lifted, and while the slicer runs.
* At 85 C a 0.13 um NMOS leaks 1.9 nA/um, a 0.5 um one 13 nA/um.
XMNH CMP HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NMOS follower, sink at half the unit's W/L
XMNF VDD CMP f1 VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNFB f1 NG sf VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNFX sf PDB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS follower in its own well, half-unit source
* same W/L as the NMOS follower, so the two gate-source drops track over corners
XMPF VSS f1 BUF BUF sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPFB BUF PG tf VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPFX tf PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
