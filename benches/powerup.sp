* lishyst power-up with the supply and reference ramped from zero

.param iwake = 0.8u
* PD follows VDD through the ramp and falls at 15 us, and pdup = 0 holds it low throughout
.param pdup = 1

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* supplies, ramped from zero over 10 us
* The two op runs take each source's dc value (powered, active, zero input), and the transient
* starts from its PWL value (no supply, no reference, the input already present).
Vdd vdd 0 dc {vdd} PWL(0 0 10u {vdd})
Vflop vflop 0 dc {vdd} PWL(0 0 10u {vdd})

* power-down and reference
Vpd pdsrc 0 dc 0 PWL(0 0 10u {pdup * vdd} 15u {pdup * vdd} 15.001u 0)
Rpd pdsrc pd 1k
Iref vdd iref dc {iref} PWL(0 0 10u {iref})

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
save v(vdd) v(pd) v(out) v(in)

* find the zero-input IN voltage and return the source there
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

tran 2n 21u

* waveforms for the peaks and the rising edges
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vdd) v(pd) v(out)
.endc
