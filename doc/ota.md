# OTA

`ota` is the fully differential two-stage Miller OTA that both integrators use. The first stage is the signed-off pfet pair of 70 um2 per device on an nfet load with a local common-mode feedback. The second stage is an nfet common source on each side with a pfet source split in two halves, one on the bias and one on the CMFB pin that the integrator's switched-capacitor CMFB drives. Each side has a Miller capacitor in series with a triode nfet as nulling resistor. Every device is an nfet_01v8, a pfet_01v8 or a cap_mim_m3_1. The schematic is `xschem/ota.sch` with its symbol `xschem/ota.sym`, and `borlap/blocks/ota.py` draws the layout.

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, common mode at VCMI |
| OUTP, OUTN | output | differential output, common mode at VCMO when the CMFB is closed |
| CMFB | input | gate of the CMFB half of the second-stage sources |
| VBCM | output | the CMFB pin voltage at which the output common mode sits at VCMO, from a replica |
| VCMI | output | the input common mode, from a replica of the input pair |
| IBIAS | input | 3.75 uA drawn out of the pin towards VSSA (the pin is a pfet diode) |

## Circuit

| Devices | Size (um, per finger) | Fingers | Role |
|---|---|---|---|
| MA, MB | pfet 8.75/1 | 8 each, ABBA/BAAB | input pair, the cell diff_pair_pfet_w8p75_l1p0_f8_abba_baab |
| MT | pfet 7.5/1 | 8 | tail, 30 uA |
| M3A, M3B | nfet 3.5/2 | 4 each, ABBA | first-stage load, 15 uA a side |
| MRA, MRB | nfet 0.42/6.5 | 1 each | local CMFB: triode devices from each first-stage output to the load gates, gate on VDDA |
| M5A, M5B | nfet 5/0.5 | 4 each, ABBA | second stage, 40 uA a side |
| M6A, M6B | pfet 10/1 | 4 each, ABBA | fixed half of the second-stage source, on IBIAS |
| M7A, M7B | pfet 10/1 | 4 each, ABBA | CMFB half, on CMFB |
| MZA, MZB | nfet 11/0.5 | 1 each | nulling resistors, gate on VB |
| CCA, CCB | cap_mim_m3_1 15 x 15 | 1 each | Miller capacitors, 0.46 pF, bottom plate on the output |
| MB1 | pfet 7.5/1 | 1 | IBIAS diode, gate VBP = IBIAS |
| MTR, MIR, M3R, M5R, M6R, M7R | one finger of MT, of the pair (two), of M3, M5, M6, M7 | 1 or 2 | VBCM replica |
| MH, MPR, MSR | pfet 0.42/1, pfet 8.75/1 (two), nfet 3.5/2 | | VCMI replica |
| MPB, MBB, MAB | pfet 7.5/1, nfet 5/0.5, nfet 3.5/2 | 1 each | VB, the gate bias of the nulling resistors |

The first stage's outputs x1a and x1b are the gates of M5. MRA and MRB join them to the gate node of the load, so for the common mode the load is diode-connected and the first stage's output common mode is the load's Vgs, while for the differential signal the gate node is a virtual ground and each output sees the triode device in parallel with the output resistances. The second stage's current is then set by the ratio of M5 to M3 at the same Vgs, and the CMFB half M7 takes whatever M5 sinks beyond the fixed half M6. At tt M6 and M7 each carry about 19 uA, so the CMFB has about 19 uA of range either way.

VBCM comes from one finger of each device in the chain that sets that balance: MTR and MIR copy the tail and one quarter of an input device, so MTR sits at the tail's drain voltage within about 0.3 V, M3R copies the load, M5R the second stage, and M6R with the diode-connected M7R the two halves of the source. The diode's gate is the CMFB voltage at which the real stage balances. Every replica is one finger of the device it copies, because a single device of the total width scaled down was 8 to 47% off in current per width in this kit and by different amounts at each corner. With one-finger replicas the output common mode sits within 4 mV of VCMO at tt, ss and ff, and within 9 mV at the crossings.

VCMI is the input common mode at which the tail keeps a fixed headroom. MPR is two fingers of the input pair at the pair's current density with its body on VDDA, so its source-gate voltage is the pair's at every corner, and MH above it drops the tail's headroom. MH's gate is on VCMI, so it runs at an overdrive that follows the drop across it, and that drop follows the saturation voltage of a pfet at this current. VCMI is 0.36 V at tt, 0.19 V at ss and 0.51 V at ff, and the tail keeps 0.25 to 0.35 V at every corner and crossing. The plan's fixed 0.25 V would leave the tail 0.14 V at ss, -40 C, 1.62 V, where the pair needs 1.23 V of source-gate voltage with its body on VDDA.

VB is two diode-connected nfets in series, fed by MPB, one finger of the tail's mirror (3.75 uA). The lower one, MAB, is one finger of the load M3 at the load's current per finger, so it sits at the first stage's output common mode, where the nulling resistors' sources sit. The upper one, MBB, has the length of MZ and runs near threshold, so VB sits one threshold and a small overdrive above the sources of MZ, with the same body effect. MZ then conducts like MBB scaled by their widths, and Rz follows gm5: Rz x gm5 is 3.8, 4.1 and 3.4 at tt, ss and ff, 4.8 at ss, -40 C, 1.62 V and 4.2 at ff, 85 C, 1.62 V (5.9 kohm at tt, extracted cell). At ss, -40 C, 1.62 V the sources of MZ sit at 0.73 V and an nfet there needs about 0.78 V more on its gate before it conducts, so VB reaches 1.54 V and leaves MPB 76 mV, under its saturation voltage of 104 mV. MBB and MZ run near threshold so that this costs little: Rz x gm5 rises to 4.8 there. VB sits at 1.34 to 1.54 V over the corners and crossings.

MRA and MRB have their gates on VDDA, which gives them an overdrive of 0.43 V at tt, 0.30 and 0.55 V at ss and ff, 0.38 V at ff, 85 C, 1.62 V and 0.11 V at ss, -40 C, 1.62 V (extracted cell in the ota bench). On VB they too would run near threshold. A large step then moves x1a and x1b apart by more than that overdrive, one device turns off while the other conducts much more, the load gates follow the lower output and the first stage's common mode jumps, which slows the first integrator's settling several times over. With the gates on VDDA their resistance, 171 kohm per side at tt, is set by the supply and not by the bias, so it spreads more over the corners (380 kohm at ss, 82 kohm at ff, 531 kohm at ss, -40 C, 1.62 V and 229 kohm at ff, 85 C, 1.62 V). The length of 6.5 um balances two rows: a longer device lowers the CMFB margin at ss, -40 C, 1.62 V, and a shorter one the swing at ff, 85 C, 1.62 V, where the first stage's gain falls with the resistance.

The IBIAS pin is a pfet diode, so refs must sink the OTA's bias current from it. The pin sits at 0.69, 0.59 and 0.78 V at tt, ss and ff, 0.40 V at ss, -40 C, 1.62 V and 0.61 V at ff, 85 C, 1.62 V, so the sink needs a compliance of at most 0.40 V. A pfet needs 1.1 to 1.25 V of source-gate voltage here, so no pfet cascode fits under 1.62 V. The OTA's pfet sources are simple mirrors of 1 um length, and the cascode of the bias path belongs to the nfet side in refs.

## Sizing by hand

At tt, from the schematic's operating point:

| Quantity | Value |
|---|---|
| gm1, one input device | 231.5 uS at 14.5 uA (gm/Id 16) |
| gds of an input device, of a load | 0.64 and 1.09 uS |
| First-stage gain gm1 / (gds1 + gds3 + 1/R) | 30.6 (29.7 dB), R = 171 kohm (one CMFB resistor, extracted cell) |
| gm5, gds5, gds6, gds7 | 648, 4.84, 0.63, 0.63 uS at 38.6 uA |
| Second-stage gain | 106 (40.5 dB) |
| DC gain | 70.2 dB, against 69.8 dB from the bench on the extracted cell |
| Feedback factor Ci1 / (Ci1 + Cs1 + Cgg + Cp) | 1.4 / (1.4 + 0.35 + 0.29 + 0.03) = 0.68 |
| Load in phi2: Ci1 in series with the input side, Ccm, the output's own | 0.45 + 0.1 + about 0.1 pF |
| gm1 / (2 pi Cc) | 80.3 MHz with Cc = 0.459 pF (ngspice, tt) |
| Second pole gm5 / (2 pi (C1 + CL + C1 CL / Cc)), C1 about 0.12 pF | about 110 MHz |
| Nulling zero 1 / (2 pi Cc (Rz - 1/gm5)), Rz = 5.9 kohm, 1/gm5 = 1.54 kohm | 80 MHz in the left half-plane |
| Pole of Rz with C1, 1 / (2 pi Rz C1), C1 about 0.13 pF with MZ's gate | about 210 MHz |

The zero sits a little above the loop crossing, below the second pole, and lifts the phase there, and the pole of Rz with the first stage's output stays three to four times above the crossing. The open-loop gain therefore falls through unity above gm1/(2 pi Cc), at 85.6 MHz on the extracted cell at tt. Below the zero the gain follows the hand value: on the schematic the gain times the frequency at 10 MHz is 0.962 of gm1/(2 pi Cc), which `tests/test_ota.py` holds within 15%. The hand figures leave out the pair's drain capacitance and the wiring, so we do not take a phase margin from them.

The tail's 30 uA set gm1 and, through Cc, the bandwidth. The first stage slews at 30 uA / 0.46 pF = 65 V/us, so the largest step of v1 (0.34 V a side) takes about 5 ns. The load runs at 2 um for its flicker noise, which puts its gm at 0.88 of gm1.

## Compensation

The OTA's loop is closed in both phases of the integrator, and the margin must hold in each. In phi2 the first integrator's Cs1 sits on the summing node and the feedback factor is about 0.68. In phi1 Cs1 has left the summing node, Ci1 alone is around the OTA and the feedback factor rises to about 0.8, while the second integrator's Cs2 hangs on the output through its sampling switch. The loop then crosses higher, nearer the second pole, so phi1 at ff sets the compensation. Cc is 0.46 pF, and Rz x gm5 of 3.4 to 4.8 puts the nulling zero near the loop crossing, where its lead offsets the second pole. At ss, -40 C, 1.62 V the margin falls fast once Rz x gm5 passes about 5.5, which is why MBB and MZ run near threshold.

The plan asks for the margin with Cc/2 at the three corners before the compensation is frozen. On the extracted cell with the ota bench's load:

| Case (phase margin, deg) | tt | ss | ff |
|---|---|---|---|
| As built, Cc 0.46 pF | 82.0 | 88.3 | 73.2 |
| Cc/2 (the halved-Miller fault) | 49.8 | 55.7 | 42.3 |

## Margin in each phase

`benches/ota_phase.py` (`borlap/analysis/phase_loop.py`) holds the extracted int1 and int2 in their loop, int2's outputs on the extracted comparator and refs' VCM on both VCMO, with 10 uA into IBIAS, in each phase as DC levels of the phases and DAC enables. It breaks each OTA's loop at the gates of its input pair by splitting them from the summing nodes in the extracted netlist, and reads the loop gain by Middlebrook's double injection and the OTA's own gain from its gates to its outputs. Nodes that only switching defines get DC paths that no AC signal sees: the summing nodes follow VCMI plus the output difference through 1e12 H, the CMFB pin sits on VBCM through 1 Gohm, each boost capacitor's top plate on its input plus 0.86 VDDA through 1 Gohm, and int2's Cd2 plates on VCM through 1 Gohm. `tests/test_phase_loop.py` runs it on a two-pole loop of known margin.

Each row takes the worse of the two integrators; int2's OTA, with Ci2 of 0.4 pF and the comparator as its load, keeps 20 degrees or more above int1's.

| Row | Limit | tt | ss | ff | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V |
|---|---|---|---|---|---|---|
| ota_pm_phi1 (project), deg | 55 | 67.9 | 72.1 | 61.7 | 63.1 | 67.3 |
| ota_pm_phi2 (project), deg | 55 | 76.4 | 81.2 | 69.8 | 76.2 | 76.0 |
| ota_ugbw_phi1 (project), MHz | 50 | 68.0 | 59.8 | 80.4 | 93.4 | 68.2 |
| ota_ugbw_phi2 (project), MHz | 50 | 69.6 | 60.2 | 83.2 | 94.7 | 70.8 |

The loop crosses at 55, 49 and 64 MHz in phi1 and at 45, 39 and 54 MHz in phi2 at tt, ss and ff, and at 76 MHz in phi1 at ss, -40 C, 1.62 V, where Rz x gm5 is highest. The corners come from `signoff run signoff/mod.toml`. The crossings come from `signoff sim signoff/mod.toml integrator ota ota_phase midrail_ron --corner ss --at temp=-40 --at vdd=1.62` and `--corner ff --at temp=85 --at vdd=1.62`.

## Layout

The OTA is 120 by 57 um (6,816 um2 as signoff measures it). The pfets sit in a row above a routing channel and the nfets in a row below it: the second-stage source pairs, the input pair and a bank of the single pfets on top, a bank of the single nfets, the second-stage pair and the load pair below, and the two Miller capacitors at the right, one above and one below the channel. Every pair is a `diff_pair` cell with its own ring, and the banks (`borlap/blocks/place.py`) put their single devices in one ring each with every gate brought out beside its device. The channel (`borlap/blocks/route.py`) holds one met2 track per net, and each pin reaches its track by a straight met3 riser, so no two nets share a layer where they cross. Risers of different nets keep 0.7 um between centres where their spans overlap, and keep clear of the met3 of the cells they pass and 1.2 um from the Miller capacitors' bottom plates. The ports are labelled on their tracks.

The matched pairs give the input devices, the loads, the second stage and both source halves a common centroid each. The single devices of the banks are not interleaved with the devices they copy, so the replicas carry their own mismatch, which the VBCM error adds to the output common mode.

The layout does not use the `cascode_mirror` primitive, because no current in the OTA is mirrored through a cascode (see above).

## Results

`signoff run signoff/mod.toml`, extracted cell, limits of the specification and the project's rows:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| gain_db | 69.76 | 73.03 | 66.01 | ota_gain, at least 60 |
| ugbw_mhz | 85.6 | 80.8 | 97.3 | ota_ugbw, at least 50 |
| pm_deg | 82.01 | 88.32 | 73.21 | ota_pm, at least 55 |
| cmfb_pm_deg | 72.36 | 58.30 | 82.56 | ota_cmfb_pm, at least 45 |
| swing_v, per side | 0.708 | 0.628 | 0.776 | ota_swing, at least 0.6 |
| VDDA current, uA | 130.4 | 131.4 | 124.9 | |
| VCMI, V | 0.363 | 0.193 | 0.512 | |
| Output common mode minus VCMO, mV | -1.8 | -3.7 | -0.7 | |
| Input noise at 1 kHz, nV/rtHz | 223 | 236 | 204 | |
| Input noise at 1 MHz, nV/rtHz | 27.1 | 31.0 | 22.1 | |
| Input noise 10 Hz to 40 kHz, uV rms | 20.9 | 22.2 | 19.1 | |

The ota bench loads the OTA as the first integrator does in phi2, with ideal capacitors and without the integrators' wiring, so its margin lies above the phase rows' (Margin in each phase). The DC gain is lowest at ff, 66.0 dB, where the local CMFB devices conduct most. The halved-Miller fault (`tests/faults/ota_half_miller.patch`, both capacitors at 10.6 um, drawn and netlisted) is caught by ota_pm at tt and ff (49.8 and 42.3 degrees) and reads 55.7 degrees at ss.

The noise is referred to the differential gate voltage, with the bench's resistors noiseless. The in-band figure is mostly flicker noise, 19 to 22 uV against the 14 uV the plan budgeted, and about 1.5 times the thermal share. In the modulator the white part is sampled over the closed-loop noise bandwidth, which the sndr bench's noise sources must take from these densities (DR20).

The swing figure is read from a dc sweep in 0.5 mV steps at the gates, which moves each output by about 9 mV a step. The sweep runs slowly under signoff's ngspice compatibility mode, where every point of a dc sweep starts with gmin stepping (0.12 s a point against 1.4 ms without it), so the steps are no finer.

## Crossings

Run once outside CI with `signoff sim signoff/mod.toml integrator ota ota_phase midrail_ron --corner ss --at temp=-40 --at vdd=1.62` and `--corner ff --at temp=85 --at vdd=1.62`, on the extracted cell with IBIAS from the bench's ideal sink:

| Figure | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V |
|---|---|---|
| gain_db | 77.87 | 68.92 |
| ugbw_mhz | 141.4 | 87.7 |
| pm_deg | 65.18 | 78.86 |
| cmfb_pm_deg | 46.47 | 65.65 |
| swing_v | 0.695 | 0.607 |
| VCMI, V | 0.121 | 0.283 |
| IBIAS pin, V | 0.398 | 0.614 |
| Output common mode minus VCMO, mV | -8.5 | -2.8 |

Every row holds at both crossings, and so do the phase rows (Margin in each phase). The thinnest margins are the CMFB margin at ss, -40 C, 1.62 V and the swing at ff, 85 C, 1.62 V, which the length of MRA and MRB trades against each other (Circuit). The second-stage sources are 10/1 um because at 5/0.5 um the swing at ff, 85 C, 1.62 V fell under 0.6 V and the CMFB half carried only 3 to 5 uA.

Headroom at ss, -40 C, 1.62 V, drain-source voltage over the saturation voltage, from the schematic, and for MPB from the extracted cell in the ota bench:

| Device | Vds (V) | Vdsat (V) | Margin (V) |
|---|---|---|---|
| Input pair | 0.638 | 0.076 | 0.56 |
| Tail | 0.247 | 0.104 | 0.14 |
| Load | 0.735 | 0.099 | 0.64 |
| Second stage nfet | 0.801 | 0.067 | 0.73 |
| Fixed source half | 0.819 | 0.103 | 0.72 |
| CMFB source half | 0.819 | 0.091 | 0.73 |
| VCMI sink MSR | 0.121 | 0.099 | 0.02 |
| VB source MPB | 0.076 | 0.104 | -0.03 |

MH, MRA, MRB, MZA and MZB work in triode by design. MSR is at the edge of saturation at this crossing only and moves VCMI up by a few mV. MPB leaves saturation at this crossing only, because VB must sit a threshold above the first stage's output there (Circuit); it still feeds the stack, whose lower node sits 12 mV under the first stage's output, and Rz x gm5 reads 4.8.

## Cost of a clocked integrator slice

`benches/ota_slice.py` runs `benches/ota_slice.sp` on the extracted OTA (87 transistors) with the first integrator's switches, Cs1 and Ci1 as MiM devices and a switched-capacitor CMFB of eight transmission gates, 117 transistors in all, for 200 periods of 10.24 MHz with ideal phases, on one thread at tt. Three runs on an 8-core machine gave:

| Options | Seconds per period | ms per transistor and period |
|---|---|---|
| ngspice's defaults, step T/50 | 0.335 (0.332 to 0.370) | 2.86 |
| KLU, tmax T/50, abstol 1e-10, vntol 1e-5, chgtol 1e-13, reltol 2e-3 | 0.273 (0.272 to 0.295) | 2.33 |

That is 2.5 to 3 times the plan's 0.116 s per period for 113 transistors of a schematic test modulator. The extracted netlist adds 132 parasitic capacitors, and the input pair alone is 20 transistors with its dummies. At 0.27 s per period for this slice, a 4,196-period sndr record of the whole modulator would take well over the plan's 12 to 20 minutes per corner, so the CI time table must be rebuilt on these figures when sdm2 is first run (DR9).
