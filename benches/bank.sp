* lishyst bank: copy errors of ICN and ICP against Iref

.include ../netlist/lishyst_bank.spice

* supplies
Vdd vdd 0 {vdd}
Vpd pd 0 0
Iref vdd iref {iref}

* copies held mid-way in the CMP window
Vicn icn 0 0.55
Vicp icp 0 0.55

Xdut vdd 0 iref pd ng nc pg pc icn icp lishyst_bank

.control
set num_threads=1
save v(ng) v(nc) v(pg) v(pc) i(Vicn) i(Vicp)

* bias point, then the copy currents as a share of Iref
* Vicn takes the NMOS copy's sink current, so it flows out of its plus node.
op
let icn = -i(Vicn)
let icp = i(Vicp)
let iref = @Iref[dc]
let icn_error = 100 * (icn - iref) / iref
let icp_error = 100 * (icp - iref) / iref
let icn_ua = icn * 1e6
let icp_ua = icp * 1e6
let ng = v(ng)
let nc = v(nc)
let pg = v(pg)
let pc = v(pc)
echo "ng_v = $&ng"
echo "nc_v = $&nc"
echo "pg_v = $&pg"
echo "pc_v = $&pc"
echo "icn_ua = $&icn_ua"
echo "icp_ua = $&icp_ua"
echo "icn_error_pct = $&icn_error"
echo "icp_error_pct = $&icp_error"
.endc

.end
