# Bias settling at wake-up

After the cascodes grew to 8/2 and the PC branch fell to Iref/4, wake_hold failed at tt and fast (OUT rose to VDD at a 0.8 uA input). In the waveforms PG dipped to 0.19 V at the release and was still 0.15 V short of its final value when HOLD fell. PC, parked at VDD in power-down, needed several microseconds to come down through 1.7 pF of cascode gates at 0.25 uA. Until it did, the PG diode's cascode was off and the NMOS copy pulled PG low, so every PMOS copy ran strong.

The fix returns every cascode to 4/1, a quarter of the gate area, and the PC branch to Iref/2. The bank now settles within the hold at every corner, and wake_hold reads 0.002 % of VDD or less at tt, slow and fast (schematic, `make test`).
