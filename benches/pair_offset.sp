* OTA input pair offset at VCMI with an ideal tail and the drains held at the load voltage
* The gate difference vid is servoed until both drain currents are equal, so offset_mv is that vid.

.param vcmi=0.25 itail=20u vload=0.8
.param servo=1e9 ; V per A of drain current difference

xpair da db ga gb s vdd diff_pair_pfet_w8p75_l1p0_f8_abba_baab
itail vdd s {itail}
vda da 0 {vload}
vdb db 0 {vload}

* SERVO
bvid vid 0 v = {servo} * (i(vda) - i(vdb))
bga ga 0 v = {vcmi} + v(vid) / 2
bgb gb 0 v = {vcmi} - v(vid) / 2

vdd vdd 0 {vdd}

.control
op
let offset = 1000 * v(vid)
let ida = 1e6 * i(vda)
let idb = 1e6 * i(vdb)
let tail = ida + idb
echo "offset_mv = $&offset"
echo "ida_ua = $&ida"
echo "idb_ua = $&idb"
echo "tail_ua = $&tail"
echo "vs = $&v(s)"
.endc
.end
