* the same gate with a low-threshold nfet
.subckt top A B EN ENB VDD VSS
XG A B EN ENB VDD VSS gate
XC A B sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
.ends
.subckt gate A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
MP A ENB B VDD sky130_fd_pr__pfet_01v8
+ L=0.15 W=3
.ends
