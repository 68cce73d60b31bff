# References

`refs` makes the two references that every block of sdm2 needs: VCM, the VDDA/2 node that is the VCM pin and VCMO inside, and the bias currents of the two OTAs, mirrored from the 10 uA that the user feeds into IBIAS. It follows the plan's References section as changed by DR21 and DR22: an nfet divider with the upper nfet in a p-well pocket of its own, and a low-voltage cascode at the IBIAS input.

## Circuit

| Device | Type | W/L (um) | Fingers | Drain / gate / source / body |
|---|---|---|---|---|
| MU | n | 1/8 | 1 | VDDA / VDDA / VCM / VCM (pocket) |
| MD | n | 1/8 | 1 | VCM / VCM / VSSA / VSSA |
| MI1 | n | 2/2 | 8 | x / IBIAS / VSSA |
| MI2 | n | 2/1 | 8 | IBIAS / VC / x |
| MA1, MB1 | n | 2/2 | 3 each | ya, yb / IBIAS / VSSA |
| MA2, MB2 | n | 2/1 | 3 each | IB1, IB2 / VC / ya, yb |
| MK1 | n | 2/2 | 2 | vbp / IBIAS / VSSA |
| MPD | p | 2/2 | 1 | vbp / vbp / VDDA |
| MPC | p | 2/2 | 1 | VC / vbp / VDDA |
| MC | n | 1/8 | 1 | VC / VC / VSSA |
| CDH, CDL | MiM | 17 x 17 | | VCM to VDDA, VCM to VSSA |

Twelve transistors and two MiM plates (`borlap/blocks/refs.py`, `xschem/refs.sch`).

- **Divider.** MU and MD are equal and diode-connected, each with its body on its own source, so both carry the same current at the same Vgs and VCM sits at VDDA/2 at every corner, to within their mismatch. MD sits in the VSSA p-well. MU sits in a p-well pocket inside the refs deep n-well, fenced by an n-well ring at VDDA and tied to VCM by its own p-tap ring (DR21). They are 1 x 8 um rather than the plan's 0.42 x 4 um: a quick ngspice run of 30 mismatch draws on the divider alone gave one sigma of VCM of 3.0 mV with 0.42 x 4 um, which puts the three-sigma band at the 10 mV limit, and 1.07 mV with 1 x 8 um at a similar current.
- **Decoupling.** One 17 x 17 um MiM plate from VCM to VDDA and one to VSSA, about 0.59 pF each and 1.18 pF together. Split between the rails, the capacitors divide a fast supply step by two as the divider does a slow one, so VCM follows VDDA/2 at every frequency and not only below the node's pole.
- **Bias input.** The user's current enters IBIAS, the drain of the cascode MI2, and MI1's gate is tied to that drain: a low-voltage cascode, so the pin sits one Vgs above VSSA (DR22). MI1 is eight units of 2/2 um at 1.25 uA each.
- **Cascode bias.** MK1, two units, sinks 2.5 uA from the pfet diode MPD; MPC copies it into the diode MC, whose gate is VC. MK1 has no cascode, so the loop through MK1, the pfets and MC starts from the input current alone: with VC at zero the pin rises, MK1 conducts and VC follows.
- **Outputs.** IB1 and IB2 each sink 3.75 uA, three units with their cascodes, the bias that the OTA's IBIAS pin takes (a pfet diode, note OTA). The comparator takes no bias current: its tail is a long nfet with its gate on VDDA (note Clock generator, comparator and DOUT timing), so refs has two outputs, not three.

### Layout

One deep n-well holds everything, with an n-well ring at VDDA around it, nwell.2a clear of the n-wells inside, and a p-tap ring at VSUB outside. Inside are the nfet bank in its VSSA p-tap ring under the channel, and the pfet bank in its filled n-well ring and the pocket beside each other over it. The MiM plates sit beyond the rings. The prBoundary keeps half of dnwell.3 around the deep n-well, as the bootstrapped switch does. The cell is 6,980 um2, much of it the nfet bank's 32 fingers in one row.

## Sizing by hand

All from the kit's cards at 27 C (`switch_ron.estimate`), square law.

**Divider current.** Each nfet has VDDA/2 across it as Vgs, so I = u0 Cox / 2 x Weff/Leff x (VDDA/2 - Vth)^2. With Vth = 0.527 V and u0 Cox = 238 uA/V2 for 1 x 8 um at tt, 1.8 V this is 1.98 uA; the bench reads 1.66 uA, a ratio of 1.19 (tests/test_refs.py holds it within 1.5). At ss, 1.62 V the hand value is 0.94 uA against 0.84 uA, and at ff, 1.98 V 3.49 uA against 3.23 uA; those corners are at 85 C and -40 C, which the estimate leaves out.

**Output resistance and decoupling.** VCM sees the two diodes in parallel, 1 / (2 gm) with gm = 2 I / (VDDA/2 - Vth): 47 kohm at tt, 70 kohm at ss and 35 kohm at ff by hand, against 56.5, 88.9 and 32.8 kohm from the bench's ac run at 100 Hz. With 1.18 pF the node's time constant is 67 ns at tt, 105 ns at ss and 39 ns at ff on the bench's resistance, a pole of 1.5 to 4 MHz.

**Tracking.** The two halves are equal, so VCM moves by one half of any change of VDDA, and the split decoupling keeps that ratio above the pole. The bench reads 0.500 at 10 kHz at every corner and crossing (tests/test_refs.py holds it within 1% of one half).

**Cascode bias.** MC at 2.5 uA with W/L = 1/8 needs Vov = 0.42 V, so VC = 0.527 + 0.42 = 0.95 V at tt (0.99 V simulated). MI2 carries 1.25 uA per 2/1 um unit: Vov = 0.08 V and Vth = 0.66 V with 0.3 V of source-body bias, so its source, MI1's drain, sits at 0.95 - 0.73 = 0.21 V (0.30 V simulated), twice MI1's Vov of 0.10 V. The pin is Vth + Vov of MI1, 0.54 + 0.10 = 0.64 V (0.655 V simulated).

**Compliance.** An output keeps its current while the cascode stays saturated, down to about MA1's drain voltage plus MA2's Vov: 0.21 + 0.08 = 0.29 V by hand at tt. The bench sweeps both outputs of a second refs together and reads the least voltage at which each still sinks 99% of its current at 0.9 V.

## Results

benches/refs.sp feeds IBIAS 10 uA from an ideal source, or with `--at mirror=1` through a PMOS mirror of 10/2 um pfets from VDDA whose reference is 10 uA, as a user's source would. Each output sinks from a pfet diode of 7.5/1 um, the OTA's own IBIAS diode, so it sits where the OTA's pin will. From `signoff sim signoff/mod.toml refs` on the extracted cell, and `--corner ss --at temp=-40 --at vdd=1.62 --at mirror=0,1` and `--corner ff --at temp=85 --at vdd=1.62 --at mirror=0,1` for the crossings:

| Figure | tt | ss | ff | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V | Row |
|---|---|---|---|---|---|---|
| VCM - VDDA/2 (mV) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | +-10 |
| IBIAS pin, ideal source (V) | 0.655 | 0.642 | 0.678 | 0.715 | 0.604 | at most 0.9 |
| IBIAS pin, PMOS mirror (V) | | | | 0.715 | 0.604 | |
| current from the PMOS mirror (uA) | | | | 9.95 | 9.98 | |
| IB1, IB2, ideal source (uA) | 3.750 | 3.750 | 3.751 | 3.748 | 3.750 | within 5% of 3.75 |
| IB1, IB2, PMOS mirror (uA) | | | | 3.729 | 3.743 | |
| divider current (uA) | 1.66 | 0.84 | 3.23 | 0.68 | 1.19 | |
| VCM output resistance at 100 Hz (kohm) | 56.5 | 88.9 | 32.8 | 75.7 | 71.7 | |
| VCM tracking of VDDA at 10 kHz | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 | |
| refs' own VDDA current (uA) | 6.78 | 5.86 | 8.48 | 5.67 | 6.24 | |

The VCM error is zero to the simulator's precision at every corner, as it must be for two equal devices with equal bias. This is the static case, with each output on a static load. In operation VCM is also VCMO of both integrators, whose Cs2 returns and CMFB capacitors switch onto it every period, and it moves by more than 10 mV within each period (note Integrators). The rows vcm_err, vibias, ib1_err and ib2_err hold at tt, ss and ff. Through the PMOS mirror the pin and the outputs barely move: the mirror's output gives 0.5% less than its reference at ss, -40 C, 1.62 V, because its drain sits 0.9 V below VDDA while the reference's sits one source-gate voltage below it.

Over 30 fixed-seed mismatch samples (`signoff sim signoff/mod.toml refs`, each corner):

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| VCM - VDDA/2, sigma (mV) | 1.07 | 1.07 | 1.07 | |
| VCM - VDDA/2, 3 sigma band (mV) | -2.9 to 3.5 | -2.9 to 3.5 | -2.9 to 3.5 | vcm_err_mc, +-10 |
| IB1 error, sigma and range (%) | 2.05, -5.8 to 3.2 | 1.82, -5.2 to 2.8 | 2.37, -6.7 to 3.7 | |
| IB2 error, sigma and range (%) | 1.65, -2.8 to 3.5 | 1.46, -2.5 to 3.1 | 1.92, -3.2 to 4.0 | |
| IBIAS pin, sigma (mV) | 0.58 | 0.58 | 0.58 | |

The output currents' mismatch is not a row; its three-sigma spread of about 6% moves an OTA's tail current by as much, and the OTA's gm and bandwidth by a half to three quarters of that, since the input pair runs between strong and weak inversion. Larger units would narrow it at the cost of compliance and area.

### Compliance of every bias output

| Output | Drives | Compliance (V): tt, ss, ff, ss -40 C 1.62 V, ff 85 C 1.62 V | Where it sits (V), same order | Headroom, least (V) |
|---|---|---|---|---|
| IB1 | IBIAS of the first integrator's OTA | 0.264, 0.302, 0.220, 0.227, 0.287 | 0.692, 0.587, 0.785, 0.398, 0.614 | 0.17 at ss, -40 C, 1.62 V |
| IB2 | IBIAS of the second integrator's OTA | 0.264, 0.302, 0.220, 0.227, 0.287 | 0.692, 0.587, 0.785, 0.398, 0.614 | 0.17 at ss, -40 C, 1.62 V |
| IBIAS (input) | the user's source from VDDA | the pin sits at 0.60 to 0.72 V, leaving a PMOS source 0.90 V or more at 1.62 V | | |

"Where it sits" is the voltage of the OTA's pfet diode at 3.75 uA, which the ota bench reads as 0.40 V at ss, -40 C, 1.62 V too (note OTA).
