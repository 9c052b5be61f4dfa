* lishyst model parameters: CMP capacitance and conveyor lag

* supplies
Vdd vdd 0 {vdd}
Vpd pd 0 0

* CMP in the low state at the high input: ramped from its low level to the trip and back
Irefr vdd irefr {iref}
Xbankr vdd 0 irefr pd ngr ncr pgr pcr icnr icpr lishyst_bank
Vretr retr 0 {in_zero}
Iinr retr srcr {i_high}
Rsrcr srcr retr 10meg
Csrcr srcr retr 1p
Xconvr vdd 0 pd srcr cmpr ngr ncr pgr pcr lishyst_conveyor
Vcmpr cmpr 0 PWL(0 {v_low} 1u {v_low} {1u + ramp} {v_trip} 2u {v_trip} {2u + ramp} {v_low} 4u {v_low})
Vswr swr 0 {vdd}
Vswbr swbr 0 0
Vholdr holdr 0 0
Xcorer vdd 0 pd cmpr bufr swr swbr holdr icnr icpr ngr ncr pgr pcr lishyst_core

* CMP in the high state at the low input: ramped from its high level to the trip and back
Ireff vdd ireff {iref}
Xbankf vdd 0 ireff pd ngf ncf pgf pcf icnf icpf lishyst_bank
Vretf retf 0 {in_zero}
Iinf retf srcf {i_low}
Rsrcf srcf retf 10meg
Csrcf srcf retf 1p
Xconvf vdd 0 pd srcf cmpf ngf ncf pgf pcf lishyst_conveyor
Vcmpf cmpf 0 PWL(0 {v_high} 1u {v_high} {1u + ramp} {v_trip} 2u {v_trip} {2u + ramp} {v_high} 4u {v_high})
Vswf swf 0 0
Vswbf swbf 0 {vdd}
Vholdf holdf 0 0
Xcoref vdd 0 pd cmpf buff swf swbf holdf icnf icpf ngf ncf pgf pcf lishyst_core

* conveyor alone into a source at the trip, stepped as the step bench steps its input
Irefl vdd irefl {iref}
Xbankl vdd 0 irefl pd ngl ncl pgl pcl icnl icpl lishyst_bank
Vretl retl 0 {in_zero}
Iinl retl srcl PWL(0 {i_low} 1u {i_low} {1u + edge} {i_high} 3u {i_high} {3u + edge} {i_low} 5u {i_low})
Rsrcl srcl retl 10meg
Csrcl srcl retl 1p
Vconvl convl 0 {v_trip}
Xconvl vdd 0 pd srcl convl ngl ncl pgl pcl lishyst_conveyor

.control
set num_threads=1
save i(Vcmpr) i(Vcmpf) i(Vconvl) v(cmpr) v(cmpf) @Iinl[current]
tran 0.5n 5u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata blocks.dat v(cmpr) i(Vcmpr) v(cmpf) i(Vcmpf) @Iinl[current] i(Vconvl)
.endc
