v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
L 4 0 -100 0 -80 {}
T {VDDA} 4 -76 1 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSSA dir=inout}
L 4 0 100 0 80 {}
T {VSSA} -4 76 1 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -76 -6 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=PHI1 dir=out}
L 4 100 -60 80 -60 {}
T {PHI1} 76 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=PHI1B dir=out}
L 4 100 -40 80 -40 {}
T {PHI1B} 76 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=PHI1E dir=out}
L 4 100 -20 80 -20 {}
T {PHI1E} 76 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=PHI1DB dir=out}
L 4 100 0 80 0 {}
T {PHI1DB} 76 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=PHI2 dir=out}
L 4 100 20 80 20 {}
T {PHI2} 76 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=PHI2B dir=out}
L 4 100 40 80 40 {}
T {PHI2B} 76 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=PHI2E dir=out}
L 4 100 60 80 60 {}
T {PHI2E} 76 54 0 1 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} -80 85 0 0 0.25 0.25 {}
