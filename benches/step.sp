* lishyst step: -2 to +2 uA and back into an sg13g2_dfrbp_1

.include ../netlist/lishyst.spice
.include step_stimulus.sp
