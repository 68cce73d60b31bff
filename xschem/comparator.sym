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
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
L 4 -100 -20 -80 -20 {}
T {INP} -76 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
L 4 -100 0 -80 0 {}
T {INN} -76 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=STROBE dir=in}
L 4 -100 20 -80 20 {}
T {STROBE} -76 14 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=out}
L 4 100 -20 80 -20 {}
T {Y} 76 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=YB dir=out}
L 4 100 0 80 0 {}
T {YB} 76 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=DOUT dir=out}
L 4 100 20 80 20 {}
T {DOUT} 76 14 0 1 0.2 0.2 {}
T {@symname} -80 -70 0 0 0.25 0.25 {}
T {@name} -80 55 0 0 0.25 0.25 {}
