# Cascode mirror ratio

The OTA's bias currents are mirrored from the 10 uA reference at IBIAS by cascode mirrors. The reference cell for the row is `cascode_mirror_nfet_w8p0_l2p0_wc8p0_lc0p5_r4`, a self-biased stacked cascode of nfet_01v8 with one input stack and four output stacks. Each stack is a mirror unit of two 8 um by 2 um fingers under a cascode unit of two 8 um by 0.5 um fingers. The locked row mirror_ratio holds the magnitude of the ratio error to at most 2% at every corner.

## Testbench

benches/mirror_ratio.sp feeds 10 uA into IN from an ideal source tied to VDD and holds OUT at VDD/2 with an ideal source, whose current is the output current.

| Figure | Meaning |
|---|---|
| ratio_error_pct | abs(Iout / (4 Iin) - 1) x 100, the figure of the row |
| ratio_error_signed_pct | the same without the magnitude |
| iout_ua | output current |
| vin | input voltage, which the source feeding IBIAS must leave room for |

The bench probes no inner net, so it runs unchanged on an extracted netlist or under a layout fault.

## Sizing

The output cascode needs V(OUT) above Vgs of the mirror plus Vdsat of the cascode. With the output at VDDA/2, the slow corner (0.81 V at 1.62 V and 85 C) is the hard case. The input sits at Vgs of the mirror plus Vgs of the cascode with its source lifted, so a low V(IN) also needs wide devices.

- The mirror fingers are long (2 um) for matching, at W/L = 4 per finger. Halving the length to 1 um lowered V(IN) by 18 mV at ss but raised the ratio's mismatch sigma from about 1.1% to 1.9% (gm/Id of the mirror times its threshold sigma, from `borlap.analysis.pelgrom`).
- The cascode fingers are wide and short, for a small Vdsat (80 mV at ss) and a low V(IN).

Candidates first tried on a hand-written netlist at ss, 85 C, 1.62 V:

| Mirror w / l (um) | Cascode wc / lc (um) | Ratio error (%) | V(IN) (V) |
|---|---|---|---|
| 4 / 1 | 4 / 0.5 | -0.065 | 1.435 |
| 2 / 2 | 4 / 0.5 | -0.049 | 1.557 |
| 8 / 1 | 8 / 0.5 | -0.053 | 1.332 |
| 10 / 1 | 10 / 0.25 | -0.087 | 1.313 |
| 8 / 2 | 10 / 0.5 | -0.045 | 1.338 |

The generator's default sizes (mirror 4 / 1, cascode 2 / 0.5) give -0.091% and V(IN) = 1.490 V at ss on its own netlist, which leaves only 0.13 V for the reference source.

## Results

From `signoff sim --schematic` on a scratch configuration (build/benches3/trial) holding the locked row, on the schematic that `borlap.primitives.cascode_mirror` writes:

| Corner | ratio_error_pct | Signed (%) | Iout (uA) | V(IN) (V) |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.040 | -0.040 | 39.984 | 1.385 |
| ss, 85 C, 1.62 V | 0.046 | -0.046 | 39.981 | 1.350 |
| ff, -40 C, 1.98 V | 0.041 | -0.041 | 39.984 | 1.440 |

The error is negative at every corner. The output cascode has less drain voltage than the input cascode (0.19 V against 0.72 V at ss), so its source sits about 6 mV below X1 and the output mirror carries slightly less current. At ss the output can fall to 0.70 V before the error reaches 0.1%, and to 0.52 V before it reaches 1% (DC sweep of the output source).

On the extracted cell, `signoff run signoff/prims.toml` gives 0.040%, 0.046% and 0.041% at tt, ss and ff, the same as the schematic to the digits shown.

## Tests

tests/test_mirror_bench.py runs the bench on the generator's schematic:

- the reference mirror reads under 0.2% at tt, ss and ff, the magnitude equals the signed value's size, and V(IN) stays 0.25 V below VDD
- a 1:3 mirror in place of the 1:4 reads -25% and a 1:5 mirror +25%, within 0.3%
- with the output at 0.3 V at ss the error passes -2%
- a deck that names a cell which is not supplied fails with no figure

## Open points

- V(IN) is 1.35 V at ss, which leaves 0.27 V for whatever sources the reference current into IBIAS.
- The row has no mismatch samples. 30 copies of the mirror in one deck at tt (seed 1) gave a ratio error sigma of 1.24%, with 2 of the 30 samples beyond 2% (up to 2.9%). A mirror whose ratio must hold under mismatch needs more area.
