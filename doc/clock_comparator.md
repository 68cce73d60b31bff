# Clock generator, comparator and DOUT timing

The user gives sdm2 only CLK. The clock generator `clkgen` makes every phase from it: phi1 follows CLK high and phi2 follows CLK low, each after a non-overlap gap, the early phases phi1e and phi2e fall ahead of them for bottom-plate sampling, and the complements serve the transmission gates. The comparator is strobed at the rising edge of phi1 and holds its decision in an SR latch for the whole period, and DOUT is captured by the user on the falling edge of CLK.

## Clock generator

Each side is a NOR of the clock and the other side's late phase, followed by four inverters. The first (A, l 0.5 um) is slow, with a 6 by 6 um MiM capacitor on its output, and sets most of the non-overlap gap. The second (E) drives the early phase. The third (C, l 0.5 um) gives the complement and, with the fourth (D), the lead of the early phase over the late one. The late phase feeds the other side's NOR, so neither side can rise before the other has fallen. One more slow inverter (H) makes PHI1DB, the complement of phi1 delayed for the bootstrapped switches (note Bootstrapped sampling switch and the mid-rail gates). That is 28 transistors, all of our own drawing.

| Port | Function | Load in the bench |
|---|---|---|
| CLK | 10.24 MHz input | |
| PHI1, PHI2 | late phases: bootstrapped switches, Cd2 short, DAC gating, Cs2 return, comparator strobe | 60 fF |
| PHI1B, PHI2B | complements, for the transmission gates' pfets | 40 fF |
| PHI1E, PHI2E | early phases: right-plate nfets | 20 fF |
| PHI1DB | phi1's complement, delayed: PHIB of the bootstrapped switches | 20 fF |
| VDDA, VSSA | supply | |

The loads are estimates made before the integrators were drawn. int1, int2 and the comparator as drawn put several times that on PHI1, PHI2, PHI2B and PHI1DB before any wiring of sdm2. PHI1DB then rises several ns after phi1 falls at tt, later still at ss, -40 C, 1.62 V, and falls several ns after phi1 rises.

### Timing

From `signoff sim signoff/mod.toml clkgen` on the extracted cell, and `--corner ss --at temp=-40 --at vdd=1.62` and `--corner ff --at temp=85 --at vdd=1.62` for the crossings, in ns:

| Edge | What follows | tt | ss | ff | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V |
|---|---|---|---|---|---|---|
| CLK rises | phi1 rises | 10.64 | 16.59 | 6.91 | 18.48 | 11.16 |
| phi1 rises | PHI1DB falls | 1.42 | 2.33 | 0.86 | 1.67 | 1.66 |
| phi1e falls | phi1 falls (lead) | 2.79 | 4.06 | 1.89 | 4.99 | 3.12 |
| phi1 falls | phi2 rises (gap) | 4.18 | 6.74 | 2.72 | 6.25 | 4.22 |
| phi1 falls | PHI1DB rises | 1.33 | 1.85 | 0.94 | 2.25 | 1.47 |
| phi2e falls | phi2 falls (lead) | 2.74 | 3.99 | 1.85 | 4.92 | 3.06 |
| phi2 falls | phi1 rises (gap) | 4.27 | 6.86 | 2.78 | 6.37 | 4.31 |

phi1 is high for 42.6 to 46.4 ns and phi2 for 41.4 to 45.8 ns over the corners and crossings. PHI1B and PHI2B switch 0.4 to 1.4 ns ahead of their phases, because each late phase is the inverse of its complement. On the bench's loads PHI1DB follows phi1 by 0.86 to 2.3 ns, at least the 0.5 ns the switch bench assumes. With the drawn blocks' loads it follows by several ns.

The rows clkgen_gap (at least 1.5 ns, the plan's non-overlap at ff) and clkgen_lead (at least 1 ns, the plan's lead) hold at every corner, with 2.72 ns and 1.85 ns at ff. The schematic alone gives 1.58 ns and 1.17 ns at ff, so the rows do not rest on the wiring. The extracted cell is 1.6 to 1.8 times slower than its schematic, because the slow nodes carry the wiring of a 100 um wide cell. The cost is a longer lead at ss, -40 C (5 ns) and an integration phase of 41.4 ns at ss, against the 44 ns the plan's settling budget counts on. The integrator bench will show whether that holds.

### Hand check of the gap

The gap from phi1 falling to phi2 rising is the sum of five gate delays: NOR2 rising through its two series pfets, A2 falling onto the MiM capacitor, E2 rising, C2 falling and D2 rising. We take each as 0.69 R C, with R = 0.75 VDD over the square-law saturation current of the switching device (u0, Cox and Vth from the kit's card by `switch_ron.estimate`) and C the gates, the MiM plate and the bench's load on the node. At tt this gives 0.33 + 0.62 + 0.31 + 0.35 + 0.76 = 2.37 ns against 2.40 ns on the schematic, inside the 30% that tests/test_clkgen.py requires. The estimate has no velocity saturation, which makes the short nfets too fast, and no mobility degradation of the pfets, which makes them too slow, so the close agreement owes something to the two errors cancelling.

## Comparator

The comparator is an NMOS-input StrongARM latch strobed by phi1, followed by an SR latch of two NAND2 gates that holds the bit for the period and two inverters that drive DOUT (23 transistors, `borlap/blocks/comparator.py`, `xschem/comparator.sch`). An NMOS input is used because a PMOS input has no headroom at VDDA/2 (DR2). The tail current is set by ML, a long nfet with its gate on VDDA, and switched by the small nfet MS, so that the input pair's channel charge builds over nanoseconds and the kickback into v2 stays low. Each latch node drives the lower nfet of its NAND, so the held bit loads both nodes equally. MEQ shorts the pair's drains while STROBE is low, so that no decision is carried into the next one: without it the trip point moved by 3 mV with the previous bit at ss, -40 C, 1.62 V.

| Device | Type | W/L (um) | Drain / gate / source |
|---|---|---|---|
| ML | n | 0.42/2.75 | tail / VDDA / foot |
| MS | n | 0.42/0.15 | foot / STROBE / VSSA |
| MIP, MIN | n | 3.5/0.5 | xp, xn / INP, INN / tail |
| MNP, MNN | n | 1/0.15 | lp, ln / ln, lp / xp, xn |
| MPP, MPN | p | 1/0.15 | lp, ln / ln, lp / VDDA |
| MRP, MRN | p | 0.42/1 | lp, ln / STROBE / VDDA |
| MEQ | p | 0.42/0.15 | xp / STROBE / xn |
| MYB, MZB | n | 0.84/0.15 | sy, syb / lp, ln / VSSA |
| MYA, MZA | n | 0.84/0.15 | Y, YB / YB, Y / sy, syb |
| MYC, MZC | p | 0.84/0.15 | Y, YB / lp, ln / VDDA |
| MYD, MZD | p | 0.84/0.15 | Y, YB / YB, Y / VDDA |
| MBN1, MBP1 | n, p | 0.42, 0.84 / 0.15 | mid / Y |
| MBN2, MBP2 | n, p | 1, 2 / 0.15 | DOUT / mid |

| Port | Function |
|---|---|
| INP, INN | v2, common mode VDDA/2 |
| STROBE | phi1 |
| Y, YB | the held bit and its complement, for the DAC gating |
| DOUT | the bit, buffered for 100 fF |
| VDDA, VSSA | supply |

The layout has five banks: the input nfets, the latch nfets with the latch pfets over them, and the logic beside them. With one nfet bank and one pfet bank the channel put 23 fF and 4.6 fF of strobe coupling on one latch node only, which gave 10 mV of systematic offset. The tracks of lp and ln are placed symmetrically.

### Regeneration time by hand

A latch node holds C_L = 6.6 fF of gates, junctions and overlaps (the cross-coupled overlaps count twice), and the pair's drain node C_x = 2.0 fF. With gm of 47 uS for the nfets and 30 uS for the pfets at the bench's operating point (lp and ln 0.2 V apart, schematic, tt), C_L over the sum of the gm is 0.085 ns. At the regeneration rate the nfets act through their small source node, and s C_L = gm_p + gm_n s C_x / (gm_n + s C_x) gives 0.167 ns. The bench reads 0.142 ns on the schematic from the growth of the split from 0.1 V to 0.3 V, a ratio of 1.17, which tests/test_comparator.py holds within 1.5. The gm come from the simulated operating point, as in the OTA's check. On the extracted cell the time constant is 0.63 ns at tt, because the wiring adds about 14 fF to each latch node.

### Results

benches/comparator.sp feeds each input from an ideal source through 1 kohm onto 0.4 pF, a stand-in for the second integrator's output and Ci2. Y and YB carry 10 fF and DOUT 100 fF. It finds each sample's trip point by bisection and reads the decision time 1 mV either side of it. From `signoff sim signoff/mod.toml comparator` on the extracted cell, with the crossings run as `--corner ss --at temp=-40 --at vdd=1.62` and `--corner ff --at temp=85 --at vdd=1.62`:

| Figure | tt | ss | ff | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V | Row |
|---|---|---|---|---|---|---|
| decision time, rise / fall (ns) | 9.43 / 9.62 | 16.26 / 16.48 | 5.45 / 5.51 | 16.51 / 16.79 | 11.42 / 11.84 | at most 20 |
| kickback at +-0.52 VDDA / +-1 mV (mV) | 2.37 / 0.56 | 1.51 / 0.32 | 4.25 / 0.92 | 1.86 / 0.39 | 1.95 / 0.44 | at most 5 |
| offset without mismatch (mV) | -0.45 | -0.70 | -0.45 | -0.52 | -0.64 | |
| regeneration time constant (ns) | 0.63 | 1.12 | 0.35 | 1.41 | 0.90 | |

Over 30 fixed-seed mismatch samples at tt (`--samples 30`) the offset has a mean of 0.85 mV and a standard deviation of 4.85 mV, so the three-sigma band is -13.7 to 15.4 mV against +-20 mV. The margins are modest: the decision time and the kickback trade against each other through ML's length, and the tail current, set from VDDA, spreads about three times from ss to ff. One mismatch sample took 19.2 ns to decide at ss, -40 C, 1.62 V, a run that no row judges. The comparator's current was not measured against its 15 uA budget.

## DOUT timing

benches/dout.sp runs the extracted clock generator and comparator together. The input alternates between +1 mV and -1 mV, so DOUT toggles every period with the slowest decision, and DOUT drives 100 fF. Setup runs from DOUT crossing mid-supply to the falling edge of CLK that captures it, and hold from that edge to DOUT's next change. The rows dout_setup and dout_hold require at least 5 ns each, room for the skew between CLK at the pin and at the user's capture flop. From `signoff sim signoff/mod.toml dout`, in ns:

| | tt | ss | ff | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V |
|---|---|---|---|---|---|
| setup, DOUT high / low | 28.6 / 27.9 | 15.7 / 14.2 | 36.3 / 36.0 | 13.2 / 12.1 | 26.3 / 22.8 |
| hold, DOUT high / low | 69.8 / 69.1 | 83.4 / 81.9 | 61.7 / 61.3 | 85.5 / 84.4 | 74.9 / 71.3 |

The slowest case is ss, -40 C, 1.62 V: phi1 rises 18.5 ns after CLK and the decision takes 16.8 ns, which leaves 12.1 ns before CLK falls. The plan's estimate was about 16 ns there.

## DAC drive

The DAC is the set of wn 1 um, wp 3 um, l 0.15 um transmission gates that put VDDA or VSSA on the left plates of Cs1 and Cd2 in phi2, the gate that tgate_ron signs off near the rails (DR13). A held 1 puts VDDA on the p plates and VSSA on the n plates, a held 0 the other way, so each plate has two gates and each integrator four. The gates sit beside the plates they drive, in the integrators; `dacdrive` makes their enables once for both integrators (12 transistors, `borlap/blocks/dacdrive.py`, `xschem/dacdrive.sch`):

| Output | Logic | Drives |
|---|---|---|
| D1 | NOR2 of PHI2B and YB: phi2 and a held 1 | the nfets of the gates from the p plates to VDDA and from the n plates to VSSA |
| D1B | inverter of D1 | the pfets of the same gates |
| D0 | NOR2 of PHI2B and Y: phi2 and a held 0 | the nfets of the gates from the p plates to VSSA and from the n plates to VDDA |
| D0B | inverter of D0 | the pfets of the same gates |

The NOR2 gates have 0.84 um nfets and 2 um pfets in series, the inverters 1 um and 2 um, all at 0.15 um, drawn from the same gate tables as the clock generator's (`borlap/blocks/gates.py`). The enables come from phi2's complement, not from phi2, because PHI2B rises one gate ahead of phi2's fall in the clock generator: the first form, a NAND2 of PHI2 and the bit followed by an inverter, turned the gates off two gate delays after phi2 fell and left 1.02 ns before phi1 at ff on the schematic, against the 1.5 ns of non-overlap that the plan asks of the phases. The bit changes only while phi1 is high, after the strobe, so the enables cannot glitch as long as the comparator decides within phi1.

The clock generator and the comparator hold 51 transistors, within the 54 of their budget. The drive's 12 come on top of that in a cell of their own, and the eight DAC gates (16 transistors) count in the integrators' budget.

### Timing

benches/dac.sp runs the extracted clock generator, comparator and drive with the first integrator's left plates: each plate of 0.35 pF samples its side of a 0.4 V differential input through the extracted bootstrapped switch in phi1 and goes to its rail through two extracted DAC gates in phi2, with the right plates on VCMI. The input alternates between +1 mV and -1 mV, so the bit toggles every period with the slowest decision. A gate is taken to turn on when its pfet enable falls through mid-supply and to turn off when its nfet enable does. The bench reads:

- make: from phi1 falling to a gate turning on, and break: from a gate turning off to phi1 rising, each for a held 1 and a held 0; the row dac_gap takes the least of the four, at least 1.5 ns, the plan's non-overlap of the phases.
- after switch: from PHI1DB rising, which is what turns the bootstrapped switch off (its gate stays boosted until then), to the gate turning on. It gates nothing.
- kick: the charge that the input source gives from 5 ns before phi1 falls to 10 ns after, the larger of a held 1 and a held 0. An overlap of the sampling switch and a DAC gate would show as a few hundred fC (tests/test_dac_bench.py compares 1.5 ns of overlap with the hand value of the two resistors and the plate); without one it is the switch's own channel charge and coupling.
- idle: the largest level on the enable that must stay off through the other's phi2, and plate error: each plate's distance from its rail 1 ns before its gate turns off.

From `signoff sim signoff/mod.toml dac` on the extracted cells, and `--corner ss --at temp=-40 --at vdd=1.62` and `--corner ff --at temp=85 --at vdd=1.62` for the crossings:

| Figure | tt | ss | ff | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V | Row |
|---|---|---|---|---|---|---|
| make, held 1 / 0 (ns) | 4.31 / 4.30 | 6.94 / 6.94 | 2.78 / 2.78 | 6.47 / 6.46 | 4.35 / 4.35 | |
| break, held 1 / 0 (ns) | 4.47 / 4.50 | 7.16 / 7.20 | 2.92 / 2.94 | 6.72 / 6.77 | 4.51 / 4.54 | |
| dac_gap (ns) | 4.30 | 6.94 | 2.78 | 6.46 | 4.35 | at least 1.5 |
| after switch (ns) | 2.47 | 4.45 | 1.48 | 3.39 | 2.33 | |
| kick (fC) | 27.6 | 17.4 | 30.9 | 34.5 | 28.3 | |
| idle enable (mV) | 6.7 | 6.3 | 6.9 | 4.9 | 6.0 | |
| plate error (mV) | 0.001 | 0.028 | 0.005 | 0.031 | 0.079 | |

On the dac bench, with two bootstrapped switches on PHI1DB, the gates turn on 1.5 ns or more after the sampling switch is told to turn off, and the input source gives at most 35 fC, a tenth of what 0.35 pF moved by 0.9 V would take, so there the switch and the DAC gates do not overlap. With the four switches of int1 and int2 on PHI1DB this fails at ss, -40 C, 1.62 V: a DAC gate's nfet enable crosses mid-supply about 7 ns after phi1 falls, before PHI1DB rises, while int1's sampling switch keeps its gate drive for more than a nanosecond longer, so the input switch and a DAC gate conduct together. Bottom-plate sampling keeps the sample, because the right plate has opened on phi1e before. On the schematic alone dac_gap is 1.42 ns at ff, because the clock generator's gap is 1.58 ns there (see Timing above); the row holds on the extracted cells, which are what sdm2 is made of, and would not hold on the schematic. The plates settle to their rails within 0.1 mV, as the gate's 1.9 kohm at most (tgate_ron) on 0.35 pF, 0.7 ns, leaves plenty of phi2.

One weakness is left: a comparator that has not decided when phi2 begins leaves Y and YB both high, both enables on and each plate between VDDA and VSSA through two gates for the whole phase. The comparator decides 1 mV within 16.8 ns at ss, -40 C, 1.62 V, well inside phi1, so only an input within microvolts of the trip point can do it, but no bench drives one.
