* a gate biased by an ideal source through a resistor
.subckt top A B VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
R1 G VB 10k
V1 VB VSS 1.2
C1 A VSS 2.5f
.ends
