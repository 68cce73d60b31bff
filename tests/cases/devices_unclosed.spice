* a subcircuit cut off before its .ends
.subckt top A B VDD VSS
XN A VDD B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
