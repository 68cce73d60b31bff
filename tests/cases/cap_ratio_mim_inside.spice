* 1:4 of 13.065 um MiM units with a dummy ring, one unit of group 2 0.105 um longer, with extracted wiring
.subckt cap_ratio_mim_inside TOP1 BOT1 TOP2 BOT2 DUM
X1 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X2 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X3 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X4 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.17
X5 TOP2 BOT2 sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X6 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X7 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X8 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
X9 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=13.065 l=13.065
Cw0 BOT1 TOP1 1.52741e-14
Cw1 BOT2 TOP2 6.10964e-14
Cw2 BOT1 untied_substrate 4.69439e-15
Cw3 BOT2 untied_substrate 1.87776e-14
Cw4 TOP1 untied_substrate 1.8575e-15
Cw5 TOP2 untied_substrate 7.43e-15
Cw6 TOP1 BOT2 2.1e-15
Cw7 TOP2 BOT1 1.3e-15
Cw8 TOP1 DUM 3.2e-15
Cw9 BOT2 DUM 8.8e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_ratio_mim_inside
