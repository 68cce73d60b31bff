* kT/C noise of the DAC gate sampling onto Cs1
* The DAC gate is switched on with A held at mid-supply by an ideal source, and B carries Cs1.

xsample a b vdd 0 vdd 0 tgate_wn1p0_wp3p0_l0p15
va a 0 dc {vdd/2} ac 1
cs b 0 0.35p

* RESISTANCE AT MID-SUPPLY
xprobe ap bp vdd 0 vdd 0 tgate_wn1p0_wp3p0_l0p15
vap ap 0 {vdd/2-0.5m}
vbp bp 0 {vdd/2+0.5m}

vdd vdd 0 {vdd}

.control
op
let ron = 1m / abs(i(vbp))
echo "ron_ohm = $&ron"

* The kit's fets hold a second pole near 1 THz from their internal nodes, which carries
* about 1% of the noise, so the integral runs to 100 THz and is checked against 10 THz.
noise v(b) va dec 20 1k 10t
let tenth = onoise_total^2
echo "noise_tenth_v2 = $&tenth"
noise v(b) va dec 20 1k 100t
let total = onoise_total^2
let rms = onoise_total * 1e6
echo "noise_v2 = $&total"
echo "noise_uv = $&rms"
let density = noise3.onoise_spectrum[0]^2
echo "density_low_v2_hz = $&density"
.endc
.end
