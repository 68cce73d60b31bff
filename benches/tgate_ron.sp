* tgate on-resistance 0.2 V from either rail
* Each gate is switched on and carries 10 mV centred on its bias point, near ground (low) and near VDD (high).

* DAC GATE NAMED BY tgate_ron
xlow al bl vdd 0 vdd 0 tgate_wn1p0_wp2p0_l0p15
val al 0 0.195
vbl bl 0 0.205
xhigh ah bh vdd 0 vdd 0 tgate_wn1p0_wp2p0_l0p15
vah ah 0 {vdd-0.205}
vbh bh 0 {vdd-0.195}

* DAC GATE OF THE MODULATOR, WP 3 UM
xdac_low dl_a dl_b vdd 0 vdd 0 tgate_wn1p0_wp3p0_l0p15
vdl_a dl_a 0 0.195
vdl_b dl_b 0 0.205
xdac_high dh_a dh_b vdd 0 vdd 0 tgate_wn1p0_wp3p0_l0p15
vdh_a dh_a 0 {vdd-0.205}
vdh_b dh_b 0 {vdd-0.195}

vdd vdd 0 {vdd}

.control
op
let ron_low = 0.01 / abs(i(vbl))
let ron_high = 0.01 / abs(i(vbh))
compose ron_pair values $&ron_low $&ron_high
let ron_worst = vecmax(ron_pair)
let dac_low = 0.01 / abs(i(vdl_b))
let dac_high = 0.01 / abs(i(vdh_b))
compose dac_pair values $&dac_low $&dac_high
let dac_worst = vecmax(dac_pair)
echo "ron_low_ohm = $&ron_low"
echo "ron_high_ohm = $&ron_high"
echo "ron_ohm = $&ron_worst"
echo "dac_ron_low_ohm = $&dac_low"
echo "dac_ron_high_ohm = $&dac_high"
echo "dac_ron_ohm = $&dac_worst"
.endc
.end
