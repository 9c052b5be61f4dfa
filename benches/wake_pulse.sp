* lishyst wake-up after a 100 ns power-down

.param iwake = 0.8u

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}

* power-down and reference, one 100 ns pulse that closes the listen window at 3 us
Vpd pdsrc 0 PWL(0 0 3u 0 3.001u {vdd} 3.1u {vdd} 3.101u 0)
Rpd pdsrc pd 1k
Iref vdd iref PWL(0 {iref} 3u {iref} 3.001u 0 3.1u 0 3.101u {iref})

* input: Norton source of 10 MOhm and 1 pF, returned to the zero-input IN voltage
* -2 uA, then +2 uA to set OUT high, then the wake input from the start of the pulse
Vret ret 0 0.3
Iin ret src PWL(0 0 0.5u 0 0.51u -2u 1.5u -2u 1.51u 2u 3u 2u 3.001u {iwake})
Rsrc src ret 10meg
Csrc src ret 1p
Vsense src in 0

Xdut vdd 0 in iref pd out lishyst

* flop load, clock parked low
Xflop q qn 0 out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vdd) v(pd) v(out) v(in)

* find the zero-input IN voltage and return the source there
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

tran 2n 10u

* waveforms for the peak
set wr_singlescale
set wr_vecnames
wrdata wake_pulse.dat v(vdd) v(pd) v(out)
.endc
