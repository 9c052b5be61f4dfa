* lishyst decision time from rest at a given overdrive

* final input in units of Iref, signed: 1.1 is a step from rest to +1.1 Iref with OUT low
.param level = 1.1

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* timing
* The hold after the step grows as the overdrive shrinks, since CMP then slews on the overdrive alone.
.param set = {level > 0 ? -2 * iref : 2 * iref}
.param overdrive = {abs(level) - 1}
.param hold = {2u + 0.4u / max(overdrive, 0.02)}
.param t1 = 1u
.param t2 = 3u
.param t3 = 6u
.csparam stop = {t3 + hold}

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Iref vdd iref {iref}

* input: Norton source of 10 MOhm and 1 pF, returned to the zero-input IN voltage
* Set the opposite state at 2 Iref, rest at zero for 3 us, then step to the level with a 10 ns edge.
Vret ret 0 0.3
Iin ret src dc 0 PWL(0 0 {t1} 0 {t1 + 10n} {set} {t2} {set} {t2 + 10n} 0 {t3} 0 {t3 + 10n} {level * iref})
Rsrc src ret 10meg
Csrc src ret 1p
Vsense src in 0

Xdut vdd 0 in iref pd out lishyst

* flop load, clock parked low
Vclk clk 0 0
Xflop q qn clk out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vdd) v(in) v(out) @iin[current]

* return the source to the zero-input IN voltage
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

tran 2n $&stop
set wr_singlescale
set wr_vecnames
wrdata decision.dat v(vdd) v(out) @iin[current]
.endc
