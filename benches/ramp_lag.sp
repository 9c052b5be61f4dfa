* lishyst ramp lag: two ramp cycles against DC sweeps

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* ramp timing, as in the thresholds testbench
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
.param t10 = {t9 + fast}
.param t11 = {t10 + slow}
.param t12 = {t11 + fast}
.param t13 = {t12 + 2u}
.param t14 = {t13 + fast}
.param t15 = {t14 + slow}
.param t16 = {t15 + fast}
.param t17 = {t16 + 2u}
.csparam stop = {t17}
.csparam lowest = {-2 * iref}
.csparam span = {4 * iref}
.csparam step = {iref / 1000}

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Iref vdd iref {iref}

* input, two cycles of the thresholds ramp
Vret ret 0 0.3
Iin ret src dc 0 PWL(0 {-2*iref} {t1} {-2*iref} {t2} {0.85*iref} {t3} {1.15*iref} {t4} {2*iref}
+ {t5} {2*iref} {t6} {-0.85*iref} {t7} {-1.15*iref} {t8} {-2*iref} {t9} {-2*iref}
+ {t10} {0.85*iref} {t11} {1.15*iref} {t12} {2*iref} {t13} {2*iref}
+ {t14} {-0.85*iref} {t15} {-1.15*iref} {t16} {-2*iref} {t17} {-2*iref})
* DC sweeps ride on top of the ramp's start value
Isweep ret src dc 0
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

* shunt every node with 10 GOhm and allow 200 iterations a sweep point, for the ramp and the sweeps alike
* Nodes that are cut off after the wake-up release float in DC, and a sweep point that fails on
* them restarts from zero and can land in the wrong state. The shunts move a threshold by under 1 nA.
option rshunt=1e10 itl2=200

* start the ramp from the low state
* A large step into the regeneration can leave Newton with no way back (timestep too small),
* so the truncation tolerance is tightened to shorten the steps as CMP starts to move.
alter Iin dc = $&lowest
option trtol=0.1
tran 0.5u $&stop
wrdata ramp_lag.dat v(vdd) v(out) i(Vsense)

* sweep up for Ith+ and down for Ith-, each point starting from the one before
* Isweep carries the sweep, because a point that falls back to a transient operating point
* takes Iin at its PWL start, and that start matches the DC value set above.
* The points are indexed, because the down sweep runs its own scale backwards.
* Raise gmin for the sweeps, because with the four blocks extracted the point just past Ith- at 0.5 uA and tt
* failed every fallback. It moves no DC threshold by more than 0.01 nA at tt, slow and fast.
option gmin=1e-10
dc Isweep 0 $&span $&step
let point = vector(length(v(out)))
setscale point
wrdata ramp_lag_up.dat v(vdd) v(out) i(Vsense)
dc Isweep $&span 0 -$&step
let point = vector(length(v(out)))
setscale point
wrdata ramp_lag_down.dat v(vdd) v(out) i(Vsense)
.endc
