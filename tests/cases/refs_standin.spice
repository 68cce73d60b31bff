* A stand-in for refs whose readings are known by hand. VCM is ref_track x VDDA + ref_off behind 10 kohm. The
* IBIAS pin sits at ref_vpin. Output k sinks ref_ik above ref_ck and falls in proportion to its voltage below it,
* so it sinks 99% at 0.99 ref_ck. VDDA feeds a resistor that draws ref_idiv at 1.8 V and nothing else.
.subckt refs VDDA VSSA VSUB IBIAS VCM IB1 IB2
bvcm core vssa v = {ref_track} * v(vdda, vssa) + {ref_off}
rcm core vcm 10k
vpin pin vssa {ref_vpin}
rpin ibias pin 1
bo1 ib1 vssa i = {ref_i1} * min(1, max(0, v(ib1, vssa) / {ref_c1}))
bo2 ib2 vssa i = {ref_i2} * min(1, max(0, v(ib2, vssa) / {ref_c2}))
rdiv vdda vssa {1.8 / ref_idiv}
.ends refs
