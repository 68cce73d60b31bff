v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -160 80 -160 80 160 -80 160 -80 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDDA dir=inout}
L 4 0 -180 0 -160 {}
T {VDDA} 4 -156 1 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSSA dir=inout}
L 4 0 180 0 160 {}
T {VSSA} -4 156 1 1 0.2 0.2 {}
B 5 37.5 177.5 42.5 182.5 {name=VSUB dir=inout}
L 4 40 180 40 160 {}
T {VSUB} 36 156 1 1 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=INP dir=in}
L 4 -100 -140 -80 -140 {}
T {INP} -76 -146 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=INN dir=in}
L 4 -100 -120 -80 -120 {}
T {INN} -76 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VCMO dir=in}
L 4 -100 -100 -80 -100 {}
T {VCMO} -76 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IBIAS dir=in}
L 4 -100 -80 -80 -80 {}
T {IBIAS} -76 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PHI1 dir=in}
L 4 -100 -60 -80 -60 {}
T {PHI1} -76 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PHI1B dir=in}
L 4 -100 -40 -80 -40 {}
T {PHI1B} -76 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PHI1E dir=in}
L 4 -100 -20 -80 -20 {}
T {PHI1E} -76 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PHI1DB dir=in}
L 4 -100 0 -80 0 {}
T {PHI1DB} -76 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PHI2 dir=in}
L 4 -100 20 -80 20 {}
T {PHI2} -76 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PHI2B dir=in}
L 4 -100 40 -80 40 {}
T {PHI2B} -76 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PHI2E dir=in}
L 4 -100 60 -80 60 {}
T {PHI2E} -76 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=D1 dir=in}
L 4 -100 80 -80 80 {}
T {D1} -76 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=D1B dir=in}
L 4 -100 100 -80 100 {}
T {D1B} -76 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=D0 dir=in}
L 4 -100 120 -80 120 {}
T {D0} -76 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=D0B dir=in}
L 4 -100 140 -80 140 {}
T {D0B} -76 134 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=out}
L 4 100 -10 80 -10 {}
T {OUTP} 76 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=out}
L 4 100 10 80 10 {}
T {OUTN} 76 4 0 1 0.2 0.2 {}
T {@symname} -80 -180 0 0 0.25 0.25 {}
T {@name} -80 165 0 0 0.25 0.25 {}
