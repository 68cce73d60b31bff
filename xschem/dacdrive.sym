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
B 5 -102.5 -22.5 -97.5 -17.5 {name=PHI2B dir=in}
L 4 -100 -20 -80 -20 {}
T {PHI2B} -76 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=Y dir=in}
L 4 -100 0 -80 0 {}
T {Y} -76 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=YB dir=in}
L 4 -100 20 -80 20 {}
T {YB} -76 14 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=D1 dir=out}
L 4 100 -30 80 -30 {}
T {D1} 76 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=D1B dir=out}
L 4 100 -10 80 -10 {}
T {D1B} 76 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=D0 dir=out}
L 4 100 10 80 10 {}
T {D0} 76 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=D0B dir=out}
L 4 100 30 80 30 {}
T {D0B} 76 24 0 1 0.2 0.2 {}
T {@symname} -80 -70 0 0 0.25 0.25 {}
T {@name} -80 55 0 0 0.25 0.25 {}
