* Group 2's units are wired to DUM instead of BOT2, so nothing joins TOP2 and BOT2
.subckt cap_ratio_open_group TOP1 BOT1 TOP2 BOT2 DUM
X1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X2 TOP2 DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X3 TOP2 DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X4 TOP2 DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X5 TOP2 DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
Cw0 BOT2 0 4f
.ends cap_ratio_open_group
