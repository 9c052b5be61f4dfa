* lishyst powerdown: supply leakage with PD high and the reference off

.include ../netlist/lishyst.spice
.include sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Iref vdd iref {iref}

* input: Norton source of 10 MOhm and 1 pF at zero, returned to the zero-input IN voltage
Vret ret 0 0.3
Iin ret src 0
Rsrc src ret 10meg
Csrc src ret 1p
Vsense src in 0

Xdut vdd 0 in iref pd out lishyst

* flop as the OUT load, clock held low
Vclk clk 0 0
Xflop q qn clk out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(in) v(pd) v(vdd) i(Vdd)

* find the zero-input IN voltage with the slicer running
op
let vx = v(in)
alter Vret dc = vx
op
let vx = v(in)
alter Vret dc = vx
echo "in_zero_v = $&vx"

* power down and switch the reference off, then let the leakage settle
let vhigh = v(vdd)
alter Vpd dc = vhigh
alter Iref dc = 0
tran 10n 40u

* waveforms for the average
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(vdd) v(pd) i(Vdd)
.endc
