* an instance of a subcircuit that no netlist defines
.subckt top A B VDD VSS
XG A B VDD VSS missing_gate
.ends
