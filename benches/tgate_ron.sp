* tgate on-resistance 0.2 V from either rail
* The modulator's DAC gate, switched on, carries 10 mV centred on its bias point near ground (low) and near VDD (high).

xlow al bl vdd 0 vdd 0 tgate_wn1p0_wp3p0_l0p15
val al 0 0.195
vbl bl 0 0.205
xhigh ah bh vdd 0 vdd 0 tgate_wn1p0_wp3p0_l0p15
vah ah 0 {vdd-0.205}
vbh bh 0 {vdd-0.195}

vdd vdd 0 {vdd}

.control
op
let ron_low = 0.01 / abs(i(vbl))
let ron_high = 0.01 / abs(i(vbh))
compose ron_pair values $&ron_low $&ron_high
let ron_worst = vecmax(ron_pair)
echo "ron_low_ohm = $&ron_low"
echo "ron_high_ohm = $&ron_high"
echo "ron_ohm = $&ron_worst"
.endc
.end
