* The cells of bench thresholds
* lishyst_bank, extracted by Magic
.subckt lishyst_bank VDD VSS IREF PD NG NC PG PC ICN ICP
X0 VSS PD NG VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 s0 NG n0 VSS sg13_lv_nmos ad=0.765p pd=5.18u as=0.765p ps=5.18u w=2.25u l=15u pre_layout=0
X2 VDD PD t3 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 ICN NC 1.6593e-16
Cw1 ICN NG 1.2268e-16
Cw2 ICN PD 2.8e-18
.ends lishyst_bank
* lishyst_core, extracted by Magic
.subckt lishyst_core VDD VSS PD CMP BUF SW SWB HOLD ICN ICP NG NC PG PC
X0 pdb PD VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
X1 ICP SWB VSS VDD sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X2 tf PG BUF VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
Cw0 BUF HOLD 1.508e-17
Cw1 BUF PD 3.55e-18
Cw2 BUF PG 3.3929e-16
.ends lishyst_core
