* lishyst supply_levels: supply current with the input held at -2 Iref, zero and +2 Iref

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Iref vdd iref {iref}

* input: Norton source of 10 MOhm and 1 pF, returned to the zero-input IN voltage
* Hold -2 Iref, zero, +2 Iref and zero for 8 us each, so OUT is low in the first two and high in the last two.
.param ilevel={2*iref}
Vret ret 0 0.3
Iin ret src PWL(0 0 1u 0 1.01u {-ilevel} 9u {-ilevel} 9.01u 0 17u 0 17.01u {ilevel} 25u {ilevel} 25.01u 0 33u 0)
Rsrc src ret 10meg
Csrc src ret 1p
Vsense src in 0

Xdut vdd 0 in iref pd out lishyst

* flop as the OUT load, clock held low
Vclk clk 0 0
Xflop q qn clk out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(in) v(out) v(vdd) i(Vdd) i(Vsense) @iin[current]

* find the zero-input IN voltage and return the source there
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

tran 2n 33u

* waveforms for the averages
set wr_singlescale
set wr_vecnames
wrdata supply_levels.dat v(vdd) v(out) i(Vdd) i(Vsense) @iin[current]
.endc
