* An array with group 1 only
.subckt cap_ratio_one_group TOP1 BOT1 DUM
X1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X2 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
.ends cap_ratio_one_group
