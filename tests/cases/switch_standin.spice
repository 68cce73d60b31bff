* A stand-in for bootstrap_switch whose readings are known by hand. In phi1 it is a resistor of
* sw_r0 (1 + sw_slope (IN - VDDA/2) / 0.45 V), open otherwise. Its gate G sits sw_main x PHI above the lower
* of IN and OUT, the boosted node CT at G, and PG sw_boost x PHI below G.
.subckt bootstrap_switch VDDA VSSA VSUB IN OUT PHI PHIB
bsw in out i = v(phi) > v(vdda) / 2 ? (v(in) - v(out)) / ({sw_r0} * (1 + {sw_slope} * (v(in) - v(vdda) / 2) / 0.45)) : 0
bg g 0 v = min(v(in), v(out)) + {sw_main} * v(phi)
bct ct 0 v = v(g)
bpg pg 0 v = v(g) - {sw_boost} * v(phi)
.ends bootstrap_switch
