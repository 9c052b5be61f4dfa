* lishyst output: BUF through VDD/2 to OUT through VDD/2 on the output block alone

.include ../netlist/lishyst_output.spice
.include sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
Vpd pd 0 0

* bias rails from kit diodes at the bank's sizes
Ipg pg 0 {iref}
XMPG pg pg vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Ipc pc 0 {iref/2}
XMPC pc pc vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BUF at its 0.5 V low level while the wake timer releases, then up at 3 us and down at 4 us with 10 ns edges
Vbuf buf 0 PWL(0 0.5 3u 0.5 3.01u {vdd} 4u {vdd} 4.01u 0.5 5u 0.5)

Xdut vdd 0 pd buf sw swb hold out pg pc lishyst_output

* flop as the OUT load, clock held low
Vclk clk 0 0
Xflop q qn clk out vflop vflop 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vdd) v(buf) v(out) v(hold)
tran 0.1n 5u

* waveforms for the delays
set wr_singlescale
set wr_vecnames
wrdata output.dat v(vdd) v(buf) v(out) v(hold)
.endc
