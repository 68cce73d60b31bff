# Matched layout: pair, mirror and capacitor array

These three generators carry the matching of the modulator. The OTA's input pair is a `diff_pair`, its bias and load mirrors are `cascode_mirror` cells, and the integrator capacitors are `cap_array` cells. Each returns a Cell with GDS, SPICE and an xschem symbol like the other primitives, and each carries its own tap ring or needs none.

## Differential pair

| Port | Net |
|---|---|
| DA, DB | drains of devices A and B |
| GA, GB | gates |
| S | shared tail (the sources) |
| B | body, well tap and dummies (VDD for a pfet pair, VSS for an nfet pair) |

Every device is built from two-finger units (source, drain, source), so neighbouring units share a source column and every unit has its own drain column. A row holds one diffusion. Pattern `ABBA` puts one row of groups A, B, B, A. Pattern `ABBA/BAAB` puts a second row with the letters exchanged under the first, which cancels gradients in both directions. Each group holds `fingers / 4` fingers in one row, or `fingers / 8` in two, so the finger count must be a multiple of 4 or 8.

`dummies` fingers at each end of every row share the row's diffusion. Their gates and outer columns are tied to B through met1 to the ring, and the innermost one shares the tail column at the row end. The schematic lists every dummy finger, so LVS sees the same devices on both sides.

The routing is made so that both halves see the same wire and the same cuts.

- Gates of A are contacted by poly bars above the row, gates of B below it. Each group has its own bar, so A and B have the same number of bars and contacts. A met1 bus over the whole active row joins the bars on each side, and both buses have the same length.
- Three met2 straps cross the diffusion: DA above the middle, S in the middle and DB below, each 0.45 um from the next, with one via1 on every column of its net. All three span the same columns. They need a finger width of at least 0.93 um.
- In two rows, the right-hand risers are the left-hand ones turned half a turn with A and B exchanged. DA and a tail riser on met3 are on the left, DB and a tail riser on the right, and the gate risers on met2 outside them.

The dummy gates of a row end share their side with the other device's met1 bus, one gate pitch (0.28 um of poly) from the bus's end. A bar's met1 may reach 0.09 um past its poly (0.03 um of li past the licon's poly enclosure, then 0.06 um of met1 past the mcon), and it does when both cut arrays happen to fill their bars, which depends on the bar's length. With two dummies and two-finger groups the dummy bar and the outer group's bar have the same length, so both overhangs peak together and left 0.10 um of met1 at some lengths (l = 1.185 to 1.19 and 1.355 to 1.37 um at w 2 um). An end bar is therefore drawn with its contacts held back from its inner end, so its met1 stops at the poly and keeps at least 0.19 um from the bus at every length. The four failing sets are in the sweep.

We checked the placement over every legal length once, outside CI, with signoff's drc alone:

| Scan | Cells | Clean | Command |
|---|---|---|---|
| pfet pair, w 2 um, 4 fingers ABBA, l 0.15 to 2.0 um in 5 nm steps, 1, 2 and 3 dummies | 1,113 | 1,113 | `python -m borlap.scan pair_l` then `signoff run build/scan/pair_l/pair_l.toml --only drc` (696 s) |
| nfet mirror, w 2 um, wc 2 um, lc 0.5 um, ratio 2, l 0.15 to 2.0 um | 371 | 371 | the same with `mirror_l` (165 s) |
| nfet mirror, w 2 um, l 1 um, ratio 2, lc 0.15 to 2.0 um | 371 | 371 | the same with `mirror_lc` (154 s) |

The mirror's dummy units sit in slots of their own, so their bars are at least 0.8 um of poly from the active bars, and the cause cannot reach them. The scans confirm it. The capacitor array has no poly bars and was not scanned.

`tests/test_pair_layout.py` traces every labelled net of every swept pair with KLayout. DA and DB must have the same count of each cut and the same area on each wire layer, and so must GA and GB. The gate-area centroids of A and B must coincide within 5 nm. A planted extra via on DA is found by the same trace.

## Cascode mirror

| Port | Net |
|---|---|
| IN | input current, the cascode gates |
| OUT | output |
| VSS or VDD | sources, body, ring and dummies |

The mirror is the self-biased stacked cascode: the input cascode is diode-connected at IN and the input mirror device at its own drain X1, and the output stacks have their cascode gates on IN and their mirror gates on X1. A unit is two fingers. The mirror row holds units of w x l and the cascode row above it units of wc x lc. Each unit is its own diffusion in a slot of fixed pitch, so every unit has the same surroundings, and a dummy unit with every terminal on the rail closes each end of both rows. The input stack sits in the middle with the `ratio` output stacks split on either side.

The middle column of every mirror unit joins the middle column of the cascode unit above it in met1, so each output stack has its own node X2_k. The schematic lists them the same way, and netgen matches the stacks one by one. The mirror gates share one bar below the mirror row and the cascode gates one bar above the cascode row. X1 reaches the mirror bar through its own column, and the input cascode's drain columns reach the cascode bar. A met2 strap across the mirror row takes the sources to the ring. IN and OUT are met2 straps across the cascode row.

Its output needs a gate-source voltage plus a saturation voltage, which suits a bias mirror whose output sits at mid-rail. A low-voltage cascode with an external bias is not drawn yet.

## Capacitor array

| Port | Net |
|---|---|
| TOPk, BOTk | top (capm and met4) and bottom (met3) plates of group k, for each ratio in order |
| DUM | both plates of every dummy unit, and the shield |

Group k holds `ratios[k]` cap_mim_m3_1 units of one size. The grid is the smallest near-square one that holds them, and it has a centre slot whenever a group is odd. The smallest odd group takes the centre, and the other groups fill mirrored pairs of slots from the centre outwards, the group furthest behind its share taking the next pair. Each even group and the odd group in the centre then have their centroid exactly at the centre. A further odd group keeps one unpaired unit and sits one pitch divided by its count off centre. `rings` rings of dummy units surround the grid, and slots that no group fills are dummies too.

Every unit sits in a cage of DUM lines drawn on both met3 and met4, with 1.34 um from its bottom plate to any other met3 (capm.2b and capm.3). Each unit has the same stubs: its top plate leaves on met4 through a gap in the cage, drops by via3 to a met3 jumper and rises by via3 to its group's top bus, and its bottom plate leaves on a met3 tab, drops by via2 to a met2 jumper and rises by via2 to its bottom bus. All jumpers have the same length and cross the same buses. Rows are turned half a turn in turn, so each routing channel between two rows carries either top buses or bottom buses, never both, and a DUM bus separates the buses of neighbouring groups. The buses of a group meet on spines at the sides, the TOPk spines on met3 at the left and the BOTk spines on met4 at the right.

Magic extracts lateral coupling out to 8 um, and a DUM line on met3 and met4 together cuts it to nothing in its extraction. TOPk therefore meets BOTk only inside the cages of group k's own units, and every unit extracts the same 14.935 fF of wiring between its plates (13.065 um units). The ratio error that cap_ratio reads on the 1:4 reference array is 7e-6 %, the rounding of the printed values. Gradients, fringe fields that Magic does not model and random mismatch are not in that figure.

The schematic lists one cap_mim_m3_1 per unit, dummies included with both ends on DUM. signoff's lvs drops shorted dummies from both sides, so it proves that every dummy is tied to DUM but not their count or size, which tests/test_cap_array.py checks instead.

The cage costs area. The 1:4 array of 0.35 pF units with one dummy ring takes 0.0107 mm2, against about 0.011 mm2 that the plan gives for all of the modulator's arrays together. The plates are about 40% of it.
