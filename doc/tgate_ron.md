# Transmission gate on-resistance

The modulator's DAC puts VDDA or VSSA on the left plates of Cs1 and Cd2 through transmission gates of wn 1 um, wp 3 um, l 0.15 um. The tgate bench (benches/tgate_ron.sp) switches that gate on, puts both terminals 0.2 V from a rail with 10 mV across the gate, and prints the on-resistance at the low end (ron_low_ohm), at the high end (ron_high_ohm) and the worse of the two (ron_ohm). The locked row tgate_ron holds ron_ohm to at most 2000 ohm at every corner.

## Results

From `signoff run signoff/prims.toml` on the extracted cell tgate_wn1p0_wp3p0_l0p15, ngspice 45, in ohm:

| Corner | Low end (nfet carries) | High end (pfet carries) | ron_ohm |
|---|---|---|---|
| tt, 27 C, 1.8 V | 962 | 1376 | 1376 |
| ss, 85 C, 1.62 V | 1577 | 1859 | 1859 |
| ff, -40 C, 1.98 V | 597 | 1050 | 1050 |

Near VDD the nfet has only 0.2 V of gate drive, so the pfet carries the current and sets the worst figure at every corner. The margin at ss is 7%.

The project row tgate_ron_cold holds the same figure at -40 C and 1.62 V at each corner (`signoff run signoff/prims.toml`):

| Corner at -40 C, 1.62 V | Low end | High end | ron_ohm |
|---|---|---|---|
| tt | 922 | 1826 | 1826 |
| ss | 1080 | 2127 | 2127 |
| ff | 791 | 1563 | 1563 |

At ss the pfet's threshold rises in the cold, and the gate misses the limit by 6%. The row stands in signoff/pending with this figure. The locked row tgate_ron names this gate, wn 1 um and wp 3 um, so a wider pfet is not drawn. In the modulator the miss costs nothing measurable: 2.1 kohm on 0.35 pF is 0.74 ns, and the dac bench's plates reach their rails within 0.031 mV at ss, -40 C, 1.62 V (note Clock generator, comparator and DOUT timing).

## The first choice, wp 2 um

The DAC gate first planned had wp 2 um, and tgate_ron first named that gate. A 2/0.15 um pfet_01v8 is too weak for 2000 ohm near VDD at the slow corner. The gate stays in the sweep as a drawn and signed-off cell, and its figures are kept here as the record of that choice.

Attempt 1 was read first by the tgate bench on the extracted cell (`signoff sim signoff/prims.toml tgate --corner C`) while the bench still measured that gate. All three attempts are reproduced on the schematics by `benches/tgate_ron_attempts.py`, which gives the same values within 1 ohm.

| Attempt | tt, 27 C, 1.8 V | ss, 85 C, 1.62 V | ff, -40 C, 1.98 V |
|---|---|---|---|
| 1. wn 1 um, wp 2 um, one finger each | 2083 | 2817 | 1599 |
| 2. The same widths in two fingers (wn 2 x 0.5, wp 2 x 1 um) | 2166 | 2943 | 1701 |
| 3. The DAC's own bias: rail side at the rail, plate 0.2 V away, 0.2 V over the current | 1937 | 2482 | 1582 |

All values are the high end in ohm. The low end of that gate is the same as the wp 3 um gate's. Splitting the pfet into narrower fingers makes it worse, and even the large-signal reading at the DAC's own bias misses at ss by 24%. The resistance scales with 1/wp, so 2000 ohm at ss needs wp of about 2.8 um, and the DAC moved to wp 3 um. The same script gives 1376, 1858 and 1052 ohm for the wp 3 um gate on its schematic.

## Hand comparison

Near ground the nfet carries the current and near VDD the pfet does, so each figure can be checked against a square-law estimate for one device. We require each measured value to be within a factor of 1.5 of its estimate. That is loose enough for a hand calculation and still catches a swapped nfet and pfet or a wrong width. tests/test_tgate_ron_hand.py runs the check on the DAC gate.

### Estimate

The estimate is built by `borlap.analysis.switch_ron.estimate(kind, w, l, vgs)`. It reads the `tt` section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and follows its includes to `models_fet.spice`, `parameters_fet_tt.spice` and `models_global.spice`. The card used is the one whose lmin to lmax and wmin to wmax ranges hold the device, with each range closed at its minimum and open at its maximum. Every parameter is binned as P0 + PL/Leff + PW/Weff + PP/(Leff Weff), with Leff = L - 2 lint and Weff = W - 2 wint. At tt the corner terms (delvto, sw_polycd and sw_activecd) are zero.

The resistance at small Vds is

    R = 1 / (u0 F Cox (Weff/Leff) (|Vgs| - |vth0|)) + rdsw/Weff + rsh (nrd + nrs)

with Cox = epsrox e0 / toxe and the mobility factor F = 1 / (1 + ua E + ub E^2) at the BSIM4 mobmod 0 field E = (overdrive + 2 |vth0|) / toxe. rdsw is taken from the card. rsh, nrd and nrs come from the kit's subcircuit, which places the diffusion resistors outside the channel.

The plain square law (u0 only, no series resistance) misses by more than 1.5 on both devices, so F and the series terms were added. The pfet card has a negative ua, so F raises the pfet's mobility by almost three times. The body effect is left out. In a scratch calculation on the wp 2 um gate that was not kept, adding the k1 and k2 terms for Vsb = 0.2 V moved the nfet ratio to 1.28 but the pfet ratio to 0.48, which is outside the band.

### Results at tt

The hand figures below come from `estimate()` at tt with |Vgs| = 1.6 V. The bench figures come from ngspice 45 on the deck that tests/test_tgate_ron_hand.py builds (tt, 27 C, 1.8 V, schematic).

| Quantity | nfet (ron_low) | pfet (ron_high) |
|---|---|---|
| Card | nshort_model.32 | pshort_model.24 |
| Drawn W / L (um) | 1.0 / 0.15 | 3.0 / 0.15 |
| Weff / Leff (um) | 0.956 / 0.126 | 2.985 / 0.178 |
| toxe (nm), epsrox | 4.148, 3.9 | 4.23, 3.9 |
| Cox (fF/um2) | 8.325 | 8.163 |
| u0, binned (cm2/Vs) | 262.9 | 30.8 |
| u0 Cox (uA/V2) | 218.8 | 25.1 |
| vth0, binned (V) | 0.473 | -1.045 |
| Overdrive (V) | 1.127 | 0.555 |
| ua (m/V), ub (m2/V2), binned | -1.178e-9, 1.840e-18 | -2.482e-9, 2.292e-18 |
| Mobility factor F | 1.148 | 2.903 |
| Plain square law (ohm) | 535 | 4277 |
| Channel with F (ohm) | 466 | 1473 |
| rdsw / Weff (ohm) | 69 | 184 |
| rsh (nrd + nrs) (ohm) | 149 | 150 |
| Estimate (ohm) | 684 | 1807 |
| Bench (ohm) | 962.0 | 1375.8 |
| Bench / estimate | 1.41 | 0.76 |
| Bench / plain square law | 1.80 | 0.32 |

Both ratios are within 1.5. The agreement rests partly on errors that cancel. vth0 is not the threshold at these sizes. ngspice reports Vth = 0.806 V for the nfet and 0.832 V for the pfet at the bench's operating point, against |vth0| of 0.473 V and 1.045 V. So the nfet estimate is low and the pfet estimate is high. These Vth values come from a run of the same deck with `show all` added after `op`.

### Faults the check catches

The same test compares each bench figure against the wrong device and against the right device at half and double its width.

| Comparison | Estimate (ohm) | Bench / estimate | Outside 1.5 |
|---|---|---|---|
| ron_high against the nfet | 684 | 2.01 | yes |
| ron_low against the pfet | 1807 | 0.53 | yes |
| ron_low against the nfet at 0.5 um (nshort_model.48) | 1527 | 0.63 | yes |
| ron_low against the nfet at 2.0 um | 327 | 2.94 | yes |
| ron_high against the pfet at 1.5 um (pshort_model.32) | 3764 | 0.37 | yes |
| ron_high against the pfet at 6.0 um (pshort_model.16) | 856 | 1.61 | yes |

Two of the width cases pass by a small margin. A factor of 1.5 catches a halved or doubled width only while the estimate is within about 1.33 of the bench. The nfet bench figure is 1.41 times its estimate, so a plain doubling of 684 ohm would land at 0.70 and be missed. It is caught only because the 0.5 um bin gives 2.2 times the resistance. The double-width pfet lands at 1.61 against the 1.5 limit.

### Notes

- The nfet's W = 1.0 um sits on the edge between nshort_model.40 and nshort_model.32. ngspice 45 picks .40 by default and .32 with `set ngbehavior=hsa`, and the bench gives 962.012 ohm either way. At this edge the two cards give the same binned values, which the test checks.
- The cards have tnom = 30 C. The estimate uses the values as written and ignores the 3 K step to the bench's 27 C.
- Only tt is checked. The reader accepts another corner name, but no other corner has been compared with the bench.
