# Capacitor ratio

The unit-capacitor array cap_array_w13p065_l13p065_r1x4 holds one group of one 13.065 um MiM unit and one group of four, in a ring of dummies. The locked row cap_ratio holds caps.ratio_error_pct to at most 0.2% at every corner. The caps bench is a command bench:

    [[bench]]
    name = "caps"
    cell = "cap_array_w13p065_l13p065_r1x4"
    command = "python3 benches/cap_ratio.py --ratios 1 4"

## Figure

For each group k, C_k is the capacitance between TOPk and BOTk of the extracted netlist. This is the charge that a switched-capacitor branch transfers, so it contains the MiM devices and any parasitic that joins exactly those two nets. Capacitance from a plate to DUM, to the substrate or to the other group is not counted. With r_k units in group k, the unit value is u_k = C_k / r_k and

    ratio_error_pct = (max u_k / min u_k - 1) x 100

which does not depend on the order in which the groups are numbered. The bench prints:

| Figure | Unit | Meaning |
|---|---|---|
| c1_ff, c2_ff | fF | C_k of each group |
| u1_ff, u2_ff | fF | C_k / r_k |
| ratio_error_pct | % | the worst unit over the best, the figure of the row |

## Measurement

The reader is `borlap.analysis.cap_ratio` (standard library only, because signoff starts it with the system python3), and benches/cap_ratio.py calls its `main()`. It takes the port list from the .subckt line of $SIGNOFF_NETLIST and needs TOPk and BOTk for every ratio given. The ngspice deck includes $SIGNOFF_HEADER and the netlist and places one instance of the cell for each group. Each port of each instance sits on its own 0 V source, and in instance k the source on BOTk also carries AC 1 V. A single .ac point at 1 MHz gives C_k = Im(I(TOPk)) / (2 pi f), read with its sign. The deck and its log are left in $SIGNOFF_DIR as run.sp and run.log.

At 1 MHz a 350 fF unit is 455 kohm. The MiM model of the header has no series resistance, and 1 kohm of wiring would lower a unit's reading by only 5 ppm (tests/cases/cap_ratio_series.spice checks this), while the 2 uA read is far above ngspice's abstol. The readings at 100 kHz and 10 MHz agree with 1 MHz to within 1 ppm. `.option rshunt=1e12` gives floating metal a DC path for the operating point. At 1 MHz it is six orders below the admittance of 1 pF.

The command exits with 1 (2 for a bad command line) and a message on stderr, and prints no figure, for:

- a missing header or netlist, no .subckt, a .subckt without .ends, or a top level that cannot be told apart (then `--cell` names it)
- a port list without the TOPk and BOTk that the ratios need, fewer than two ratios, or a ratio that is not positive
- a non-zero exit of ngspice, or any line of its log with error, warning, "can't find", cannot or singular in it
- a missing or non-numeric result, or a capacitance that is zero or negative

The warning rule is strict on purpose. A garbled value such as `3.5x0f` is read by ngspice as 3.5 F with only a warning.

Outside signoff the same command runs on any netlist, with the kit's header written for one of the three corners:

    python3 benches/cap_ratio.py --ratios 1 4 --netlist build/extracted/cap_array_w13p065_l13p065_r1x4.spice --corner ss --dir build/capread/ss

## Hand comparison

The hand value of one unit is

    C = camimc wc lc + cpmimc 2 (wc + lc),   wc = w + m3_dw + tol_m3,   lc = l + m3_dw + tol_m3

with camimc, cpmimc and tol_m3 read from the rescap files that the corner's header includes and m3_dw from continuous/models_resistors.spice. This is the form of libs.ref's sky130_fd_pr__cap_mim_m3_1.model.spice. Note that the header simulates the combined library's model instead, which is sw_cap_mim_ca (w + sw_cap_mim_dw)(l + sw_cap_mim_dw) with no perimeter term. The two agree within 0.21% at all three corners, so the hand value is an independent check of the simulated one. The hand C_k adds the extracted capacitors between exactly TOPk and BOTk to r_k hand units. tests/test_cap_hand.py requires the reader to agree within 2%, both on the full netlist and on a copy that holds the MiM devices alone. The same tests require that the band rejects the reading multiplied by 2, 0.5 and 1/(2 pi), the reading with BOT1 and BOT2 exchanged, and the current read at the driven BOTk instead of TOPk (+20.6% and +5.8% at tt).

Values for the extracted array, in fF. The wiring between the plates is 14.935 fF for group 1 and 59.742 fF for group 2 at all corners.

| Corner | camimc (fF/um2) | cpmimc (fF/um) | m3_dw + tol_m3 (um) | Hand unit | C_1 hand | C_1 read | C_2 hand | C_2 read |
|---|---|---|---|---|---|---|---|---|
| tt | 2.000 | 0.19 | -0.0250 | 349.994 | 364.929 | 364.208 (-0.20%) | 1459.716 | 1456.832 (-0.20%) |
| ss (cap high) | 2.231 | 0.35 | -0.0705 | 394.912 | 409.848 | 409.994 (+0.04%) | 1639.391 | 1639.974 (+0.04%) |
| ff (cap low) | 1.778 | 0.03 | +0.0205 | 306.018 | 320.953 | 321.335 (+0.12%) | 1283.813 | 1285.339 (+0.12%) |

The tests run on the netlist in build/extracted. They extract the cell again with `signoff extract signoff/prims.toml cap_array_w13p065_l13p065_r1x4` when build/prims holds a newer layout, and they fail while the netlist is missing.

## Results

From `signoff run signoff/prims.toml`, on the array extracted by signoff with Magic, ngspice 45 (c1_ff, c2_ff and u2_ff from `signoff sim signoff/prims.toml caps`):

| Corner | c1_ff | c2_ff | u2_ff | ratio_error_pct |
|---|---|---|---|---|
| tt, 27 C | 364.21 | 1456.83 | 364.21 | 6.9e-06 |
| ss, 85 C, cap high | 409.99 | 1639.97 | 409.99 | 6.1e-06 |
| ff, -40 C, cap low | 321.33 | 1285.34 | 321.33 | 7.8e-06 |

The row is met at every corner. The extraction gives each active unit the same device, and group 2 has four times the plate-to-plate wiring of group 1 to the six digits that Magic prints (59.7417 against 14.9354 fF). The figure is set by that rounding. The reader was also run at the three corners on the 13 arrays of the sweep (two and three groups, one and two dummy rings), extracted with a scratch configuration. The largest figure was 0.0015%, for cap_array_w5p0_l2p0_r1x8.

The fault tests/faults/cap_array_narrow_unit.patch draws the plate of every group-1 unit 0.115 um narrower than the schematic. On the reference array that is 0.9% of the unit, inside the 1% that lvs allows, and the layout stays clean in drc. cap_ratio reads 0.86% to 0.88% and fails at every corner. The figure measures only what the extraction contains. Gradients, edge effects beyond the dummy ring and random mismatch are not in it, and the row has no samples.

## Test cases

tests/test_cap_ratio.py runs the reader on the netlists in tests/cases at tt and compares each C_k with the sum of that case's capacitors and kit MiM values between TOPk and BOTk.

| Case | Content | Result |
|---|---|---|
| plain_inside, plain_past | C elements, one group-2 unit high, with couplings to DUM, ground and the other group | 0.19%, 0.21% |
| mim_inside, mim_past | MiM units, one group-2 unit 0.105 or 0.115 um longer, with extracted-style wiring | 0.1903%, 0.2084% |
| plain_past_swapped, plain_low, plain_low_swapped, mim_past_swapped | the groups exchanged in the ports and in --ratios, and the single unit high instead | the same figure |
| plain_three | 2:1:4 with the worst pair not adjacent, and the figure taken in all six orders of the groups | 0.1715% |
| series | wiring resistance and a floating piece between the plates | 349.998 and 1900 fF |
| no_subckt, truncated, garbled_value, nokit, one_group, open_group, negative | refused inputs | exit 1 |

All 32 tests in tests/test_cap_ratio.py and 10 in tests/test_cap_hand.py pass with `.venv/bin/python -m pytest tests/test_cap_ratio.py tests/test_cap_hand.py -q`.
