# Bootstrapped sampling switch and the mid-rail gates

The input of Cs1 and the v1 input of Cs2 sit near mid-rail, where a transmission gate of 1.8 V devices nearly turns off at ss, -40 C and 1.62 V. These two switches per side are therefore bootstrapped nfets (`bootstrap_switch`). Two more switches of the second integrator work at mid-rail, the Cd2 plate short and the Cs2 return to VCMO. What they leave unsettled enters after the first integrator, where it is shaped, so they are transmission gates, sized here.

## The bootstrapped switch

The main switch MS is an nfet_01v8 of 6/0.15 um in the cell's own isolated p-well. While the switch is off, the boost capacitor Cb (0.25 pF of MiM) is charged to VDDA between CT and CB. In phi1 its bottom plate CB is connected to IN by MB, and its top plate CT drives the gate G through the boosted pfet MBST, so G sits about VDDA above the input whatever the input is.

| Device | Size (um) | Terminals (d, g, s, body) | Job |
|---|---|---|---|
| MS | 6 / 0.15 | OUT, G, IN, VSSA | main switch |
| MB | 0.42 / 0.15 | CB, G, IN, VSSA | puts the bottom plate on IN in phi1 |
| MCB | 1 / 0.15 | CB, PHIB, VSSA, VSSA | grounds the bottom plate while off |
| MPL1 | 0.42 / 0.5 | PG, PHI, CB, VSSA | starts the boost: pulls PG down to CB |
| MPL2 | 0.42 / 0.15 | PG, G, CB, VSSA | keeps PG on CB once G is up |
| MOC | 1 / 0.15 | G, VDDA, X, VSSA | cascode that keeps MOFF below VDDA |
| MOFF | 1 / 0.15 | X, PHIB, VSSA, VSSA | turns the switch off |
| MCT (island) | 0.42 / 0.15 | VDDA, G, CT, CT | charges CT to VDDA while G is low |
| MBST (island) | 0.42 / 0.15 | G, PG, CT, CT | carries CT to the gate |
| MPH (island) | 0.42 / 0.15 | PG, PHI, VDDA, CT | holds PG at VDDA while off |
| Cb | 11 x 11 MiM | CT (top plate), CB | boost capacitor |

That is ten transistors, the most a switch may have.

### Phases

The switch takes PHI, which is phi1, and PHIB, the complement of phi1 delayed by 0.5 ns. PHI opens the path that boosts the gate, and only 0.5 ns later PHIB releases the pull-down on G and the ground on CB. At the end of phi1, PHI turns MBST off first and PHIB then pulls G and CB down. The sampling instant is the fall of G at PHIB, which is after the right plate has opened on phi1e, so the bottom-plate sampling is unchanged. The clock generator must make PHIB this way. With PHIB only 0.1 ns behind PHI, G dipped 0.1 V below VSSA at turn-on in the extracted cell and the boosted pfet saw 2.14 V at tt.

### Sizing by hand

The gate drive is VDDA times Cb / (Cb + Cp), where Cp is everything hanging on CT and G besides Cb. The gates on G (MS alone has 0.9 um2 of gate, about 8 fF) and the junctions of both nodes make about 25 fF, which gives 0.91 VDDA, and the bench reads 1.63 V at tt on the schematic. The extracted cell adds the island's deep n-well to the substrate (12 fF on CT) and about 13 fF of wiring on G, so Cp is about 40 fF and the drive 0.86 VDDA. The bench reads 1.54 V there. A larger Cb would buy back little: doubling it raises the drive by 7%.

At mid-input the source is 0.9 V above the p-well. The square law with the card's k1 and k2 body term puts the threshold at 0.74 V and gives 142 ohm for MS at 1.54 V of drive (`switch_ron.square_law_ron`, which also adds rdsw and the diffusion resistors). The bench reads 167 ohm, 1.17 times the hand value. tests/test_bootstrap_switch.py makes the same comparison on the schematic (134 ohm by hand, 155 ohm read) and requires a factor of 1.5 at most.

The time constant on 0.35 pF is then 58 ps at tt and 87 ps at ss, and phi1 leaves 46 ns. A step of 1.35 V settles to 100 uV in 9.5 time constants, so for settling alone the switch could have 14 kohm. The size of MS is set instead by the gate-drain voltage at turn-on. When OUT starts at VSSA and IN is at VCM + 0.45 V, G rises towards IN + VDDA while OUT is still low, and G - OUT exceeds VDDA unless OUT follows the gate. In an early schematic a 2/0.15 um switch with MB at 1 um let G - OUT reach 2.6 V at tt. A 6/0.15 um switch with MB at 0.42 um keeps G - OUT within a few tens of mV of VDDA.

### Isolation

The three pfets whose body is CT sit on `island_w0p42_l0p15_f1_n3`, a primitive of the library: their n-well is filled and ringed by an n-tap ring on CT, over a deep n-well of its own, inside a p-tap ring on VSUB. Their drains and sources reach about 1.1 V above VDDA in phi1, so an n-well at VDDA under them would be forward biased. The nfets sit in a p-tap ring on VSSA inside a second deep n-well with its n-well ring on VDDA and a p-tap ring on VSUB, as `isolated_nfet` draws them.

The cell does not contain the modulator's main deep n-well. It keeps half of dnwell.3 (3.15 um) from each of its two deep n-wells to its boundary (a prBoundary shape), so two cells placed boundary to boundary keep the 6.3 um rule. Its own two deep n-wells are 13.0 um apart. The cell is 57.8 by 38.7 um with that margin.

## Bench

benches/bootstrap_switch.sp loads OUT with 0.35 pF. Six periods preset OUT to VDDA or VSSA through 1 kohm in the first half, as the DAC leaves the plate, and sample IN at VCM - 0.45 V, VCM and VCM + 0.45 V in phi1. Three more periods push 10 uA into OUT during phi1 and read the drop across the switch. The phases have 0.2 ns edges. It prints:

| Figure | Meaning |
|---|---|
| error_uv | largest OUT - IN, 0.05 ns before phi1 falls, over the six steps |
| ron_low_ohm, ron_mid_ohm, ron_high_ohm, ron_ohm | on-resistance at the three inputs and the largest |
| drive_mid_v | G - IN at mid-input |
| main_gs_v, main_gd_v, main_ds_v | largest magnitude over the run, main switch |
| boost_gs_v, boost_gd_v, boost_ds_v | largest magnitude over the run, MBST |
| stress_v | the largest of the six |

The rows in signoff/mod.toml are switch_error (at most 100 uV) and switch_stress (at most 1.98 V). The bench's readings are checked in tests/test_switch_bench.py against a stand-in whose resistance and gate voltages are known by hand.

### Results

From `signoff sim signoff/mod.toml bootstrap_switch` on the extracted cell, with the crossings run as `--corner ss --at temp=-40 --at vdd=1.62` and `--corner ff --at temp=85 --at vdd=1.62`:

| Corner | error (uV) | ron low / mid / high (ohm) | drive (V) | main gs / gd / ds (V) | MBST gs / gd / ds (V) |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.003 | 152 / 167 / 181 | 1.54 | 1.70 / 1.83 / 1.36 | 1.70 / 1.90 / 1.87 |
| ss, 85 C, 1.62 V | 0.006 | 220 / 249 / 281 | 1.41 | 1.55 / 1.67 / 1.27 | 1.53 / 1.74 / 1.68 |
| ff, -40 C, 1.98 V | 0.001 | 87 / 94 / 100 | 1.62 | 1.80 / 2.02 / 1.45 | 1.88 / 2.07 / 2.05 |
| ss, -40 C, 1.62 V | 0.0005 | 157 / 180 / 207 | 1.42 | 1.52 / 1.65 / 1.27 | 1.56 / 1.74 / 1.67 |
| ff, 85 C, 1.62 V | 0.017 | 199 / 223 / 248 | 1.36 | 1.53 / 1.65 / 1.27 | 1.51 / 1.71 / 1.68 |

switch_error holds everywhere by six orders of magnitude. switch_stress holds at tt (1.90 V), ss (1.74 V) and both crossings (1.74 and 1.71 V), and misses at ff with 2.07 V. The row judges MS and MBST only. MOFF and MCB have their gates on PHIB, which the boosted nodes kick above VDDA and below VSSA, and with the clock generator driving PHIB they see more than 1.98 V at tt and ss. It stays in signoff/pending.

### The stress row at ff

At ff the supply itself is 1.98 V, the row's limit. An off switch has its gate at VSSA while the DAC holds its drain at VDDA, and an off MBST has its gate at VDDA and its drain at VSSA, so both already sit exactly at the limit before anything switches. Any coupling at a phase edge adds to that. The largest readings come in the first 0.3 ns of phi1: PHI couples into PG through MPH and MPL1 (1.6 fF of it is wiring in the extracted cell) while G is still held at VSSA, and the charge that PG gives up as it falls lifts CT and dips G. We made three attempts, all on the extracted cell:

| Attempt | tt | ff |
|---|---|---|
| 1. MPH gated by G, MPL1 1/0.15 um, PHIB 0.1 ns behind PHI | 2.14 | 2.25 |
| 2. As 1 with PHIB 0.5 ns behind | 2.00 | 2.16 |
| 3. MPH gated by PHI, MPL1 0.42/0.5 um, PHIB 0.5 ns behind (the cell as drawn) | 1.90 | 2.07 |

Nothing in the gate drive itself exceeds VDDA: G - IN is at most 1.80 V at ff. What remains is edge coupling onto nodes that sit at the full supply, which scales with the clock's edge rate and which no topology avoids while VDDA is 1.98 V. The clock generator's real edges will set the final figure, and the row will be rerun on them.

## Mid-rail gates

The Cd2 plate short (phi1) joins the two left plates of Cd2, which the DAC left at VDDA and VSSA, so the gate starts with the full supply across it and ends at mid-rail. The Cs2 return (phi2) takes each left plate of Cs2 from v1 of its own side to VCMO. Each plate follows v1 on its own side, so a plate starts up to the OTA's swing, 0.6 V, above or below VCMO, and the charge it carries is the whole of Cs2 times that distance, not only the differential part. Below VCMO the plate is the nfet's source and the gate drive grows as the plate falls. Above VCMO the nfet's source is VCMO itself, so its gate-source voltage is fixed at VDDA - VCMO = VDDA/2, 0.81 V at 1.62 V, while the pfet's fades as the plate nears VCMO. At ss and -40 C that is barely above the threshold of an nfet_01v8, so the gate must be wide in one finger.

The Cs2 return is `tgate_wn6p0_wp2p0_l0p15`, an nfet_01v8 of one 6 um finger and a pfet of 2 um, which helps only while the plate is well above VCMO. The gate first drawn, `tgate_wn4p0_wp4p0_l1p0_f2`, two fingers of 1 um length, left the plates 247 mV from VCMO in the loop at ss, -40 C, 1.62 V. With the single short finger they end within 4.4 mV of VCMO there (note Integrators).

The Cd2 short is `tgate_wn6p0_wp12p0_l0p15_f4`. Its plates start at the rails, where the nfet or the pfet has the full supply as gate drive, and only the last part of the step is at mid-rail.

Both gates are sized so that RC stays below T/10 = 9.77 ns at ss, -40 C and 1.62 V. The midrail bench (benches/midrail_ron.sp) measures them with 10 mV across at VDDA/2, which is their small-signal end point, and four rows hold RC below T/10 at the three corners and at -40 C and 1.62 V on each (`signoff run signoff/mod.toml`):

| Corner | Cd2 short (kohm, ns) | Cs2 return (kohm, ns) |
|---|---|---|
| tt, 27 C, 1.8 V | 1.42, 0.14 | 1.21, 0.24 |
| ss, 85 C, 1.62 V | 3.89, 0.39 | 3.92, 0.78 |
| ff, -40 C, 1.98 V | 0.52, 0.05 | 0.40, 0.08 |
| tt, -40 C, 1.62 V | 14.2, 1.42 | 7.54, 1.51 |
| ss, -40 C, 1.62 V | 40.9, 4.09 | 19.8, 3.97 |
| ff, -40 C, 1.62 V | 5.19, 0.52 | 3.30, 0.66 |

The Cs2 return's large step is judged in the loop instead, by the row cs2_return of the integrator bench (note Integrators): the larger distance of the two Cs2 left plates from VCMO as phi2e falls, at most 6.6 mV, at the corners and at ss, -40 C, 1.62 V. The plan's RC of T/10 leaves exp(-4.5) = 1.1% of a step after the 44 ns window, and 1.1% of 0.6 V is 6.6 mV.

The 2/0.15 plus 4/0.15 um gate that the plan quotes at 92 kohm reads 106 kohm at ss, -40 C, 1.62 V on its schematic and on its extracted cell. We have not found the source of the 15% difference. tests/test_midrail_bench.py runs the bench on the generator's netlists, including that gate just past the limit on 0.1 pF (10.6 ns).

A square-law hand value is 2.8 times too high for the Cd2 gate, because that nfet has only 25 mV of overdrive at mid-rail and conducts mostly below threshold.
