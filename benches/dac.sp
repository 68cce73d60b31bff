* dac: the DAC's enables against phi1, and the left plates of Cs1 they drive, the clock generator strobing the comparator

* The input alternates between +1 mV and -1 mV, changed in phi2, so the held bit toggles every period with the
* comparator's slowest decision. Each left plate of Cs1 samples its side of a 0.4 V differential input through the
* bootstrapped switch in phi1 and goes to VDDA or VSSA through two DAC gates in phi2, as in the first integrator.
* The right plates sit on VCMI. The enables also carry the gates of the second integrator's Cd2 DAC and their wiring.
.param edge=0.2n vcmi=0.25
.csparam half={vdd/2}

xck vdd 0 clk phi1 phi1b phi1e phi1db phi2 phi2b phi2e clkgen
xcmp vdd 0 inp inn phi1 y yb dout comparator
xdrv vdd 0 phi2b y yb d1 d1b d0 d0b dacdrive
cdout dout 0 100f
cphi1b phi1b 0 40f
cphi1e phi1e 0 20f
cphi1db phi1db 0 20f
cphi2b phi2b 0 30f
cphi2e phi2e 0 20f
cphi2 phi2 0 60f
cd1 d1 0 10f
cd0 d0 0 10f
cd1b d1b 0 20f
cd0b d0b 0 20f

* LEFT PLATES: a held 1 puts VDDA on the p plate and VSSA on the n plate, a held 0 the other way
xsp vdd 0 0 sigp platep phi1 phi1db bootstrap_switch
xsn vdd 0 0 sign platen phi1 phi1db bootstrap_switch
xp1 platep vdd d1 d1b vdd 0 tgate_wn1p0_wp3p0_l0p15
xp0 platep 0 d0 d0b vdd 0 tgate_wn1p0_wp3p0_l0p15
xn1 platen 0 d1 d1b vdd 0 tgate_wn1p0_wp3p0_l0p15
xn0 platen vdd d0 d0b vdd 0 tgate_wn1p0_wp3p0_l0p15
csp platep right 0.35p
csn platen right 0.35p
vright right 0 {vcmi}
vsigp sigp cm 0.2
vsign sign cm -0.2

vclk clk 0 pulse(0 {vdd} 5n {edge} {edge} 48.628125n 97.65625n)
* +1 mV for the decisions of periods 0, 2 and 4, -1 mV for 1 and 3, each switched 20 ns after CLK falls
vdiff diff 0 pwl(0 1m 73.828125n 1m 74.828125n -1m 171.484375n -1m 172.484375n 1m 269.140625n 1m 270.140625n -1m
+ 366.796875n -1m 367.796875n 1m)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
vcm cm 0 {vdd/2}

vdd vdd 0 {vdd}

.control
tran 0.02n 420n

* EDGES: CLK rises at 5 ns + k T. Period 2 holds a 1, so D1 enables its phi2, and period 3 a 0, so D0 does. Each
* gate is on from its pfet's enable falling and off from its nfet's enable falling.
meas tran phi1_fall2 when v(phi1)=$&half fall=1 td=200n
meas tran phi1_rise3 when v(phi1)=$&half rise=1 td=250n
meas tran phi1_fall3 when v(phi1)=$&half fall=1 td=298n
meas tran phi1_rise4 when v(phi1)=$&half rise=1 td=350n
meas tran on1 when v(d1b)=$&half fall=1 td=200n
meas tran off1 when v(d1)=$&half fall=1 td=200n
meas tran on0 when v(d0b)=$&half fall=1 td=298n
meas tran off0 when v(d0)=$&half fall=1 td=298n
let make1 = 1e9 * (on1 - phi1_fall2)
let make0 = 1e9 * (on0 - phi1_fall3)
let break1 = 1e9 * (phi1_rise3 - off1)
let break0 = 1e9 * (phi1_rise4 - off0)
* The least of two as (a + b - |a - b|) / 2, undefined where a reading is missing
let make_ns = (make1 + make0 - abs(make1 - make0)) / 2
let break_ns = (break1 + break0 - abs(break1 - break0)) / 2
let gap_ns = (make_ns + break_ns - abs(make_ns - break_ns)) / 2

* THE SAMPLING SWITCH: it turns off only when its delayed complement PHI1DB rises, so the DAC gate's turn-on is also
* read from there, and the charge that the input source gives from 5 ns before phi1 falls to 10 ns after shows any
* overlap
meas tran late_rise2 when v(phi1db)=$&half rise=1 td=200n
meas tran late_rise3 when v(phi1db)=$&half rise=1 td=298n
let after1 = 1e9 * (on1 - late_rise2)
let after0 = 1e9 * (on0 - late_rise3)
let after_ns = (after1 + after0 - abs(after1 - after0)) / 2
let begin2 = phi1_fall2 - 5n
let begin3 = phi1_fall3 - 5n
let end2 = phi1_fall2 + 10n
let end3 = phi1_fall3 + 10n
meas tran q1 integ i(vsigp) from=$&begin2 to=$&end2
meas tran q0 integ i(vsigp) from=$&begin3 to=$&end3
let kick1 = 1e15 * abs(q1)
let kick0 = 1e15 * abs(q0)
let kick_fc = (kick1 + kick0 + abs(kick1 - kick0)) / 2

* THE IDLE ENABLE: the largest level on the enable that must stay off through the other's phi2
meas tran idle0 max v(d0) from=$&phi1_fall2 to=$&phi1_rise3
meas tran idle1 max v(d1) from=$&phi1_fall3 to=$&phi1_rise4
let idle_mv = 1e3 * (idle0 + idle1 + abs(idle0 - idle1)) / 2

* PLATES: each plate's distance from its rail 1 ns before its gate turns off
let at1 = off1 - 1n
let at0 = off0 - 1n
meas tran p1 find v(platep) at=$&at1
meas tran n1 find v(platen) at=$&at1
meas tran p0 find v(platep) at=$&at0
meas tran n0 find v(platen) at=$&at0
let errp1 = 1e3 * abs(2 * half - p1)
let errn1 = 1e3 * abs(n1)
let errp0 = 1e3 * abs(p0)
let errn0 = 1e3 * abs(2 * half - n0)
let err1 = (errp1 + errn1 + abs(errp1 - errn1)) / 2
let err0 = (errp0 + errn0 + abs(errp0 - errn0)) / 2
let plate_err_mv = (err1 + err0 + abs(err1 - err0)) / 2

echo "make_high_ns = $&make1"
echo "make_low_ns = $&make0"
echo "break_high_ns = $&break1"
echo "break_low_ns = $&break0"
echo "gap_ns = $&gap_ns"
echo "after_switch_ns = $&after_ns"
echo "kick_high_fc = $&kick1"
echo "kick_low_fc = $&kick0"
echo "kick_fc = $&kick_fc"
echo "idle_mv = $&idle_mv"
echo "plate_err_mv = $&plate_err_mv"
.endc
.end
