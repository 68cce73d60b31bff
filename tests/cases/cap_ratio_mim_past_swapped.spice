* cap_ratio_mim_past with the groups swapped: the four units are group 1
.subckt cap_ratio_mim_past_swapped TOP1 BOT1 TOP2 BOT2 DUM
X1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X2 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X3 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X4 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.18
X5 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X6 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X7 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X8 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X9 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
Cw0 BOT2 TOP2 1.52741e-14
Cw1 BOT1 TOP1 6.10964e-14
Cw2 BOT2 untied_substrate 4.69439e-15
Cw3 BOT1 untied_substrate 1.87776e-14
Cw4 TOP2 untied_substrate 1.8575e-15
Cw5 TOP1 untied_substrate 7.43e-15
Cw6 TOP2 BOT1 2.1e-15
Cw7 TOP1 BOT2 1.3e-15
Cw8 TOP2 DUM 3.2e-15
Cw9 BOT1 DUM 8.8e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_ratio_mim_past_swapped
