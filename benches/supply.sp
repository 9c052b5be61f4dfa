* lishyst supply: idle current at zero input in each output state

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Iref vdd iref {iref}

* input: Norton source of 10 MOhm and 1 pF, returned to the zero-input IN voltage
* Set OUT low at -2 uA and return to zero, then set it high at +2 uA and return to zero.
Vret ret 0 0.3
Iin ret src PWL(0 0 1u 0 1.01u -2u 3u -2u 3.01u 0 10u 0 10.01u 2u 12u 2u 12.01u 0 19u 0)
Rsrc src ret 10meg
Csrc src ret 1p
Vsense src in 0

Xdut vdd 0 in iref pd out lishyst

* flop as the OUT load, clock held low
Vclk clk 0 0
Xflop q qn clk out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(in) v(out) v(vdd) i(Vdd) @iin[current]

* find the zero-input IN voltage and return the source there
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

tran 2n 19u

* waveforms for the averages
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(vdd) v(out) i(Vdd) @iin[current]
.endc
