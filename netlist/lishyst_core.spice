* lishyst steering comparator core

.subckt lishyst_core VDD VSS PD CMP BUF SW SWB HOLD ICN ICP NG NC PG PC

* power-down inverter
XMpdi PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMndi PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* NMOS switch into CMP and steering device to VDD
* 0.5 um length for its lower threshold, since the gate sees only VDD - CMP
* no wider, because its gate current in power-down is about 3.5 nA/um2 at 85 C
XMNS ICN SW CMP VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNT ts SWB ICN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNTX ts PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS switch into CMP and steering device to VSS
* ICP rises as far as the switch needs, so even 3/0.5 keeps the PMOS copy flat at every corner.
* At 3/8 of the first width it takes 2.5 um2 of gate off SW, which speeds both edges.
XMPS ICP SW CMP VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPT VSS SWB ICP VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CMP clamps
* Each clamp is one finger of a diode that hangs from TRIP, so it passes the diode's finger current at the trip.
* At 0.02 to 0.04 nA a finger each stays flat to 1 % of Iref within 0.1 V of the trip, and at 3 uA each holds
* CMP 0.3 to 0.45 V from it. cl is cut during the hold, so that the NMOS clamp does not fight the hold clamp.
XMNCL cl LOWER CMP VSS sg13_lv_nmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPCX cl HOLD VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPCU VSS UPPER CMP VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold clamp
* 0.5 um, because at 0.13 um the slow wake-up run stops on a timestep too small at the release
XMNH CMP HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NMOS follower, sink at half the unit's W/L
XMNF VDD CMP f1 VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNFB f1 NG sf VSS sg13_lv_nmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNFX sf PDB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS follower in its own well, half-unit source
* same W/L as the NMOS follower, so the two gate-source drops track over corners
XMPF VSS f1 BUF BUF sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPFB BUF PG tf VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPFX tf PD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trip replica
* Followers at an eighth of their current and inv1 at a sixteenth, with TRIP fed back to the follower
* input, so the loop settles where the replica of inv1 switches. lishyst_output's inv1 sets these sizes.
* The PMOS follower's source is 0.45/4 rather than 0.25/4, which cancels the shift of the low-current NMOS follower.
XMNFR VDD TRIP f1r VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNFRB f1r NG sfr VSS sg13_lv_nmos w=0.375u l=20u as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMNFRX sfr PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPFR VSS f1r bufr bufr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPFRB bufr PG tfr VDD sg13_lv_pmos w=0.45u l=4u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMPFRX tfr PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPIRX tir PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPIR TRIP bufr tir VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNIR TRIP bufr VSS VSS sg13_lv_nmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNTP TRIP PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* At a release TRIP first rises to VDD while bufr charges at 0.15 uA, and would still be high when HOLD falls at
* fast. This follower charges bufr while TRIP is above it, and it is off once the loop settles with TRIP below bufr.
XMNTC tfr TRIP bufr VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* UPPER diode, 120 fingers below TRIP
* seven 0.15/20 NMOS in series sink about 5 nA at 1 uA
XMPUD TRIP UPPER UPPER VDD sg13_lv_pmos w=120u l=0.3u ng=120 as=40.8p ad=40.8p ps=240.68u pd=240.68u
XMNUB1 UPPER NG u1 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNUB2 u1 NG u2 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNUB3 u2 NG u3 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNUB4 u3 NG u4 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNUB5 u4 NG u5 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNUB6 u5 NG u6 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNUB7 u6 NG u7 VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNUX u7 PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNUP UPPER PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* LOWER diode, 100 fingers above TRIP
* four 0.15/30 PMOS in series source about 1.7 nA at 1 uA
* At ff and 85 C the diode's gate-source voltage is near zero, so LOWER rests on TRIP there.
XMNLD LOWER LOWER TRIP VSS sg13_lv_nmos w=30u l=0.2u ng=100 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMPLX l0 PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPLB1 l1 PG l0 VDD sg13_lv_pmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPLB2 l2 PG l1 VDD sg13_lv_pmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPLB3 l3 PG l2 VDD sg13_lv_pmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPLB4 LOWER PG l3 VDD sg13_lv_pmos w=0.15u l=30u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNLP LOWER PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* LOWER boost during the hold
* About 50 nA charges LOWER within the hold, because 1.7 nA would take tens of us after every power-down.
XMPHI HOLDB HOLD VDD VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNHI HOLDB HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPLK lk PG l0 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPLS LOWER HOLDB lk VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
C1 CMP VSS 15f
C2 ICN VSS 5f
C3 ICP VSS 5f
C4 f1 VSS 5f
C5 BUF VSS 5f
C6 TRIP VSS 10f
C7 UPPER VSS 5f
C8 LOWER VSS 5f

.ends
