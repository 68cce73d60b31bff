* mid-rail tgate on-resistance of the second integrator's Cd2 short and Cs2 return
* Each gate is switched on and carries 10 mV centred on VDD/2, where the nfet is near threshold and the pfet near off.

.param cd2=0.1p cs2=0.2p
.csparam cd2={cd2}
.csparam cs2={cs2}

* CD2 PLATE SHORT
xcd2 acd2 bcd2 vdd 0 vdd 0 tgate_wn6p0_wp12p0_l0p15_f4
vacd2 acd2 0 {vdd/2-0.005}
vbcd2 bcd2 0 {vdd/2+0.005}

* CS2 RETURN TO VCMO
xcs2 acs2 bcs2 vdd 0 vdd 0 tgate_wn6p0_wp2p0_l0p15
vacs2 acs2 0 {vdd/2-0.005}
vbcs2 bcs2 0 {vdd/2+0.005}

vdd vdd 0 {vdd}

.control
op
let ron_cd2 = 0.01 / abs(i(vbcd2))
let ron_cs2 = 0.01 / abs(i(vbcs2))
let rc_cd2 = 1e9 * ron_cd2 * cd2
let rc_cs2 = 1e9 * ron_cs2 * cs2
echo "ron_cd2_ohm = $&ron_cd2"
echo "ron_cs2_ohm = $&ron_cs2"
echo "rc_cd2_ns = $&rc_cd2"
echo "rc_cs2_ns = $&rc_cs2"
.endc
.end
