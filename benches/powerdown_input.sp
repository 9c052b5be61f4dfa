* lishyst powerdown_input: power-down with a current held at the input

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Iref vdd iref {iref}

* input: Norton source of 10 MOhm and 1 pF, returned to the zero-input IN voltage
* Zero for the operating points, then iin_pd from 1 us, once PD is high.
.param iin_pd=2u
Vret ret 0 0.3
Iin ret src PWL(0 0 1u 0 1.01u {iin_pd})
Rsrc src ret 10meg
Csrc src ret 1p
Vsense src in 0

Xdut vdd 0 in iref pd out lishyst

* flop as the OUT load, clock held low
Vclk clk 0 0
Xflop q qn clk out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(in) v(pd) v(vdd) i(Vdd) @iin[current]

* find the zero-input IN voltage with the slicer running
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

* power down and switch the reference off, then apply the input and let it settle
let vhigh = v(vdd)
alter Vpd dc = vhigh
alter Iref dc = 0
tran 10n 40u

* waveforms for the average and the IN range
set wr_singlescale
set wr_vecnames
wrdata powerdown_input.dat v(vdd) v(pd) v(in) i(Vdd) @iin[current]
.endc
