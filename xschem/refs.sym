v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDA dir=inout}
L 4 0 -70 0 -50 {}
T {VDDA} 4 -46 1 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSSA dir=inout}
L 4 0 70 0 50 {}
T {VSSA} -4 46 1 1 0.2 0.2 {}
B 5 37.5 67.5 42.5 72.5 {name=VSUB dir=inout}
L 4 40 70 40 50 {}
T {VSUB} 36 46 1 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
L 4 -100 0 -80 0 {}
T {IBIAS} -76 -6 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VCM dir=out}
L 4 100 -20 80 -20 {}
T {VCM} 76 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=IB1 dir=inout}
L 4 100 0 80 0 {}
T {IB1} 76 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=IB2 dir=inout}
L 4 100 20 80 20 {}
T {IB2} 76 14 0 1 0.2 0.2 {}
T {@symname} -80 -70 0 0 0.25 0.25 {}
T {@name} -80 55 0 0 0.25 0.25 {}
