* tgate on-resistance 0.2 V from either rail
* Each copy of the DAC gate is switched on and carries 10 mV centred on its bias point.

xlow al bl vdd 0 vdd 0 tgate_wn1p0_wp2p0_l0p15
val al 0 0.195
vbl bl 0 0.205

xhigh ah bh vdd 0 vdd 0 tgate_wn1p0_wp2p0_l0p15
vah ah 0 {vdd-0.205}
vbh bh 0 {vdd-0.195}

vdd vdd 0 {vdd}

.control
op
let ron_low = 0.01 / abs(i(vbl))
let ron_high = 0.01 / abs(i(vbh))
let ron_worst = ron_low
if ron_high > ron_low
  let ron_worst = ron_high
end
echo "ron_low_ohm = $&ron_low"
echo "ron_high_ohm = $&ron_high"
echo "ron_ohm = $&ron_worst"
.endc
.end
