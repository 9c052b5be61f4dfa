# Wake timer and strong inputs

The wake timer was first charged by a copy at the end of the conveyor's negative path (TIMER). With a positive input that path carries only the translinear remainder, so the timer slows as the input grows. With that timer a 2 uA input was still held low 8 us after the release at tt and slow, and a 1.2 uA input took 6.3 us at slow (schematic, wake deck).

HOLD is now timed by a replica of the negative path inside lishyst_output (common-gate bias, MPd, NMOS fold), at a constant 0.225 Iref and with the gate area of each conveyor node. It cannot settle before the real path does at a 0.8 uA input, and its delay does not depend on the input. The conveyor lost its TIMER copy and port. The replica stops once HOLD falls, and every replica node is parked in power-down and after the release. The review row wake_rise_strong_time holds the 2 us limit at 2 uA.
