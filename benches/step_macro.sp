* lishyst step on the assembled macro: -2 to +2 uA and back into an sg13g2_dfrbp_1

.include step_stimulus.sp
