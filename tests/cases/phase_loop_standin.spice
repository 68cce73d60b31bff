* Stand-ins whose loop gain is known by hand. Each integrator's OTA is a voltage-controlled source of DC gain
* ota_gain with poles at ota_p1 and int_p2 (Hz), from the difference of its gate nets vgp_gate - vgn_gate to
* OUTP - OUTN about VCMO, with ideal outputs. Ci of 1.4 pF feeds each output back to the opposite summing node,
* which also carries int_cp to VSSA, so the loop gain is A(f) x 1.4 / (1.4 + int_cp in pF). The inner nets that
* the bench reaches sit on resistors. refs gives VDDA/2 on VCM behind 1 kohm; the comparator is its inputs' load.
.subckt int1_held VDDA VSSA VSUB INP INN VCMO IBIAS PHI1 PHI1B PHI1E PHI1DB PHI2 PHI2B PHI2E D1 D1B D0 D0B OUTP OUTN
+ vgp vgn vgp_gate vgn_gate vcmi cmfb vbcm xsp_ct xsn_ct
xcore VDDA VSSA VCMO OUTP OUTN vgp vgn vgp_gate vgn_gate vcmi cmfb vbcm xsp_ct xsn_ct ota_loop p2={int1_p2} cp={int1_cp}
.ends int1_held

.subckt int2_held VDDA VSSA VSUB INP INN VCMO IBIAS PHI1 PHI1B PHI1E PHI1DB PHI2 PHI2B PHI2E D1 D1B D0 D0B OUTP OUTN
+ vgp vgn vgp_gate vgn_gate vcmi cmfb vbcm xsp_ct xsn_ct dp dn
xcore VDDA VSSA VCMO OUTP OUTN vgp vgn vgp_gate vgn_gate vcmi cmfb vbcm xsp_ct xsn_ct ota_loop p2={int2_p2} cp={int2_cp}
rdp dp vssa 1meg
rdn dn vssa 1meg
.ends int2_held

.subckt ota_loop VDDA VSSA VCMO OUTP OUTN vgp vgn vgp_gate vgn_gate vcmi cmfb vbcm xsp_ct xsn_ct p2=100meg cp=0.6p
egain first vssa vgp_gate vgn_gate {ota_gain}
rfirst first pole1 1k
cfirst pole1 vssa {1 / (6.283185307179586 * 1k * ota_p1)}
ebuffer pole1b vssa pole1 vssa 1
rsecond pole1b pole2 1k
csecond pole2 vssa {1 / (6.283185307179586 * 1k * p2)}
eoutp outp vcmo pole2 vssa 0.5
eoutn outn vcmo pole2 vssa -0.5
cip outp vgn 1.4p
cin outn vgp 1.4p
cpp vgp vssa {cp}
cpn vgn vssa {cp}
cgp vgp_gate vssa 0.1p
cgn vgn_gate vssa 0.1p
rvcmi vcmi vssa 1meg
rcmfb cmfb vssa 1meg
rvbcm vbcm vssa 1meg
rctp xsp_ct vssa 1meg
rctn xsn_ct vssa 1meg
.ends ota_loop

.subckt refs VDDA VSSA VSUB IBIAS VCM IB1 IB2
rtop vdda vcm 2k
rbottom vcm vssa 2k
ribias ibias vssa 50k
rib1 ib1 vssa 100k
rib2 ib2 vssa 100k
.ends refs

.subckt comparator VDDA VSSA INP INN STROBE Y YB DOUT
rinp inp vssa 10meg
rinn inn vssa 10meg
ry y vssa 1meg
ryb yb vssa 1meg
rdout dout vssa 1meg
.ends comparator
