v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
L 4 0 -80 0 -60 {}
T {VDDA} 4 -56 1 0 0.2 0.2 {}
B 5 -12.5 77.5 -7.5 82.5 {name=VSSA dir=inout}
L 4 -10 80 -10 60 {}
T {VSSA} -14 56 1 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
L 4 -100 -20 -80 -20 {}
T {INP} -76 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
L 4 -100 0 -80 0 {}
T {INN} -76 -6 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=OUTP dir=out}
L 4 100 -30 80 -30 {}
T {OUTP} 76 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTN dir=out}
L 4 100 -10 80 -10 {}
T {OUTN} 76 -16 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CMFB dir=in}
L 4 -100 20 -80 20 {}
T {CMFB} -76 14 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VBCM dir=out}
L 4 100 10 80 10 {}
T {VBCM} 76 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VCMI dir=out}
L 4 100 30 80 30 {}
T {VCMI} 76 24 0 1 0.2 0.2 {}
B 5 7.5 77.5 12.5 82.5 {name=IBIAS dir=in}
L 4 10 80 10 60 {}
T {IBIAS} 6 56 1 1 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} -80 65 0 0 0.25 0.25 {}
