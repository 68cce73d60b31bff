* bootstrap_switch: settling, on-resistance and device voltages with the first integrator's sampling capacitor

* Periods 1 to 6 preset OUT to VDDA or VSSA in the first half, as the DAC leaves the plate, and sample IN in phi1,
* the second half: IN at VCM - 0.45 V, VCM and VCM + 0.45 V, each after both rails. IN moves only while the
* switch is off, on a 5 ns ramp. Periods 7 to 9 push 10 uA into OUT through most of phi1 at the same three
* inputs and read the drop across the switch 0.1 ns before the current stops.
.param edge=0.2n lag=0.5n cl=0.35p itest=10u
.param vcm={vdd/2} vlow={vcm-0.45} vhigh={vcm+0.45}

xsw vdd 0 0 in out phi phib bootstrap_switch
cl out 0 {cl}

* PHASES: phi1 from 49.83 ns to 96.16 ns of each 97.66 ns period. PHIB is the complement of phi1 delayed by
* 0.5 ns, so the gate is held low until the boost has begun and the bottom plate stays grounded until G has fallen.
vphi phi 0 pulse(0 {vdd} 49.828125n {edge} {edge} 46.128125n 97.65625n)
vphib phib 0 pulse({vdd} 0 {49.828125n+lag} {edge} {edge} 46.128125n 97.65625n)

* INPUT, PRESET AND TEST CURRENT
vin in 0 pwl(0 {vlow} 99.65625n {vlow} 104.65625n {vlow} 197.3125n {vlow} 202.3125n {vcm} 294.96875n {vcm}
+ 299.96875n {vcm} 392.625n {vcm} 397.625n {vhigh} 490.28125n {vhigh} 495.28125n {vhigh} 587.9375n {vhigh}
+ 592.9375n {vlow} 685.59375n {vlow} 690.59375n {vcm} 783.25n {vcm} 788.25n {vhigh})
vpre pre 0 pwl(0 {vdd} 97.65625n {vdd} 97.75625n 0 195.3125n 0 195.4125n {vdd} 292.96875n {vdd} 293.06875n 0
+ 390.625n 0 390.725n {vdd} 488.28125n {vdd} 488.38125n 0)
vset set 0 pulse(0 1 10n 0.1n 0.1n 34.8n 97.65625n)
spre out pre set 0 preset
.model preset sw vt=0.5 vh=0 ron=1k roff=1e12
itest 0 out pwl(0 0 640.765625n 0 640.865625n {itest} 680.59375n {itest} 680.69375n 0
+ 738.421875n 0 738.521875n {itest} 778.25n {itest} 778.35n 0
+ 836.078125n 0 836.178125n {itest} 875.90625n {itest} 876.00625n 0)

vdd vdd 0 {vdd}

.control
tran 0.02n 878.90625n
let settle = v(out) - v(in)
let drive = v(xsw.g) - v(in)

* The worst of several readings is built up two at a time as (a + b + |a - b|) / 2, so a reading that is missing
* leaves the worst undefined rather than smaller. Each step has a name of its own because a let
* that fails keeps the old value.

* SETTLED ERROR: 0.05 ns before phi1 starts to fall
meas tran e1 find settle at=96.10625n
meas tran e2 find settle at=193.7625n
meas tran e3 find settle at=291.41875n
meas tran e4 find settle at=389.075n
meas tran e5 find settle at=486.73125n
meas tran e6 find settle at=584.3875n
let w2 = (abs(e1) + abs(e2) + abs(abs(e1) - abs(e2))) / 2
let w3 = (w2 + abs(e3) + abs(w2 - abs(e3))) / 2
let w4 = (w3 + abs(e4) + abs(w3 - abs(e4))) / 2
let w5 = (w4 + abs(e5) + abs(w4 - abs(e5))) / 2
let error_uv = 1e6 * (w5 + abs(e6) + abs(w5 - abs(e6))) / 2
echo "error_uv = $&error_uv"

* ON-RESISTANCE
meas tran d7 find settle at=680.49375n
meas tran d8 find settle at=778.15n
meas tran d9 find settle at=875.80625n
meas tran drive_mid_v find drive at=778.15n
let ron_low_ohm = d7 / 10u
let ron_mid_ohm = d8 / 10u
let ron_high_ohm = d9 / 10u
let r2 = (ron_low_ohm + ron_mid_ohm + abs(ron_low_ohm - ron_mid_ohm)) / 2
let ron_ohm = (r2 + ron_high_ohm + abs(r2 - ron_high_ohm)) / 2
echo "ron_low_ohm = $&ron_low_ohm"
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_high_ohm = $&ron_high_ohm"
echo "ron_ohm = $&ron_ohm"
echo "drive_mid_v = $&drive_mid_v"

* DEVICE VOLTAGES over the whole run: the main switch (G, IN, OUT) and the boosted pfet (PG, CT, G)
let main_gs_v = vecmax(abs(v(xsw.g) - v(in)))
let main_gd_v = vecmax(abs(v(xsw.g) - v(out)))
let main_ds_v = vecmax(abs(v(out) - v(in)))
let boost_gs_v = vecmax(abs(v(xsw.pg) - v(xsw.ct)))
let boost_gd_v = vecmax(abs(v(xsw.pg) - v(xsw.g)))
let boost_ds_v = vecmax(abs(v(xsw.g) - v(xsw.ct)))
let s2 = (main_gs_v + main_gd_v + abs(main_gs_v - main_gd_v)) / 2
let s3 = (s2 + main_ds_v + abs(s2 - main_ds_v)) / 2
let s4 = (s3 + boost_gs_v + abs(s3 - boost_gs_v)) / 2
let s5 = (s4 + boost_gd_v + abs(s4 - boost_gd_v)) / 2
let stress_v = (s5 + boost_ds_v + abs(s5 - boost_ds_v)) / 2
echo "main_gs_v = $&main_gs_v"
echo "main_gd_v = $&main_gd_v"
echo "main_ds_v = $&main_ds_v"
echo "boost_gs_v = $&boost_gs_v"
echo "boost_gd_v = $&boost_gd_v"
echo "boost_ds_v = $&boost_ds_v"
echo "stress_v = $&stress_v"
.endc
.end
