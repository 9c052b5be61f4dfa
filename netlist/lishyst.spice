* lishyst current-comparator data slicer

.subckt lishyst VDD VSS IN IREF PD OUT
Xbank VDD VSS IREF PD NG NC PG PC ICN ICP lishyst_bank
Xconv VDD VSS PD IN CMP NG NC PG PC lishyst_conveyor
Xcore VDD VSS PD CMP BUF SW SWB HOLD ICN ICP NG NC PG PC lishyst_core
Xout VDD VSS PD BUF SW SWB HOLD OUT PG PC lishyst_output
.ends
