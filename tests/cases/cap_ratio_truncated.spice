* An extraction cut off before .ends
.subckt cap_ratio_truncated TOP1 BOT1 TOP2 BOT2 DUM
X1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X2 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X3 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X4 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 w=13.
