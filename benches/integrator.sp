* integrator: settling, common-mode recovery and the second OTA's input common mode, int1 and int2 in their loop

* int1 and int2 in cascade with the comparator on v2, the clock generator, the DAC drive and refs, as in sdm2, with
* the input at VCM. Four runs: A starts with each CMFB pin at its VBCM and, at period 40, forces the largest DAC
* step on int1 (input -0.9 V differential, bit 1, after a bit 0 at period 39); B repeats A with CLK held low, so
* phi2 held high, for ten more periods from period 40's phi2; C and D start with the CMFB pins at VSSA and VDDA.
* settle_pct is int1's; int2's step in that period depends on the loop's state, so its error is printed in mV.
.param period=97.65625n edge=0.2n high=48.628125n
.param step=40 hold=0 cm1start=0.9 cm2start=0.9 mirror=0
.param rise0={5n + (step - 1) * period} rise1={5n + step * period} rise2={5n + (step + 1) * period}
.param held={10 * period * hold}
.csparam period_s={period}
.csparam step_k={step}
.csparam half={vdd / 2}
.csparam supply={vdd}
.option reltol=1e-4

xck vdd 0 clk phi1 phi1b phi1e phi1db phi2 phi2b phi2e clkgen
xcmp vdd 0 v2p v2n phi1 y yb dout comparator
xdrv vdd 0 phi2b yd ydb d1 d1b d0 d0b dacdrive
xrefs vdd 0 0 ibias vcm ib1 ib2 refs
xint1 vdd 0 0 inp inn vcm ib1 phi1 phi1b phi1e phi1db phi2 phi2b phi2e d1 d1b d0 d0b v1p v1n int1
xint2 vdd 0 0 v1p v1n vcm ib2 phi1 phi1b phi1e phi1db phi2 phi2b phi2e d1 d1b d0 d0b v2p v2n int2
cdout dout 0 100f
.ic v(xint1.cmfb)={cm1start} v(xint2.cmfb)={cm2start}

* BIAS: 10 uA into IBIAS, from an ideal source or with mirror=1 through a PMOS mirror from VDDA
iin vdd ibias {10u * (1 - mirror)}
xmirror ibias pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 m=1
xref pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 m=1
iref pref 0 {10u * mirror}

* CLOCK: in run B the CLK of period 40 stays low for ten periods longer, and every later edge follows that late
vfirst first 0 pulse(0 {vdd} 5n {edge} {edge} {high} {period})
vlater later 0 pulse(0 {vdd} {5n + held} {edge} {edge} {high} {period})
vkeep keep 0 pwl(0 1 {rise1 + 60n} 1 {rise1 + 60.1n} 0)
vresume resume 0 pwl(0 0 {rise1 + 60n + held} 0 {rise1 + 60.1n + held} 1)
bclk clk 0 v = v(first) * v(keep) + v(later) * v(resume)

* BIT: the comparator's, except a forced 0 in period 39 and 1 in period 40, changed only while phi1 is high
vforce force 0 pwl(0 0 {rise0 + 20n} 0 {rise0 + 20.1n} 1 {rise2 + 20n + held} 1 {rise2 + 20.1n + held} 0)
vforced forced 0 pwl(0 0 {rise1 + 20n} 0 {rise1 + 20.1n} {vdd})
byd yd 0 v = v(force) > 0.5 ? v(forced) : v(y)
bydb ydb 0 v = {vdd} - v(yd)

* INPUT at VCM: -0.9 V differential for period 40's sample, changed in phi2
vdiff diff 0 pwl(0 0 {rise0 + 70n} 0 {rise0 + 71n} -0.9 {rise1 + 70n + held} -0.9 {rise1 + 71n + held} 0)
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* SAMPLERS: ideal sample-and-holds of the output common-mode errors, 2 ns before each CLK rise (end of phi2), and of
* the second OTA's input common mode against its VCMI, there and 2 ns before each CLK fall (end of phi1)
vend2 end2 0 pulse(0 1 3n 0.1n 0.1n 0.5n {period})
vends ends 0 pulse(0 1 3n 0.1n 0.1n 0.5n {period / 2})
bcmerr cmerr 0 v = max(abs((v(v1p) + v(v1n)) / 2 - v(vcm)), abs((v(v2p) + v(v2n)) / 2 - v(vcm)))
bin2err in2err 0 v = abs((v(xint2.vgp) + v(xint2.vgn)) / 2 - v(xint2.vcmi))
scmerr cmerr cmheld end2 0 sample
sin2err in2err in2held ends 0 sample
ccmheld cmheld 0 1p
cin2held in2held 0 1p
.model sample sw vt=0.5 vh=0 ron=1 roff=1e15

vdd vdd 0 {vdd}

.control
set simulated = 0

* RUN A: the start as designed, each CMFB pin at the VBCM its OTA's replica gives
op
let vb1 = v(xint1.vbcm)
let vb2 = v(xint2.vbcm)
alterparam cm1start = $&vb1
alterparam cm2start = $&vb2
reset
tran 1.953125n 6.25u
let periods = $simulated + 6.25u / period_s
set simulated = "$&periods"

* ends of phi2 of periods 39 and 40, the step's start and end
let t39 = 5n + step_k * period_s
let t40 = 5n + (step_k + 1) * period_s
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
meas tran end39 when v(phi2)=$&half fall=1 td=$&t39
meas tran end40 when v(phi2)=$&half fall=1 td=$&t40
meas tran v1_39 find v1 at=$&end39
meas tran v2_39 find v2 at=$&end39
meas tran v1_40 find v1 at=$&end40
meas tran v2_40 find v2 at=$&end40
set v1_start = "$&v1_39"
set v2_start = "$&v2_39"
set v1_a = "$&v1_40"
set v2_a = "$&v2_40"

* the second OTA's input common mode against its VCMI, the largest at the ends of the phases from period 3 on
let from3 = 3 * period_s
meas tran deviation max v(in2held) from=$&from3 to=6.25u
let in2_cm_dev_mv = 1e3 * deviation
set in2_dev = "$&in2_cm_dev_mv"

* int2's Cs2 left plates against VCMO as phi2e opens at the end of each phi2, the largest from period 3 on
let plate_worst = 0
let k = 3
while k < 63
  let during = 5n + (k + 0.75) * period_s
  meas tran opened when v(phi2e)=$&half fall=1 td=$&during
  meas tran plate_p find v(xint2.sp) at=$&opened
  meas tran plate_n find v(xint2.sn) at=$&opened
  meas tran plate_cm find v(vcm) at=$&opened
  let error_p = abs(plate_p - plate_cm)
  let error_n = abs(plate_n - plate_cm)
  let larger = (error_p + error_n + abs(error_p - error_n)) / 2
  let plate_worst = (plate_worst + larger + abs(plate_worst - larger)) / 2
  let k = k + 1
end
let cs2_return_mv = 1e3 * plate_worst
set cs2_return = "$&cs2_return_mv"

* per-period record of int1 for the model: v1 at the end of each phi2, and the input less the DAC of that period
let k = 10
while k < 39
  let at = 5n + (k + 1) * period_s - 1n
  meas tran out find v1 at=$&at
  meas tran bit find v(yd) at=$&at
  let drive = supply - 2 * bit
  echo "int1_out_$&k = $&out"
  echo "int1_drive_$&k = $&drive"
  let k = k + 1
end

* RUN B: phi2 of period 40 held ten periods longer
alterparam hold = 1
reset
tran 1.953125n 5.1u
let periods = $simulated + 5.1u / period_s
set simulated = "$&periods"
let t40b = 5n + (step_k + 11) * period_s
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
meas tran end40b when v(phi2)=$&half fall=1 td=$&t40b
meas tran v1_b find v1 at=$&end40b
meas tran v2_b find v2 at=$&end40b
let settle1 = 100 * abs(($v1_a) - v1_b) / abs(v1_b - ($v1_start))
let error2_mv = 1e3 * abs(($v2_a) - v2_b)
set settle = "$&settle1"
let step1 = v1_b - ($v1_start)
let step2 = v2_b - ($v2_start)
echo "v1_step_v = $&step1"
echo "v2_step_v = $&step2"
echo "error_int2_mv = $&error2_mv"

* RUNS C AND D: each CMFB pin from VSSA, then from VDDA
alterparam hold = 0
set recovery = 0
foreach start 0 1
  let rail = $start * supply
  alterparam cm1start = $&rail
  alterparam cm2start = $&rail
  reset
  tran 1.953125n 10.75u
  let periods = $simulated + 10.75u / period_s
  set simulated = "$&periods"
  meas tran final find v(cmheld) at=10.74u
  let last = 10.75u / period_s
  if final < 10m
    meas tran settled when v(cmheld)=10m fall=last
    let last = floor(settled / period_s)
  end
  let final_mv = 1e3 * final
  echo "cm_final_mv_from_$start = $&final_mv"
  echo "cm_recovery_from_$start = $&last"
  let worse = ($recovery + last + abs($recovery - last)) / 2
  set recovery = "$&worse"
end

echo "settle_pct = $settle"
echo "cs2_return_mv = $cs2_return"
echo "in2_cm_dev_mv = $in2_dev"
echo "cm_recovery_periods = $recovery"
echo "simulated_periods = $simulated"
rusage time
.endc
.end
