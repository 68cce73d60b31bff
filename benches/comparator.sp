* comparator: decision time at 1 mV, kickback into the second integrator's output, offset

* Each input is fed as the second integrator feeds it, stood in for by an ideal source through 1 kohm onto
* 0.4 pF (Ci2). Y and YB carry 10 fF for the DAC gate logic and DOUT carries 100 fF.
* A bisection on the differential trim finds the trip point, the input at which Y flips.
* The run that follows is centred on it, so that a mismatch sample is tested at 1 mV from its own trip point:
* periods 0 and 1 at the trip point, period 2 at +big and period 3 at -big for the kickback, period 4 at +small
* (Y rises) and period 5 at -small (Y falls) for the decision time. The input moves 5 ns into a period, on a 5 ns ramp.
.param vcm={vdd/2} small=1m big={0.52*vdd} rload=1k cload=0.4p
.param period=97.65625n rise=49.828125n edge=0.2n

xcmp vdd 0 inp inn strobe y yb dout comparator
cy y 0 10f
cyb yb 0 10f
cdout dout 0 100f

* INPUTS
vtrim trim 0 0
vswing swing 0 pwl(0 0 200.3125n 0 205.3125n {big} 297.96875n {big} 302.96875n {-big}
+ 395.625n {-big} 400.625n {small} 493.28125n {small} 498.28125n {-small})
bsp sp 0 v = {vcm} + (v(trim) + v(swing)) / 2
bsn sn 0 v = {vcm} - (v(trim) + v(swing)) / 2
rp sp inp {rload}
rn sn inn {rload}
cp inp 0 {cload}
cn inn 0 {cload}

* STROBE: high from 49.83 ns to 96.16 ns of each period, as phi1
vstrobe strobe 0 pulse(0 {vdd} {rise} {edge} {edge} 46.128125n {period})

vdd vdd 0 {vdd}

.control
* The worst of several readings is built up two at a time as (a + b + |a - b|) / 2, so a reading that is missing
* leaves the worst undefined rather than smaller. Each step has a name of its own because a let that fails keeps
* the old value.

* TRIP POINT: twelve halvings of +-64 mV. Each trial runs two periods at the trial input and reads Y 2 ns before
* STROBE falls in the second, because the first decision after the operating point can differ from the later ones
* by a millivolt.
* The search's own vectors live in the const plot, which destroy all keeps, so each write is made from there.
setplot const
let low = -0.064
let high = 0.064
let count = 0
while count < 12
  let trial = (low + high) / 2
  alter vtrim dc = $&trial
  tran 0.05n 191.85n
  meas tran decided find v(y) at=191.75n
  meas tran supply find v(vdd) at=191.75n
  if decided > supply / 2
    setplot const
    let high = trial
  else
    setplot const
    let low = trial
  end
  let count = count + 1
  destroy all
end
let trip = (low + high) / 2
let offset_mv = 1000 * trip
echo "offset_mv = $&offset_mv"

* RUN AROUND THE TRIP POINT
alter vtrim dc = $&trip
tran 0.05n 590.625n
let half = v(vdd) / 2
let kick = abs((v(inp) - v(inn)) - (v(sp) - v(sn)))
let split = abs(v(xcmp.lp) - v(xcmp.ln))

* DECISION TIME: STROBE through VDD/2 to Y through VDD/2, Y rising in period 4 and falling in period 5
meas tran strobe4 when v(strobe)=half rise=5
meas tran strobe5 when v(strobe)=half rise=6
meas tran y4 when v(y)=half rise=1 td=strobe4
meas tran y5 when v(y)=half fall=1 td=strobe5
let resolve_rise_ns = 1e9 * (y4 - strobe4)
let resolve_fall_ns = 1e9 * (y5 - strobe5)
let resolve_ns = (resolve_rise_ns + resolve_fall_ns + abs(resolve_rise_ns - resolve_fall_ns)) / 2
echo "resolve_rise_ns = $&resolve_rise_ns"
echo "resolve_fall_ns = $&resolve_fall_ns"
echo "resolve_ns = $&resolve_ns"

* REGENERATION: the latch nodes' split growing from 0.1 V to 0.3 V in period 4
meas tran split1 when split=0.1 rise=1 td=strobe4
meas tran split3 when split=0.3 rise=1 td=strobe4
let regen_ns = 1e9 * (split3 - split1) / ln(3)
echo "regen_ns = $&regen_ns"

* KICKBACK: from 5 ns before each strobe to 4 ns into the next period, clear of the input ramps
meas tran k2 max kick from=240.3125n to=296.96875n
meas tran k3 max kick from=337.96875n to=394.625n
meas tran k4 max kick from=435.625n to=492.28125n
meas tran k5 max kick from=533.28125n to=589.9375n
let kick_big_mv = 1000 * (k2 + k3 + abs(k2 - k3)) / 2
let kick_small_mv = 1000 * (k4 + k5 + abs(k4 - k5)) / 2
let kickback_mv = (kick_big_mv + kick_small_mv + abs(kick_big_mv - kick_small_mv)) / 2
echo "kick_big_mv = $&kick_big_mv"
echo "kick_small_mv = $&kick_small_mv"
echo "kickback_mv = $&kickback_mv"
.endc
.end
