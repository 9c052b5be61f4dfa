* lishyst output stage and wake timer

.subckt lishyst_output VDD VSS PD BUF SW SWB HOLD OUT PG PC

* inv1, gated by the released hold
* the strong PMOS and weak long NMOS put the trip near 0.65 VDD, so CMP trips inside its window at every corner
* The PMOS is 6/0.5 rather than 8/1, because BUF rises on the follower's half-unit source and its gate area
* sets that edge. The higher W/L also lifts the trip toward the middle of the window at fs.
* the 0.15/4 NMOS also limits the current drawn while BUF rests near 0.5 V in the low state
XMP1A SW BUF VDD VDD sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP1B SW REL VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1A SW BUF m1 VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1B m1 REL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* inv2 for the core's steering devices
XMP2A SWB SW VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2A SWB SW VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* inv2 for the output pin
* PMOS at 0.3 um, because at 0.13 um it leaks 4 nA/um at 85 C with OUT held low in power-down
XMP2B OUT SW VDD VDD sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2B OUT SW VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down inverter
* minimum logic, it drives two small gates
XMpdi PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMndi PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wake timer
* HOLD is timed by a replica of the conveyor's negative path (common-gate bias, MPd, NMOS fold) at a
* constant 0.225 Iref, below the 0.5 to 0.6 Iref that path carries at a 0.8 uA input. Every replica node
* carries the gate area of its conveyor node, so HOLD cannot fall before the real path conducts,
* and the delay does not grow with the input as it would with a copy of the real path.

* common-gate bias replica
* 0.9/4 against the bank's 4/4 PMOS unit sets 0.225 Iref
XMPR rs PG VDD VDD sg13_lv_pmos w=0.9u l=4u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* same width as its copy, 1 um is enough for a cascode
XMPRC rc PC rs VDD sg13_lv_pmos w=0.9u l=1u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* The cut-off sits on the drain side, so that stopping the replica at the release kicks PG and PC the least.
XMPRX VBR RUNB rc VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same sizes as the conveyor's Mcn and MNd, twice its replica MNCR and MNDR
XMNCR VBR VBR YR VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNDR YR YR VSS VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* gate area of the conveyor's MNc1C at its earlier 12 um, whose source also sits near Y
* MNc1C has been 8 um since the bank's units grew, and the timer was not resized.
XMNCL YR VBR YR VSS sg13_lv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* common-gate copy into the MPd replica
* The later stages take no cascode from PC or NC, because their cut-offs would kick those rails at the release.
* same size as Mcn
XMNcnR ddr VBR cx VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cut-off, as wide as the conveyor's, so it drops a few mV
XMNcnX cx RUN YR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as MPd
XMPdR ddr ddr dt VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same size as the conveyor's MPdX
XMPdX dt RUNB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS copy into the fold diode replica
* same size as MPc2, and its cut-off as MPc2X
XMPc2R A2R ddr ct VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPc2X ct RUNB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same size as MNf2
XMNf2R A2R A2R VSS VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* last copy pulls VT down
* same size as MNo2, so it carries the replica current and stands in for MNo2's gate area
XMNt VT A2R tx VSS sg13_lv_nmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* cut-off as in the conveyor's copies
XMNtX tx RUN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* timer capacitor, PMOS gate with source, drain and well on VDD
* It sits between VT and VDD, so VT starts at VDD with no charge on it and follows supply steps together with
* the trip gate's source. Its capacitance is small until VT is a threshold below VDD, so it was sized on the
* hold time over VT's swing, not on its oxide. At 5/4 it holds as long as the 75 fF MIM it replaces at slow
* and up to 0.07 us longer at tt and fast.
XCT VDD VT VDD VDD sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* discharge switch, 1 um resets about 0.1 pF well inside a 100 ns power-down
XMPTR VT PDB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica parked while it is not running
* Every replica node is parked in power-down, so that even a short power-down gives the full delay at the next
* release, and after the release, so that no replica node floats while the slicer listens.
* 0.5 um switches settle their nodes within 100 ns
XMNPV VBR RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNPY YR RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPD ddr RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNPA A2R RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trip, REL = NOR(VT, PD)
* a strong PMOS stack against a weak long NMOS trips high, so VT needs a short swing
XMPR1 r1 VT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.3 um on the PD device, because the stack is off with VDD across it in power-down and a 0.13 um PMOS
* leaks 4 nA/um there at 85 C, against 0.5 nA/um at 0.3 um
XMPR2 REL PD r1 VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 um rather than 2 um, since its gate sits at VDD over REL held low through the power-down
* (about 8 nA/um2 at a 0.15 um width and 85 C); its later trip costs under 1 ns of wake-up at slow
XMNR1 REL VT VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* minimum, it only holds REL low in power-down
XMNR2 REL PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch the trip until the next power-down
* Minimum length, because it is off with VT at VDD in power-down. The kit's short NMOS has the higher
* threshold, so it leaks 1.9 nA/um at 85 C against 5.4 nA/um at 0.2 um and 13 nA/um at 0.5 um.
XMNK VT REL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* replica enable, RUN = NOR(REL, PD), and its inverse
* RUN is low in power-down, so its cut-offs are the replica's power-down cut-offs too.
* minimum logic, the cut-off gates are its only load
XMPE1 e1 REL VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.3 um, off with VDD across it in power-down
XMPE2 RUN PD e1 VDD sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNE1 RUN REL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNE2 RUN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPEB RUNB RUN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum length, off with RUNB at VDD in power-down
XMNEB RUNB RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HOLD = RUN, high from the release to the trip
* HOLD is low in power-down, so that the core's NMOS clamps lift CMP and ICN toward VDD. The switch and the
* PG-gated clamp then see little gate voltage, and the hold clamp none.
* PMOS at 0.3 um, off with VDD across it in power-down; NMOS at minimum length, its gate is at VDD there
XMPH HOLD RUNB VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNH HOLD RUNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends
