* lishyst step stimulus: -2 to +2 uA and back into an sg13g2_dfrbp_1

.include sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Iref vdd iref {iref}

* input: Norton source of 10 MOhm and 1 pF, returned to the zero-input IN voltage
* Start at zero for the operating points, settle low at -2 uA, then step up and down with 10 ns edges.
Vret ret 0 0.3
Iin ret src PWL(0 0 1u 0 1.01u -2u 6u -2u 6.01u 2u 11u 2u 11.01u -2u 16u -2u)
Rsrc src ret 10meg
Csrc src ret 1p
Vsense src in 0

Xdut vdd 0 in iref pd out lishyst

* flop as the OUT load, clock held low
Vclk clk 0 0
Xflop q qn clk out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(in) v(out) v(vdd) @iin[current]

* find the zero-input IN voltage and return the source there
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

tran 1n 16u

* waveforms for the delays
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vdd) v(out) @iin[current]
.endc
