# Input pair offset

The OTA's first stage is a pfet_01v8 pair with an NMOS load, its gates at VCMI (about 0.25 V) and its body at VDDA. The reference cell for the row is `diff_pair_pfet_w8p75_l1p0_f8_abba_baab`: 8 fingers of 8.75 um by 1 um per device (70 um2), two rows ABBA over BAAB, one dummy finger at each end of each row. The locked row pair_offset holds the sigma of the input-referred offset over 30 mismatch samples to at most 1.2 mV.

## Testbench

benches/pair_offset.sp drives the tail from an ideal 20 uA source and holds both drains at 0.8 V with ideal sources. A servo sets the gate difference vid = V(GA) - V(GB) around VCMI = 0.25 V until the two drain currents are equal, so the offset is read in one operating point with no sweep range to run out of. The servo is a behavioural source of 1e9 V per A of current difference, which leaves a residual of 1 pA per mV of offset.

| Condition | Value |
|---|---|
| Tail current | 20 uA (10 uA per device) |
| Gate common mode VCMI | 0.25 V |
| Drains | 0.8 V, about the gate voltage of the NMOS second stage that the first stage drives |
| Body and dummies | VDD |

The 20 uA tail is what is left of the 115 uA per OTA after two second stages of about 35 uA each, less the first stage's CMFB. The offset hardly depends on it, because the kit's mismatch is a threshold shift. At 40 uA the 30-sample sigma moved by 0.3%.

The bench prints:

| Figure | Meaning |
|---|---|
| offset_mv | vid at equal drain currents, signed (positive when A needs the higher gate) |
| ida_ua, idb_ua | drain currents at balance |
| tail_ua | their sum |
| vs | tail node voltage, to show the tail source's headroom |

## Results

All figures below are the sigma of 30 samples in mV, on the schematic that `borlap.primitives.diff_pair` writes. The tt column comes from `signoff sim` with `--schematic` on a scratch configuration (build/benches3/trial) holding the locked row. signoff draws mismatch only at tt. The ss and ff columns come from 30 separate ngspice runs of the same bench with the kit's mismatch sections (ss_mm, ff_mm) and seeds 1 to 30. These are the seeds signoff uses. On the hand-written netlist used before the generator existed, they gave signoff's tt samples to all printed digits.

| Cell | Area per device | tt, 27 C, 1.8 V | ss, 85 C, 1.62 V | ff, -40 C, 1.98 V | Pelgrom |
|---|---|---|---|---|---|
| w 8.75, l 1, 8 fingers | 70 um2 | 0.996 | 0.997 | 0.996 | 0.990 |
| w 6.25, l 1, 8 fingers | 50 um2 | 1.178 | 1.179 | 1.179 | 1.171 |

The figure is almost the same at every corner, because the offset is the threshold difference and the draws do not change with the corner. The fingers sit in moderate inversion (gm/Id of 14.6, 16.8 and 21.0 per V at ss, tt and ff for the 70 um2 cell). The tail node is at 1.28 V at ss, which leaves 0.34 V for the tail source.

On the extracted cells, `signoff run signoff/prims.toml` gives 1.139 mV for the 70 um2 pair, which meets the row, and a run of the same bench on the 50 um2 cell (a scratch configuration naming that cell) gives 1.219 mV, which misses it. The extracted figures differ from the schematic ones because the draws are given to the devices in netlist order and extraction renumbers the devices. This set of draws sits 15% above the hand estimate for both cells.

### The 50 um2 pair

The plan called for about 50 um2 per device. That pair passes at every corner on the schematic with only 1.8% to spare, and fails on its extracted cell at 1.219 mV. The same 50 um2 pair in the hand-written netlist used before the generator existed, with the same devices in another order, read 1.194 mV at tt (0.5% to spare). Its true sigma is 1.171 mV, and a sigma estimated from 30 samples scatters by about 13% (one sigma). Any new set of draws would fail with a probability of about 40%, and the one that extraction brought does.

For the 30-sample figure to stay under 1.2 mV in 95% of draws, the true sigma must be at most 1.2 / 1.211 = 0.991 mV, where 1.211 is the 95% point of the 30-sample sigma over its true value. That needs 2 (5.856 mV um)^2 / (0.991 mV)^2 = 69.8 um2 per device. The least change is to widen the fingers from 6.25 um to 8.75 um, which keeps the 8 fingers, the pattern and the length.

Note that the wider pair has more gate capacitance. ngspice gives Cgg of 214 fF per device at 50 um2 and 290 fF at 70 um2 (tt). With the first integrator's 1.4 pF and 0.35 pF, the feedback factor falls from 0.72 to 0.69 and the closed-loop time constant rises by about 4%.

## Hand estimate

`borlap.analysis.pelgrom` reads the tt section of the kit's combined library, the one that signoff simulates. The pfet_01v8 subcircuit draws its threshold as

    delvto = ... + sw_mm_vth0_sky130_fd_pr__pfet_01v8 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l w mult)

with sw_mm_vth0 = 5.856 mV um in models_global.spice, for every bin. The reader finds the bin that holds each finger (and fails for a size that no bin holds), evaluates delvto with MC_MM_SWITCH at 1 and every draw at its mean and at plus and minus one sigma, and takes the difference as that finger's sigma. Each device's threshold shift is the W/L-weighted mean of its fingers' shifts, and the offset sigma is the root sum of squares of the two devices:

    sigma = sqrt(2) x 5.856 mV um / sqrt(8 x 8.75 um x 1 um) = 0.990 mV

The combined models draw no other parameter of the 1.8 V devices (the oxide term is commented out in the subcircuit), so there is no beta term. The reader fails if a draw appears on any other parameter, since the estimate would then be incomplete.

The kit's reference models under libs.ref have one bin per drawn size and a slope per bin (vth0_slope, 5.856 mV um, for lengths of 0.5 um and more, and vth0_slope1, 7.356 mV um, for shorter ones). `reference_slope` reads them as a cross-check. At l = 1 um they agree with the combined library. No reference bin holds w = 8.75 um or 6.25 um, so the pair can be simulated only with the combined models.

### Comparison

tests/test_pelgrom_hand.py copies the bench's circuit 30 times into one deck, so that one ngspice run gives 30 independent samples (seed 1) in a few seconds. It requires the sample sigma to lie within a factor of 1.5 of the estimate at each corner.

| Corner | 30 copies, seed 1 (mV) | Estimate (mV) | Ratio |
|---|---|---|---|
| tt | 1.165 | 0.990 | 1.18 |
| ss | 1.166 | 0.990 | 1.18 |
| ff | 1.166 | 0.990 | 1.18 |

This set of 30 draws happens to sit high. 200 copies gave 1.043 mV (seed 1) and 0.954 mV (seed 7), which bracket the estimate. Because the bench and the estimate use the same kit slope, the comparison mainly checks the reading of the kit, the bin, and the way fingers are combined. The test also checks that estimates at a quarter and at four times the area fall outside the band. An estimate at half or twice the area would not be caught.

### Planted imbalance

tests/test_pair_bench.py adds a ninth finger to one side, which changes nothing else in the netlist. Equal currents then need ln(9/8) / (gm/Id) less gate drive on the wider side. With gm/Id = 16.82 per V read from the matched pair at tt, that is 7.00 mV by hand, and the bench gives +6.97 mV with the extra finger on A and -6.97 mV with it on B.

Doubling the width of one finger instead (17.5 um) reads 6.24 mV against 7.00 mV. The wider finger has its own binned threshold, which the hand formula leaves out. That case is kept as a known miss (xfail).

## signoff and signed samples

signoff judges the sigma statistic over the signed samples. It takes the sample standard deviation (n - 1) about the mean, and a negative sample does not trip the rule on negative figures against a lone max. On the 50 um2 pair, 19 of the 30 samples were negative, down to -2.93 mV, and the row was met at 1.178 mV. A trial row on the same figure without a statistic (every sample must hold) counted only the 4 samples above +1.2 mV as outside, not the negative ones. A per-sample row on this signed figure would therefore miss large negative offsets. The bench keeps the signed value because the sigma row needs it.

## Open points

- The 70 um2 pair meets the row with 5% to spare on the extracted cell. A change of layout that renumbers the devices gives a new set of draws.
- signoff samples only at tt. The ss and ff figures above are our own runs.
- The figure covers the pair alone. The NMOS load's mismatch and the other terms of the OTA's 1.5 mV budget are not in it.
- The drains are held at 0.8 V at every corner rather than at the voltage of a real load.
