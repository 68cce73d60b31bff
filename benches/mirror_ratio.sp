* 1:4 nfet cascode mirror ratio error at 10 uA with the output held at VDDA/2

.param iref=10u ratio=4
.csparam iref={iref}
.csparam ratio={ratio}

xmirror in out 0 cascode_mirror_nfet_w8p0_l2p0_wc8p0_lc0p5_r4
iin vdd in {iref}
vout out 0 {vdd/2}

vdd vdd 0 {vdd}

.control
op
let iout = -i(vout)
let signed = 100 * (iout / (ratio * iref) - 1)
let magnitude = abs(signed)
let iout_ua = 1e6 * iout
echo "ratio_error_pct = $&magnitude"
echo "ratio_error_signed_pct = $&signed"
echo "iout_ua = $&iout_ua"
echo "vin = $&v(in)"
.endc
.end
