* an instance line cut short
.subckt top A B VDD VSS
XN A
.ends
