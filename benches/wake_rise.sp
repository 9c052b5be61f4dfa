* lishyst wake-up at 1.2 uA input

.param iwake = 1.2u

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}

* power-down and reference, released together at 1 us
* The two op runs take each source's dc value (active, zero input), and the transient starts from
* its PWL value (power-down, no reference, the input already present).
Vpd pdsrc 0 dc 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pdsrc pd 1k
Iref vdd iref dc {iref} PWL(0 0 1u 0 1.001u {iref})

* input: Norton source of 10 MOhm and 1 pF, returned to the zero-input IN voltage
Vret ret 0 0.3
Iin ret src dc 0 PWL(0 {iwake} 1u {iwake})
Rsrc src ret 10meg
Csrc src ret 1p
Vsense src in 0

Xdut vdd 0 in iref pd out lishyst

* flop load, clock parked low
Xflop q qn 0 out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vdd) v(pd) v(out) v(in) v(xdut.xout.rel)

* find the zero-input IN voltage and return the source there
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

tran 2n 8u

* release to the wake timer's trip, which ends the hold
let half = v(vdd)[0] / 2
meas tran release_s when v(pd)=$&half fall=1
meas tran trip_s when v(xdut.xout.rel)=$&half rise=1
let timer_us = (trip_s - release_s) * 1e6
echo "timer_us = $&timer_us"

* waveforms for the rising edges
set wr_singlescale
set wr_vecnames
wrdata wake_rise.dat v(vdd) v(pd) v(out)
.endc
