* lishyst function: 16-bit baseband pattern into an sg13g2_dfrbp_1

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Iref vdd iref {iref}

* input: Norton source of 10 MOhm and 1 pF, returned to the zero-input IN voltage
Vret ret 0 0.3
Iin ret src PWL(0 0 4u 0
+ 4.01u 2u 6u 2u 6.01u -2u 8u -2u 8.01u 2u 10u 2u 12u 2u 12.01u -2u 14u -2u 16u -2u 16.01u 2u 18u 2u 18.01u -2u
+ 20u -2u 20.01u 2u 22u 2u 24u 2u 26u 2u 26.01u -2u 28u -2u 30u -2u 32u -2u 32.01u 2u 34u 2u 34.01u -2u 36u -2u)
Rsrc src ret 10meg
Csrc src ret 1p
Vsense src in 0

Xdut vdd 0 in iref pd out lishyst

* flop clocked mid-bit through 1 kOhm
Vclk clksrc 0 PULSE(0 {vdd} 5u 1n 1n 1u 2u)
Rclk clksrc clk 1k
Xflop q qn clk out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(out) v(q) v(in) v(clk) @iin[current]

* find the zero-input IN voltage and return the source there
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

tran 2n 36u

* waveforms for the bit count
set wr_singlescale
set wr_vecnames
wrdata function.dat v(clk) v(q) @iin[current]
.endc
