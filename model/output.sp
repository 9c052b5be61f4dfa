* lishyst model parameters: CMP trip to OUT

* supplies, PD released at 1 us
Vdd vdd 0 {vdd}
Vpd pd 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
Iref vdd iref {iref}
Xbank vdd 0 iref pd ng nc pg pc icn icp lishyst_bank

* CMP ramped through the trip at the slopes of the step, well after the hold
Vcmp cmp 0 PWL(0 {v_low} 5u {v_low} {5u + (v_high - v_low) / slope_rise} {v_high} 8u {v_high} {8u + (v_high - v_low) / slope_fall} {v_low} 11u {v_low})
Xcore vdd 0 pd cmp buf sw swb hold icn icp ng nc pg pc lishyst_core
Xout vdd 0 pd buf sw swb hold out pg pc lishyst_output
Vflop vflop 0 {vdd}
Xflop q qn 0 out vflop vflop 0 sg13g2_dfrbp_1

* values for the control block
.csparam half = {vdd / 2}
.csparam trip = {v_trip}

.control
set num_threads=1
tran 1n 11u

* CMP through the trip to OUT through VDD/2
meas tran cmp_up when v(cmp) = trip rise = 1
meas tran out_up when v(out) = half rise = 1
meas tran cmp_down when v(cmp) = trip fall = 1
meas tran out_down when v(out) = half fall = 1
let rise = out_up - cmp_up
let fall = out_down - cmp_down
echo "out_rise = $&rise"
echo "out_fall = $&fall"
.endc
