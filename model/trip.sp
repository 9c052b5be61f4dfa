* lishyst model parameters: CMP trip, hold delay, supply currents

* supplies, PD released at 1 us
Vdd vdd 0 {vdd}
Vpd pd 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
Iref vdd iref {iref}
Xbank vdd 0 iref pd ng nc pg pc icn icp lishyst_bank

* core and output, CMP swept up to VDD and back at 0.12 V/us after the hold
Vcmp cmp 0 PWL(0 0 4u 0 14u {vdd} 24u 0)
Xcore vdd 0 pd cmp buf sw swb hold icn icp ng nc pg pc lishyst_core
Xout vdd 0 pd buf sw swb hold out pg pc lishyst_output
Vflop vflop 0 {vdd}
Xflop q qn 0 out vflop vflop 0 sg13g2_dfrbp_1

* whole slicer on its own supply for the currents
* The reference is off in power-down, as in the power-down bench, and the input is near zero.
Vdds vdds 0 {vdd}
Irefs vdds irefs PWL(0 0 1u 0 1.01u {iref})
Vrets rets 0 0.32
Rsrcs ins rets 10meg
Csrcs ins rets 1p
Xslicer vdds 0 ins irefs pd outs lishyst
Xflops qs qns 0 outs vflop vflop 0 sg13g2_dfrbp_1

* values for the control block
.csparam half = {vdd / 2}

.control
set num_threads=1
tran 5n 24u

* hold delay: PD falling to HOLD falling
meas tran pd_fall when v(pd) = half fall = 1
meas tran hold_fall when v(hold) = half fall = 1
let hold_delay = hold_fall - pd_fall
echo "hold = $&hold_delay"

* trip: CMP where SW passes VDD/2, sweeping up and down
meas tran trip_up find v(cmp) when v(sw) = half fall = 1
meas tran trip_down find v(cmp) when v(sw) = half rise = 1
echo "trip_up = $&trip_up"
echo "trip_down = $&trip_down"

* supply currents, the reference drawn from the same supply
meas tran idd_pd avg i(Vdds) from = 0.5u to = 0.95u
meas tran idd_active avg i(Vdds) from = 10u to = 14u
let i_pd = -idd_pd
let i_act = -idd_active
echo "i_powerdown = $&i_pd"
echo "i_active = $&i_act"
.endc
