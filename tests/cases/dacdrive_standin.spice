* Stand-ins for dacdrive and the DAC gate whose edges are known by hand. Each enable follows phi2's complement
* and the held bit at once and reaches its pin through an ideal delay line: the nfet enables drv_off1 (D1) and
* drv_off0 (D0) late, the pfet enables drv_on1 (D1B) and drv_on0 (D0B) late. The gate is 1 kohm while EN is
* above mid-supply.
.subckt dacdrive VDDA VSSA PHI2B Y YB D1 D1B D0 D0B
b1 e1 vssa v = (v(phi2b) < v(vdda) / 2 && v(y) > v(vdda) / 2) ? v(vdda) : 0
b0 e0 vssa v = (v(phi2b) < v(vdda) / 2 && v(yb) > v(vdda) / 2) ? v(vdda) : 0
b1b e1b vssa v = v(vdda) - v(e1)
b0b e0b vssa v = v(vdda) - v(e0)
r1 e1 n1 50
t1 n1 vssa f1 vssa z0=50 td={drv_off1}
e1o d1 vssa f1 vssa 2
rf1 f1 vssa 50
r0 e0 n0 50
t0 n0 vssa f0 vssa z0=50 td={drv_off0}
e0o d0 vssa f0 vssa 2
rf0 f0 vssa 50
r1b e1b n1b 50
t1b n1b vssa f1b vssa z0=50 td={drv_on1}
e1bo d1b vssa f1b vssa 2
rf1b f1b vssa 50
r0b e0b n0b 50
t0b n0b vssa f0b vssa z0=50 td={drv_on0}
e0bo d0b vssa f0b vssa 2
rf0b f0b vssa 50
.ends dacdrive

.subckt tgate_wn1p0_wp3p0_l0p15 A B EN ENB VDD VSS
bgate a b i = v(en) > v(vdd) / 2 ? (v(a) - v(b)) / 1k : 0
.ends tgate_wn1p0_wp3p0_l0p15
