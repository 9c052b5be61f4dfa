# Operating points and floating nodes

Several benches reach their first operating point only through ngspice's transient fallback. In the first crossings run this happened in the powerdown bench at fs_132_m20 and ss_132_m20, wake_hold at ss_132_m20 and wake_rise at fs_108_m20 and ss_132_m20, where the log reads "source stepping failed" and then "Transient op finished successfully" (`make crossings` on the first cut, schematic).

Two things make the DC problem hard. The slicer at zero input is bistable, because the loop through the switch pair holds either decision. And a few nodes sit between two devices that are both off, so in DC nothing defines their voltage but leakage. Every bench sets the state it measures with a transient before it reads a figure, and no figure is taken from an operating point, so the fallback changes no figure.

The nodes below were found from the node voltages at the end of a transient at tt, as the nodes whose every channel connection is a device with less than 0.25 V of gate drive (scratch deck, schematic).

| block | node | between | why it is harmless |
|---|---|---|---|
| lishyst_conveyor | nx | the power-down cut-off MNNX and the diode MNNP | No gate but MNNP's own sits on it. While the slicer runs, MNNP sees zero or negative gate drive towards IN and carries only leakage, which is what the power-down path must do. |
| lishyst_output | cx, dt, ct, tx | the replica's parked devices and their RUN or RUNB cut-offs | No gate connects to them. The replica stops after the release, and each node is pulled to its rail or to the next replica node when RUN rises at the next release. |
| lishyst_output | e1 | the two series PMOS of the RUN gate | It is the inner node of a NOR stack with both inputs high, as in any static gate. |

In power-down the nodes between each PD cut-off and the mirror device that it cuts also float (the sources and cascode nodes s0 to s3, n0 to n3, t1 to t3, p1 and p2 in the bank, and q1, tq, VB, Y, dd, a1, a1c, a1x, a2, f2s, s2f, o2s and s2 in the conveyor, ts, f1, sf and tf in the core, m1, rs, rc and r1 in the output block). The mirror gates are parked at their rails, so none of these nodes can turn a device on, and the powerdown bench measures the current with them in whatever state the transient leaves. At the release each is pulled to its bias point within the wake-up hold, which wake_hold and wake_rise show at every corner.

## Sweeps and ramps through a flip

With the four blocks extracted, two runs stopped where the slicer flips, and ngspice named the node pd each time. The DC sweep of ramp_lag at tt and Iref = 0.5 uA failed at the point just past Ith- on the down sweep, after gmin stepping, source stepping and the transient fallback had all failed. The thresholds ramp at fs, 1.08 V, -20 C and 4 uA stopped at 309.7 us with a timestep of 6e-19 s (`signoff run` of the slicer and review configurations on the merged macro). Neither had failed with the conveyor and output block on their schematics, and both are numerical. The ramp_lag sweeps now run with gmin at 1e-10 S, which moves no DC threshold by more than 0.01 nA at tt, slow and fast, and the thresholds ramp runs with trtol at 0.05 instead of 0.1, which moves no threshold by more than 0.002 % of Iref at tt, slow and fast and costs no run time. Both runs then complete (build/signoff runs of the two benches at those points).

The 200-sample mismatch run at fast then stopped on the operating point at -2 Iref at four samples (74, 102, 119 and 152), after every fallback and with the same trouble node. A shunt of 100 GOhm in place of 1 TOhm let those four through but stopped two others (22 and 105), and 10 GOhm with a nodeset on OUT still stopped sample 152, so the shunt only moved the failures about. The thresholds deck therefore no longer solves an operating point at -2 Iref. The ramp starts from the zero-input operating point, which converged at every sample, falls to -2 Iref within 0.2 us, and the waveform is recorded from 2 us, once OUT has settled low (at zero input OUT rests high at fast). All six samples then finish the ramp and give both thresholds (each sample's own deck run again), and the nominal thresholds at tt, slow and fast and at fs, 1.08 V, -20 C and 4 uA agree with the earlier deck within 0.0001 % of Iref.

With that start the nominal ramp at slow and 4 uA stopped at a flip at 301 us, with a timestep of 6e-19 s, and ngspice again named pd. In every failure of this section pd was the node named, and pd is the one node that the benches drive through 1 kOhm without ever moving it here. With PD tied to its 0 V source the run completes and reads the same thresholds within 0.001 % of Iref (a copy of the deck with pd tied, and one with vntol at 10 uV, which also completes). The thresholds deck now ties PD to its source, since PD never moves in it.

