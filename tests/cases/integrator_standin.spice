* Stand-ins for int1, int2 and clkgen whose readings are known by hand.
*
* clkgen: phi1 is CLK and CLK delayed by 1 ns, phi2 the same of CLK's complement, so each phase lasts 47.83 ns and
* the early phases and complements follow at once.
*
* int1 and int2: the differential output holds in phi1 and in phi2 moves towards its value at phi2's start plus
* 0.25 (INP - INN sampled in phi1 - (D1 - D0)) with a time constant of int_tau. Each output common mode is
* VCMO + int_gain (CMFB - VBCM) + int_offset, CMFB decaying to VBCM (0.7 V) from the bench's cm1start or
* cm2start with a time constant of int_up from below and int_down from above. The OTA's inputs sit int_dev above VCMI (0.25 V).
* int2's Cs2 left plates sp and sn sit int_plate_p and int_plate_n from VCMO.
.subckt clkgen VDDA VSSA CLK PHI1 PHI1B PHI1E PHI1DB PHI2 PHI2B PHI2E
bnear near vssa v = v(clk, vssa)
rnear near line 50
tline line vssa late vssa z0=50 td=1n
rlate late vssa 50
bphi1 phi1 vssa v = min(v(clk, vssa), 2 * v(late, vssa))
bphi2 phi2 vssa v = min(v(vdda, vssa) - v(clk, vssa), v(vdda, vssa) - 2 * v(late, vssa))
ephi1e phi1e vssa phi1 vssa 1
ephi2e phi2e vssa phi2 vssa 1
bphi1b phi1b vssa v = v(vdda, vssa) - v(phi1, vssa)
bphi2b phi2b vssa v = v(vdda, vssa) - v(phi2, vssa)
ephi1db phi1db vssa phi1b vssa 1
.ends clkgen

.subckt int1 VDDA VSSA VSUB INP INN VCMO IBIAS PHI1 PHI1B PHI1E PHI1DB PHI2 PHI2B PHI2E D1 D1B D0 D0B OUTP OUTN
xcore VDDA VSSA INP INN VCMO PHI1 PHI2 D1 D0 OUTP OUTN cmfb vbcm vgp vgn vcmi integrator_core start={cm1start}
.ends int1

.subckt int2 VDDA VSSA VSUB INP INN VCMO IBIAS PHI1 PHI1B PHI1E PHI1DB PHI2 PHI2B PHI2E D1 D1B D0 D0B OUTP OUTN
xcore VDDA VSSA INP INN VCMO PHI1 PHI2 D1 D0 OUTP OUTN cmfb vbcm vgp vgn vcmi integrator_core start={cm2start}
bsp sp vssa v = v(vcmo, vssa) + {int_plate_p}
bsn sn vssa v = v(vcmo, vssa) + {int_plate_n}
.ends int2

.subckt integrator_core VDDA VSSA INP INN VCMO PHI1 PHI2 D1 D0 OUTP OUTN cmfb vbcm vgp vgn vcmi start=0.7
* DIFFERENTIAL
bin in vssa v = v(inp, inn)
sin in sampled phi1 vssa switch
csampled sampled vssa 1p
bcopy copy vssa v = v(out, vssa)
sstart copy start phi1 vssa switch
cstart start vssa 1p
btarget target vssa v = v(start, vssa) + 0.25 * (v(sampled, vssa) - v(d1, d0))
rmove target moving 1k
smove moving out phi2 vssa switch
cout out vssa {int_tau / 1k}
.model switch sw vt=0.9 vh=0 ron=1m roff=1e15

* COMMON MODE
vbcm vbcm vssa 0.7
bcmfb decay vssa v = 0.7 + ({start} - 0.7) * exp(-time / ({start} < 0.7 ? {int_up} : {int_down}))
rcmfb decay cmfb 1
bcm cm vssa v = v(vcmo, vssa) + {int_gain} * (v(cmfb, vssa) - 0.7) + {int_offset}
boutp outp vssa v = v(cm, vssa) + v(out, vssa) / 2
boutn outn vssa v = v(cm, vssa) - v(out, vssa) / 2

* INPUT COMMON MODE
vcmi vcmi vssa 0.25
bvgp vgp vssa v = 0.25 + {int_dev}
bvgn vgn vssa v = 0.25 + {int_dev}
.ends integrator_core
