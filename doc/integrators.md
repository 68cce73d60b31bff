# Integrators

`int1` and `int2` are drawn by one generator, `borlap/blocks/integrator.py`, from their capacitor values. Each holds one `ota`, one common-centroid `cap_array` with both sides, the switches of the plan, a switched-capacitor CMFB and its own deep n-well. `xschem/int1.sch` and `xschem/int2.sch` are their LVS references, drawn from the same tables of parts by `python -m borlap.blocks.schematic`.

## Circuit

| Part | int1 | int2 |
|---|---|---|
| Array (units) | cap_array_w13p065_l13p065_r1x4x1x4: Cs1p, Ci1p, Cs1n, Ci1n of 1:4:1:4 x 0.35 pF | cap_array_w6p91_l6p91_r2x1x4x2x1x4: Cs2p, Cd2p, Ci2p, Cs2n, Cd2n, Ci2n of 2:1:4:2:1:4 x 0.1 pF |
| Sampling (phi1) | bootstrap_switch onto each Cs1 left plate (lp, ln) | bootstrap_switch from v1 onto each Cs2 left plate (sp, sn) |
| DAC (phi2 and the held bit) | tgate_wn1p0_wp3p0_l0p15 from lp and ln to VDDA and VSSA, four | the same on the Cd2 left plates (dp, dn), four |
| Mid-rail gates | | Cs2 return to VCMO in phi2 (tgate_wn6p0_wp2p0_l0p15, two), Cd2 plate short in phi1 (tgate_wn6p0_wp12p0_l0p15_f4, one) |
| Right plates | nfets of 2/0.15 um to VCMI in phi1e and to the OTA's input in phi2e, two per side | the same; Cs2 and Cd2 of a side share their right plate |
| CMFB | Cc 6.8 x 6.8 um (0.098 pF) from each output to the CMFB pin; Cr 3.2 x 3.2 um (23 fF) per side, charged to VCMO - VBCM in phi1 and put across Cc in phi2 through four tgate_wn2p0_wp4p0_l0p15 per side | the same |
| Transistors | 135 (87 of them the OTA's) | 147 |

The p side's right plate feeds the OTA's INN, so OUTP integrates INP. Top plates face the OTA's inputs and bottom plates the switches and outputs, because the bottom plate carries the larger parasitic. The DAC gates are driven by `dacdrive` (note Clock generator, comparator and DOUT timing): D1 and D1B put VDDA on the p plate and VSSA on the n plate for a held 1.

| Port | Function |
|---|---|
| INP, INN | input (int1) or v1 (int2), sampled in phi1 |
| OUTP, OUTN | output |
| VCMO | VDDA/2 from refs: the Cs2 return and Cr's reference |
| IBIAS | the OTA's bias, sunk by refs (IB1, IB2) |
| PHI1, PHI1B, PHI1E, PHI1DB, PHI2, PHI2B, PHI2E | phases from clkgen |
| D1, D1B, D0, D0B | DAC enables from dacdrive |
| VDDA, VSSA, VSUB | supplies; VSUB ties the substrate rings |

## Sizing by hand

- **CMFB capacitors.** Cr/Cc = 23/98 = 0.23, so each phi2 takes Cr/(Cr + Cc) = 0.19 of the common-mode error, about a fifth, as the plan asks. The CMFB pin also carries the gates of the OTA's CMFB half, about 0.7 pF, but the output stage follows the pin with a large common-mode gain, so Cc acts as if much larger and the gate capacitance drops out of the ratio.
- **CMFB gates.** tgate_wn2p0_wp4p0_l0p15 is the 2/4 um gate that the plan gives 92 kohm at mid-rail at ss, -40 C, 1.62 V, and that reads 106 kohm here (note Bootstrapped sampling switch and the mid-rail gates). On Cr that is 106 kohm x 23 fF = 2.4 ns against T/20 = 4.9 ns.
- **Right-plate nfets.** At VCMI (0.25 V) a 2/0.15 um nfet has 1.37 V of gate drive at 1.62 V, about 0.5 kohm at ss, -40 C, so 0.2 ns on Cs1.
- **Sampling and DAC switches** are the bootstrapped switch (note Bootstrapped sampling switch and the mid-rail gates) and the DAC gate of DR13.

## Floor plan

One horizontal channel of met2 tracks runs across the cell. The array sits over it and reaches it from its lower edge: each top-plate spine from its lower end, each bottom-plate spine through a met4 extension and a via3 beside the cage. Under the channel, a row holds the gates (gates of one cell and one pair of enables share their enable and supply rails), the bank of right-plate nfets and the four CMFB plates, placed in the gaps between the array's risers. The OTA sits under that row, its tracks carried out to risers at its left. All of this sits in one deep n-well with an n-well ring on VDDA and a p-tap ring on VSUB. The two bootstrapped switches sit outside it at the input edge, one over the channel and one under it, at least 6.3 um from every other deep n-well. int1 is 211.8 by 247.0 um and int2 224.1 by 239.0 um with their boundaries, half of dnwell.3 outside every deep n-well.

## Bench

benches/integrator.sp runs the extracted int1 and int2 in cascade, with the extracted comparator on v2, the clock generator, the DAC drive and refs, the input at VCM. IBIAS takes 10 uA from an ideal source, or with `--at mirror=1` through a PMOS mirror from VDDA. Four runs make up one bench run:

- A starts with each CMFB pin at the VBCM of its OTA. At period 40 it forces the largest DAC step on int1: the input at -0.9 V differential and the bit at 1, after a forced 0 in period 39.
- B repeats A with CLK held low for ten more periods from period 40's phi2. settle_pct is int1's error at the end of phi2 in A against B, as a percentage of the step. int2's step in that period depends on the loop's state, so its error is printed in mV (error_int2_mv).
- C and D start with both CMFB pins at VSSA and at VDDA. An ideal sample-and-hold reads each output's common mode against VCMO 2 ns before every CLK rise, late in phi2; cm_recovery_periods is the later of the two runs' last period outside 10 mV, or the run's length (110 periods) when the common mode never gets within 10 mV.
- in2_cm_dev_mv is the largest distance of int2's OTA input common mode from its VCMI, sampled 2 ns before each CLK edge from period 3 of run A.
- cs2_return_mv is the larger distance of int2's two Cs2 left plates from VCMO at the instant phi2e falls, the largest over periods 3 to 62 of run A, which include the step. The row cs2_return holds it to 6.6 mV at the corners and, as cs2_return_cold, at ss, -40 C, 1.62 V (note Bootstrapped sampling switch and the mid-rail gates).

`benches/integrator_post.py` divides ngspice's total analysis time by the simulated periods (336.4) for s_per_period. tests/test_integrator_bench.py runs the deck on stand-ins whose settling, recovery, input common mode and plate distances are known by hand.

## Results

From `signoff run signoff/mod.toml` on the extracted cells, and `signoff sim signoff/mod.toml integrator --corner ss --at temp=-40 --at vdd=1.62`, `--corner tt --at temp=-40 --at vdd=1.62` and `--corner ff --at temp=85 --at vdd=1.62` for the crossings, IBIAS from the ideal source:

| Figure | tt | ss | ff | ss, -40 C, 1.62 V | tt, -40 C, 1.62 V | ff, 85 C, 1.62 V | Row |
|---|---|---|---|---|---|---|---|
| int1 step (V, differential) | -0.670 | -0.626 | -0.715 | -0.626 | -0.626 | -0.625 | |
| settle_pct (%) | 0.010 | 0.012 | 0.031 | 0.012 | 0.004 | 0.024 | at most 0.05 |
| cs2_return_mv | 1.58 | 2.11 | 0.87 | 4.42 | 2.44 | 1.39 | at most 6.6 |
| error_int2_mv | 0.65 | 1.02 | 1.45 | 2.41 | 0.14 | 1.45 | |
| output CM after 110 periods from VSSA / VDDA (mV below VCMO) | 104 / 97 | 56 / 66 | 91 / 90 | 69 / 52 | 57 / 76 | 77 / 77 | |
| cm_recovery_periods | never | never | never | never | never | never | at most 100 |
| in2_cm_dev_mv | 87 | 43 | 141 | 97 | 81 | 50 (49.8) | at most 50 |
| s_per_period (s) | 0.69 | 0.66 | 0.75 | 0.74 | 0.74 | 0.67 | |

cs2_return holds everywhere, by a factor of 1.5 or more. settle holds at every corner and crossing. cm_recovery misses everywhere and in2_cm_dev at tt, ff and both cold crossings, and both stand in signoff/pending. The input common-mode miss follows from the output common mode: int1's outputs sit 56 to 104 mV below VCMO at the corners, and Cs2 samples v1 at int1's low common mode and returns it to VCMO, which pushes that error into int2's inputs every period and draws it from VCM. VCM at the instant phi2e falls reads 0.695 to 0.805 V over periods 3 to 62 at ss, -40 C, 1.62 V, up to 115 mV under VDDA/2. At tt it reads 0.920 to 0.953 V, above VDDA/2, because the bench's input drivers are referred to the VCM node and pump the input sampling charge through it (DR25). The crossings ran three at a time beside other simulations, which their s_per_period includes.

### The output common-mode offset

The switched-capacitor CMFB settles where the output common mode minus VCMO equals the CMFB pin voltage the OTA really needs minus VBCM, so every bias shift that the DC replica behind VBCM does not see reaches the output about one to one. We took int1's offset apart in scratch decks on the schematic netlists at tt (the whole loop as in the bench, average of periods 78 to 80):

| Part | int1 (mV) | int2 (mV) |
|---|---|---|
| VCM at the end of phi1, when Cr samples it, against VCM at the bench's sample: VCM ripples between 0.900 and 0.916 V | -14.8 | -14.8 |
| Cr's voltage against VCMO - VBCM: VBCM and VCM are kicked as phi1 opens | -10.5 | -10.8 |
| charge lost where Cr's CMFB-side plate swings between VBCM and the pin | -6.4 | -5.9 |
| the CMFB pin's average against its DC value: a dynamic bias shift in the OTA | -26.5 | -3.3 |
| the pin's ripple at the sample, through Cc | -14.0 | +0.1 |
| the rest (replica mismatch, drift late in phi2) | -4.7 | +0.9 |
| total, at the bench's sample | -77.0 | -33.9 |

The largest part is dynamic. In the loop the second stage's nfets carry 93 to 94 uA on average against 77.4 uA at DC, because the first stage's output common mode sits at about 0.700 V late in phi2 against 0.683 V at DC, kicked up when the OTA slews at the start of phi2. The CMFB half must then carry about 55 uA instead of 38.6 uA, which puts the pin 27 mV below VBCM. A DC sweep of the OTA alone moves the needed pin voltage by less than 0.1 mV over 0 to 0.45 V of differential output, so no static term explains it. Charge into the pin through the OTA itself is at most 0.26 fC over three periods, against 4.7 fC moved by Cr. The extracted cells add wiring to the CMFB and Cr nodes and read 67 to 134 mV in the last sign-off run.

Attempts, in the same scratch decks at tt (mean of the last 9 to 12 periods and its range over periods, recovery from both CMFB pins at VSSA):

| Attempt | int1 (mV) | int2 (mV) | Recovery |
|---|---|---|---|
| as drawn | -77 [-84, -67] | -34 [-41, -26] | settles at its offset by period 55 |
| CMFB gates replaced by ideal switches | -65 | -23 | no change |
| Cc four times larger (13.6 um plates) | -83 [-86, -79] | -40 [-47, -36] | slower, period 109 |
| Cr four times larger (6.6 um plates) | -64 [-78, -48] | -25 [-33, -17] | period 51 |
| a second Cr pair in the other phase | -104 [-111, -95] | -26 [-32, -19] | period 51 |
| fixed extra pfet sources on the outputs, 12/0.5 um, gates on IBIAS | -1 [-11, 15] | +100 | |
| a servo that samples the output common mode at the end of phi2e, compares it with VCMO in a 0.4 uA integrator on a 1.6 pF hold, and drives the CMFB side of a second Cr pair through an nfet follower | +2 [-10, 17] | +5 [-2, 14] | periods 41 and 43 |

No passive rearrangement of the switched capacitors removes the offset, because each leaves the output error about equal to the pin's error. The servo does, at tt, with 43 more transistors per integrator (eight gates for its sampler, eight for the second Cr pair, seven for the integrator, two for the follower and two for an inverter). It only corrects the mean over periods: the spread of about 10 to 17 mV from period to period, and the swing within a period (-283 to +95 mV for int1, about +58 mV at the end of phi1 when int2 samples it), stay. It was run at tt only, and it is not drawn. It is the change we propose to the plan's CMFB, together with a stiffer VCM (the 15 mV ripple term), so the three rows stay pending until it is built and measured at the corners.

## Model comparison

`python -m borlap.model.integrator_fit RUN_LOG --gain-db G --ratio R --parasitic P` fits v1[n+1] = p v1[n] + g u[n] + c to run A's periods 10 to 38 of int1, where u is the input less the DAC of that period (here the DAC alone, -+VDDA), and compares p and g with equation 3.3 of the SIMSIDES thesis (section 3.2.1): the gain within 0.5% and 1 - p within a factor of 1.5. The capacitor ratio of the extracted int1 is 0.2500: Cs1 is one 13.065 um plate (351.3 fF) and 15.0 fF of wiring between its plates, Ci1 four plates and 60.0 fF, and both come out at the same ratio. The parasitic at the OTA's input is about 0.21 of Ci1 from the input pair's gate capacitance (290 fF at tt); the extracted wiring adds more (about 175 fF to fixed nodes), so the figure below is a lower bound. With the ota bench's gains on the extracted OTA (72.38, 72.78 and 72.43 dB):

| Corner | fitted gain | eq. 3.3 gain | fitted 1 - p | eq. 3.3 1 - p | residual (uV) |
|---|---|---|---|---|---|
| tt | 0.24791 | 0.24991 | 2.34e-4 | 1.11e-4 | 57 |
| ss | 0.24794 | 0.24992 | -6.0e-4 | 1.06e-4 | 155 |
| ff | 0.24763 | 0.24991 | 2.48e-4 | 1.10e-4 | 58 |

Both comparisons miss at every corner: the gain is 0.8 to 0.9% low and the leak two times high at tt and ff, negative at ss. With the parasitic raised to 0.32 the predicted leak becomes 1.4e-4 and still misses. We have not found what takes the 0.8% of gain; the record is taken 1 ns before CLK rises, while phi2 is still on, and the outputs' common mode sits 70 to 150 mV low in these runs, which shifts the OTA's operating point. The fitted leak of 1e-4 per period is 40 uV on these swings, within the scatter of the fit (57 to 155 uV rms), so the pole cannot be fitted to a factor of 1.5 from 29 periods. These are listed misses.

## Simulation cost and CI time

The bench's circuit holds 382 transistors: int1 135, int2 147, refs 35, clkgen 28, comparator 23, dacdrive 12 and the bench's two mirror pfets. It costs 0.68 to 0.78 s of ngspice time per period by the bench's own figure (table above), one thread, default options with reltol 1e-4, about 1.9 ms per transistor and period. In the sign-off run one bench run of 336 periods took 13 to 14 minutes of wall time at each corner, the four runs side by side and three more bench runs on the machine, of which 3.8 to 4.4 minutes are the last analysis and most of the rest the earlier analyses and the reloading of the netlist between runs.

sdm2 adds no transistors beyond these, so we rebuild the plan's CI table at 0.5 s per period:

| Item | Periods or work | CPU minutes |
|---|---|---|
| Build, pytest, xschem netlists | | 10 |
| Primitive sweeps | | 15 |
| Modulator drc, lvs, pex and the block benches | | 20 |
| Integrator bench at three corners | 3 x 336 | 26 |
| in2_cm_dev fault at three corners | 3 x 336 | 26 |
| sndr at three corners | 3 x 4,196 | 105 |
| psrr at three corners and 30 samples | 33 x 1,280 | 352 |
| idle tones and aggressor at tt | 2 x 4,196 | 70 |
| Faults on the sndr row | 3 x 4,196 | 105 |
| Total | | about 730 |

That is about 90 minutes on eight cores and about 6 hours on two, against the 60-minute budget. The psrr bench alone is half of it. The transistor count of every block of sdm2 so far:

| Block | Transistors |
|---|---|
| int1 (ota 87, bootstrapped switches 20, DAC gates 8, right plates 4, CMFB gates 16) | 135 |
| int2 (ota 87, bootstrapped switches 20, DAC gates 8, Cs2 returns 4, Cd2 short 8, right plates 4, CMFB gates 16) | 147 |
| refs | 35 |
| clkgen | 28 |
| comparator | 23 |
| dacdrive | 12 |
| total | 380 |

The plan's 200 and the issue's 90 per integrator are both missed: the OTA alone counts 87, 20 of them in the input pair with its dummies, and the bootstrapped switches and the CMFB gates take 36 more per integrator. The servo proposed above would add 43 more per integrator.
