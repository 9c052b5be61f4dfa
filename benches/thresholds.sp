* lishyst thresholds: slow ramps through Ith+ and Ith-

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* ramp timing
* The slow rate scales with Iref squared, so the lag stays the same share of Iref.
.param rate = {4e-4 * (iref / 1e-6) * (iref / 1e-6)}
.param slow = {0.3 * iref / rate}
.param fast = 5u
.param t1 = 2u
.param t2 = {t1 + fast}
.param t3 = {t2 + slow}
.param t4 = {t3 + fast}
.param t5 = {t4 + 2u}
.param t6 = {t5 + fast}
.param t7 = {t6 + slow}
.param t8 = {t7 + fast}
.param t9 = {t8 + 2u}
.csparam start = {t1}
.csparam stop = {t9}

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
* PD is held by the source itself, because through 1 kOhm ngspice stopped at flips of the ramp with
* a timestep too small and named pd as the trouble node. PD never moves in this bench.
Vpd pd 0 0
Iref vdd iref {iref}

* input ramp, -2 Iref up to +2 Iref and back, slow within 15 % of each threshold
* The ramp starts from the zero-input operating point, where OUT can rest either way, falls to -2 Iref
* within 0.2 us and is recorded from t1, once OUT has settled low. An operating point solved at -2 Iref
* failed at several mismatch samples at fast.
Vret ret 0 0.3
Iin ret src dc 0 PWL(0 0 0.2u {-2*iref} {t1} {-2*iref} {t2} {0.85*iref} {t3} {1.15*iref} {t4} {2*iref}
+ {t5} {2*iref} {t6} {-0.85*iref} {t7} {-1.15*iref} {t8} {-2*iref} {t9} {-2*iref})
Rsrc src ret 10meg
Csrc src ret 1p
Vsense src in 0

Xdut vdd 0 in iref pd out lishyst

* flop load, clock parked low
Vclk clk 0 0
Xflop q qn clk out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vdd) v(in) v(out) i(Vsense)
set wr_singlescale
set wr_vecnames

* return the source to the zero-input IN voltage
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

* run the ramp from the low state
* A large step into the regeneration can leave Newton with no way back (timestep too small),
* so the truncation tolerance is tightened to shorten the steps as CMP starts to move. At 0.1 the ramp at
* fs, 1.08 V, -20 C and 4 uA still stopped at a flip once the four blocks were extracted, and 0.05 moves no
* threshold by more than 0.002 % of Iref. The 1 TOhm shunt on every node (1 pA at 1 V) is kept from the
* earlier operating point at -2 Iref.
option trtol=0.05 rshunt=1e12
tran 0.5u $&stop $&start
wrdata thresholds.dat v(vdd) v(out) i(Vsense)
.endc
