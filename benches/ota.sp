* ota: loop gain, open-loop gain, swing and noise with the first integrator's load

* Ci1 across each side, Cs1 from each input to the DAC's quiet plate, and the switched Cs1's charge refresh as
* 1/(fs Cs1) to VCMI, which sets the input common mode. The SC CMFB is its continuous equivalent: each switched
* Cr as 1/(fs Cr) in series with VCMO - VBCM, and Ccm from each output to the CMFB pin.
.param cs1=0.35p ci1=1.4p ccm=0.1p cr=0.025p fs=10.24e6 rf=10meg ibias=3.75u
.param rs={1/(fs*cs1)} rcm={1/(fs*cr)} vcmo={vdd/2}

xota vdd 0 gp gn outp outn cmfb vbcm vcmi ibias ota
iib ibias 0 {ibias}

* FEEDBACK NETWORK
ci1p outp nn {ci1}
ci1n outn np {ci1}
rfp outp nn {rf} noisy=0
rfn outn np {rf} noisy=0
cs1p np 0 {cs1}
cs1n nn 0 {cs1}
rsp np vcmi {rs} noisy=0
rsn nn vcmi {rs} noisy=0

* DIFFERENTIAL PROBES: np and nn drive the gates gp and gn; vd pushes the outputs apart in the swing sweep
vip np mp dc 0 ac 0
vin nn mn dc 0 ac 0
iip 0 np dc 0 ac 0
iin 0 nn dc 0 ac 0
vd vd 0 dc 0 ac 0
ep mp gp vd 0 -0.5
en mn gn vd 0 0.5

* CMFB
bbp outp xp v = {vcmo} - v(vbcm)
bbn outn xn v = {vcmo} - v(vbcm)
rcp xp cmn {rcm} noisy=0
rcn xn cmn {rcm} noisy=0
ccp outp cmn {ccm}
ccn outn cmn {ccm}
vic cmn cmfb dc 0 ac 0
iic 0 cmn dc 0 ac 0

vdd vdd 0 {vdd}

.control
op
let vout_cm = (v(outp) + v(outn)) / 2
let vin_cm = (v(gp) + v(gn)) / 2
let idd_ua = -1e6 * i(vdd)
echo "vout_cm = $&vout_cm"
echo "vin_cm = $&vin_cm"
echo "vcmi = $&v(vcmi)"
echo "vbcm = $&v(vbcm)"
echo "vcmfb = $&v(cmfb)"
echo "vibias = $&v(ibias)"
echo "idd_ua = $&idd_ua"

* SWING
dc vd -0.05 0.05 0.0005
let god = v(gp) - v(gn)
let ood = v(outp) - v(outn)
wrdata swing.txt god ood

* DIFFERENTIAL LOOP: voltage injection, then current injection
alter vip ac = 1
alter vin ac = -1
ac dec 40 1 10g
let vxd = v(np) - v(nn)
let vyd = v(gp) - v(gn)
let vod = v(outp) - v(outn)
wrdata dm_v.txt vxd vyd vod
alter vip ac = 0
alter vin ac = 0
alter iip ac = 1
alter iin ac = -1
ac dec 40 1 10g
let iyd = i(vip) - i(vin)
wrdata dm_i.txt iyd
alter iip ac = 0
alter iin ac = 0

* COMMON-MODE LOOP, broken at the CMFB pin
alter vic ac = 1
ac dec 40 1 10g
wrdata cm_v.txt v(cmn) v(cmfb)
alter vic ac = 0
alter iic ac = 1
ac dec 40 1 10g
wrdata cm_i.txt i(vic)
alter iic ac = 0

* NOISE referred to the differential gate voltage; the network's resistors are noiseless
noise v(outp, outn) vd dec 20 10 100meg
* noise leaves the integrated plot current; the spectrum is the plot before it
setplot previous
let noise_1khz_nv = 1e9 * inoise_spectrum[40]
let noise_1mhz_nv = 1e9 * inoise_spectrum[100]
echo "noise_1khz_nv = $&noise_1khz_nv"
echo "noise_1mhz_nv = $&noise_1mhz_nv"
noise v(outp, outn) vd dec 20 10 40k
let noise_band_uv = 1e6 * inoise_total
echo "noise_band_uv = $&noise_band_uv"
.endc
.end
