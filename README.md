# BORLAP

BORLAP is a Python library of SKY130 layout primitives and the analog blocks built from them. Every cell is drawn with klayout.db on our own device generators and comes with a SPICE subcircuit written from its parameters and an xschem 3.4 symbol. The library is being proved on sdm2, a fully differential, second-order, 1-bit switched-capacitor delta-sigma modulator (40 kHz band, OSR 128, fs 10.24 MHz, 1.8 V) for sensor read-out beside noisy digital logic.

The device generators, the transmission gate, the guard rings, a deep n-well test cell, the common-centroid differential pair, the cascode mirror and the unit-capacitor array exist now, with a behavioural model of the modulator's loop and the spectrum, supply-rejection and idle-tone estimators that its benches will use. The first blocks of the modulator, its OTA, the bootstrapped sampling switch, the mid-rail gates of the second integrator, the clock generator, the comparator, the DAC drive, the references and the two integrators, are drawn; the integrators' common mode is not yet within its rows. The other blocks do not exist yet; `signoff/pending` lists every row and cell of the specification that is not built or not met.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: drc, lvs and pex of every cell, the specification rows, the fault check. Only a last line of `SIGNOFF PASS` is signed off. |
| Magic, Netgen, KLayout | called by `signoff` for extraction, LVS and DRC |
| ngspice 45 | the benches, run by `signoff` and by the tests |
| xschem 3.4 (3.4.7 here) | symbols, and netlists of schematics |
| Python 3.11 with klayout, numpy, scipy, matplotlib, pytest | the generators and the tests; `make` builds `.venv` |
| the sky130A PDK under `$PDK_ROOT` | rules, models and tool set-up |

klayout is taken from `$PYTHON_EXE` where that interpreter has it, otherwise from PyPI.

## Set-up and use

On a fresh machine:

    make mod      # builds everything that exists, signs it off, prints what is pending
    make check    # what CI runs: both sign-off configurations and the tests

`make prims` writes the sweep cells to `build/prims/<name>.gds|.spice|.sym`. `make mod-cells` writes the modulator's cells and the views of the primitives they place to `build/mod`, and netlists the blocks' schematics in `xschem` there with xschem as the blocks' LVS references. The schematics of clkgen, comparator, dacdrive, refs, int1 and int2 are drawn from their generators' device tables by `python -m borlap.blocks.schematic` (after `make mod-cells`, whose symbols the integrators' sheets place), and tests/test_schematic.py holds the committed files to that output; the OTA's and the bootstrapped switch's schematics are sources in their own right. `make study` rewrites the loop study tables in `doc` (about a minute). `.ci/run` runs `make check` with an empty HOME, prints `signoff/pending` and ends with its wall time, its processor time and half of that, the least it would take on two cores.

## Primitives

Each generator checks its parameters against the rules in `borlap/tech/sky130.py`, places the devices, routes and labels every port on metal in the top cell. A parameter below the kit's minimum raises a `ValueError` that names the rule and the value, and no file is written. The cell name carries the parameters, and the same parameters always give the same name and the same layout.

| Generator | Parameters (um) | Ports |
|---|---|---|
| `tgate` | `wn`, `wp` (total), `l`, `fingers`, `lvt` (an nfet_01v8_lvt for the nfet) | A B EN ENB VDD VSS |
| `ptap_ring` | `inner_w`, `inner_h`, `ring_w`, `rows` | VSS |
| `nwell_ring` | as `ptap_ring`, and `filled` (n-well over the opening) or `dnwell` (deep n-well under a hollow ring) | VDD |
| `guarded` | a ring with a minimum nfet (`kind="nfet"`, p+ ring) or pfet (filled n-well ring) inside | D G S VSS or VDD |
| `isolated_nfet` | `w`, `l`, `fingers` of an nfet in the isolated p-well of a deep n-well | D G S VDDA VSSA VSUB |
| `island` | `w` (per finger), `l`, `fingers` of `count` pfets in an n-well over a deep n-well of their own | D G S (or D1 G1 S1 ...) B VSUB |
| `mim_unit` | `w`, `l` of a cap_mim_m3_1 plate | TOP BOT |
| `diff_pair` | `kind`, `w` (per finger), `l`, `fingers` per device, `pattern` (`ABBA` or `ABBA/BAAB`), `dummies` at each row end | DA DB GA GB S B |
| `cascode_mirror` | `kind`, `w`, `l` of the mirror fingers, `wc`, `lc` of the cascode fingers, whole `ratio` of output to input stacks | IN OUT VSS or VDD |
| `cap_array` | `w`, `l` of the unit plate, a list of whole `ratios`, `rings` of dummy units | TOP1 BOT1 TOP2 BOT2 ... DUM |

The devices below them (`borlap/devices`) are nfet_01v8, pfet_01v8 and, where a generator asks for it, nfet_01v8_lvt, with contacted source and drain columns and a gate bar on either side, rows of fingers whose gates are joined run by run, contact and via arrays, a cap_mim_m3_1 unit, tap strips and rings, and met1 to met4 wires and via stacks. Every cell of the modulator uses nfet_01v8, pfet_01v8 and cap_mim_m3_1 only, as the specification asks; `tests/test_modulator_devices.py` reads their schematic and extracted netlists and fails on any other device.

The pair, the mirror and the array are drawn for matching. The pair builds each device from two-finger units in a common-centroid pattern, with dummies at both ends of every row, and gives both halves the same wire and the same vias. The mirror is a self-biased stacked cascode of unit stacks, the input stack in the middle. The array places its groups about a common centre inside a ring of dummy units, and each unit has the same stubs and a shield of its own. The note Matched layout in `doc` describes the three layouts and what checks them.

A guard ring alone holds no device, and signoff's lvs refuses such a cell in an analog configuration. The rings are therefore signed off in the form `guarded`, around the transistor whose body they tie, which lvs then checks. `isolated_nfet` shows that Magic's extraction keeps VSSA (the isolated p-well) and VSUB (the substrate) apart: its LVS passes with the nfet's body on VSSA, and the fault that drops the deep n-well makes lvs fail.

## Sign-off

`signoff/prims.toml` lists the 116 cells of the sweep table in `borlap/sweep.py` (16 transmission gates and 5 with a low-threshold nfet, 13 rings of each kind, 4 deep n-well cells, 15 islands, 4 MiM units, 19 pairs, 14 mirrors and 13 capacitor arrays), the four reference benches and five faults. The faults are a cut n-to-p spacing in `tgate`, caught by drc, the deep n-well dropped from `isolated_nfet`, caught by lvs, a mirror with one output stack missing, caught by mirror_ratio, one capacitor group drawn 0.9% narrower than its schematic, which lvs allows and cap_ratio catches, and the two integrator gains of the behavioural model swapped, which `tests/test_loop_design.py` catches through the swing clip. The limits and corners are the locked copies in `signoff/*.limits.toml`.

`signoff run signoff/prims.toml` ends in `SIGNOFF OPEN`. drc, lvs and pex pass on all 116 cells, the five faults are caught, and the one open item, the DAC gate at ss, -40 C, 1.62 V, stands in signoff/pending. The reference rows read as follows on the extracted cells:

| Row | Cell | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| tgate_ron | tgate_wn1p0_wp3p0_l0p15 | 2000 ohm | 1376 | 1859 | 1050 |
| tgate_ron_cold (project), -40 C, 1.62 V | tgate_wn1p0_wp3p0_l0p15 | 2000 ohm | 1826 | 2127, pending | 1563 |
| pair_offset, sigma of 30 samples | diff_pair_pfet_w8p75_l1p0_f8_abba_baab | 1.2 mV | 1.139 | | |
| mirror_ratio | cascode_mirror_nfet_w8p0_l2p0_wc8p0_lc0p5_r4 | 2% | 0.040 | 0.046 | 0.041 |
| cap_ratio | cap_array_w13p065_l13p065_r1x4 | 0.2% | 7e-6 | 6e-6 | 8e-6 |

signoff draws mismatch at the typical corner only. Two cells first planned stay in the sweep as drawn and signed-off cells. The DAC gate with wp 2 um reads 2817 ohm at ss (note Transmission gate on-resistance). The pair of about 50 um2 per device (w 6.25 um) reads 1.219 mV on its extracted cell, over the limit, so the OTA's pair is 70 um2 per device (note Input pair offset). The notes Cascode mirror ratio and Capacitor ratio give the other two benches and their hand comparisons.

Time to generate a reference cell and sign it off as one whole process, as the median of five runs of `benches/time_signoff.sh` on an 8-core machine: the DAC tgate (drc, lvs, pex and tgate_ron at three corners) 4.9 s (4.5 to 5.9 s), and the OTA's input pair diff_pair_pfet_w8p75_l1p0_f8_abba_baab (drc, lvs, pex and pair_offset over 30 samples) 5.7 s (5.3 to 6.2 s). Three such sets, run one after another on the quiet machine, gave medians of 4.9 to 5.9 s for the tgate and 4.5 to 6.5 s for the pair, so a single figure is good to about 20%.

## OTA

`ota` is the modulator's fully differential two-stage Miller OTA, drawn by `borlap/blocks/ota.py` from its schematic `xschem/ota.sch`. Its input pair is the signed-off 70 um2 pair, the first stage has a local common-mode feedback, and the second stage's pfet source is split into a half on the bias and a half on the CMFB pin that the integrator's switched-capacitor CMFB drives. Replicas give VBCM, the CMFB pin voltage at which the output sits at VCMO, and VCMI, the input common mode that leaves the tail its headroom. Each side has a MiM Miller capacitor of 0.46 pF with a triode nfet as nulling resistor, biased from a replica so that Rz x gm2 follows the corners (3.4 to 4.8), and the local common-mode feedback's triode nfets have their gates on VDDA. The OTA draws 125 to 131 uA and takes 3.75 uA out of its IBIAS pin.

| Port | Function |
|---|---|
| VDDA, VSSA | supply |
| INP, INN | input, common mode at VCMI |
| OUTP, OUTN | output |
| CMFB | gate of the CMFB half of the second-stage source |
| VBCM, VCMI | replica outputs, no DC load |
| IBIAS | 3.75 uA drawn out of the pin, which sits 0.40 to 0.78 V above VSSA |

The layout puts the pfet cells in a row above a channel of met2 tracks, one for each net, and the nfet cells below it; every pin reaches its track by a straight met3 riser (`borlap/blocks/route.py`). The pairs are `diff_pair` cells, and the single devices sit in one ring for each kind (`borlap/blocks/place.py`).

`signoff/mod.toml` signs the OTA off in the modulator's configuration with the locked limits of `signoff/mod.limits.toml`. `benches/ota.sp` loads it as the first integrator does, closes the common-mode loop through the continuous equivalent of the switched-capacitor CMFB, and runs a Middlebrook probe at the gates. Its post script (`borlap/analysis/loop_gain.py`) reads the loop gain, the OTA's own gain and the dc sweep. `signoff run signoff/mod.toml` ends in `SIGNOFF OPEN`: drc, lvs and pex pass on every cell, the OTA's rows pass, the halved-Miller fault is caught, and every open item is in `signoff/pending`: the switch's stress row at ff and the rows of the modulator and its integrators that are not built yet.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| ota_gain | 60 dB | 69.8 | 73.0 | 66.0 |
| ota_ugbw | 50 MHz | 85.6 | 80.8 | 97.3 |
| ota_pm | 55 deg | 82.0 | 88.3 | 73.2 |
| ota_cmfb_pm (project) | 45 deg | 72.4 | 58.3 | 82.6 |
| ota_swing (project) | 0.6 V per side | 0.708 | 0.628 | 0.776 |

The OTA's loop is closed in both phases of the integrators, and in phi1, with Ci1 alone around it and the second integrator's Cs2 on its output, it crosses highest. `benches/ota_phase.py` holds the extracted int1 and int2 in their loop in each phase, breaks each OTA's loop at the gates of its input pair and reads the margin and the OTA's own unity-gain frequency with those loads, the worse of the two integrators:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| ota_pm_phi1 (project) | 55 deg | 67.9 | 72.1 | 61.7 |
| ota_pm_phi2 (project) | 55 deg | 76.4 | 81.2 | 69.8 |
| ota_ugbw_phi1 (project) | 50 MHz | 68.0 | 59.8 | 80.4 |
| ota_ugbw_phi2 (project) | 50 MHz | 69.6 | 60.2 | 83.2 |

The note OTA gives the sizing by hand, the compensation and its margins with Cc/2, the margin in each phase, the runs at ss, -40 C, 1.62 V and ff, 85 C, 1.62 V, where every row holds, the headroom of every device and the cost per period of a clocked integrator slice (0.27 to 0.34 s for 117 transistors, `benches/ota_slice.py`).

## Switches

`bootstrap_switch` is the modulator's input and v1 sampling switch: a 6/0.15 um nfet whose gate is held about VDDA above its input by a 0.25 pF boost capacitor, ten transistors in all (`borlap/blocks/bootstrap_switch.py`, `xschem/bootstrap_switch.sch`). The three pfets whose body is the boosted node sit on an `island` of their own, and the nfets in a deep n-well of their own. The cell keeps half of dnwell.3 from each deep n-well to its boundary. It takes phi1 at PHI and, at PHIB, the complement of phi1 delayed by 0.5 ns.

| Port | Function |
|---|---|
| VDDA, VSSA, VSUB | supply, isolated p-well, substrate |
| IN, OUT | input, and the sampling capacitor's plate |
| PHI, PHIB | phi1, and the complement of phi1 0.5 ns later |

`benches/bootstrap_switch.sp` steps OUT from either rail to inputs across VCM +- 0.45 V with 0.35 pF on it:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| switch_error (project) | 100 uV | 0.003 | 0.006 | 0.001 |
| switch_stress (project) | 1.98 V | 1.90 | 1.74 | 2.07, pending |

switch_stress judges MS and MBST only. MOFF and MCB have their gates on PHIB, which the boosted nodes kick above VDDA and below VSSA, and with the clock generator driving PHIB they see more than 1.98 V at tt and ss.

The Cd2 plate short and the Cs2 return to VCMO of the second integrator are `tgate_wn6p0_wp12p0_l0p15_f4` and `tgate_wn6p0_wp2p0_l0p15` (`borlap/blocks/midrail.py`). The Cs2 return's nfet is one 6 um finger, because its source sits on VCMO and its gate drive is only VDDA/2 while it moves a plate by up to 0.6 V. `benches/midrail_ron.sp` holds their RC on 0.1 and 0.2 pF below T/10 at the corners and at -40 C, 1.62 V (4.1 and 4.0 ns at ss there), and the integrator bench's row cs2_return holds the Cs2 plates within 6.6 mV of VCMO at the end of phi2e in the loop. The note Bootstrapped sampling switch and the mid-rail gates gives the sizing and the runs.

## Clock generator, comparator and DAC drive

`clkgen` makes every phase from CLK (`borlap/blocks/clkgen.py`, `xschem/clkgen.sch`, 28 transistors and two MiM delay capacitors): phi1 follows CLK high and phi2 CLK low, the early phases fall ahead of them, the complements serve the transmission gates, and PHI1DB is the bootstrapped switches' PHIB.

| Port | Function |
|---|---|
| CLK | 10.24 MHz input |
| PHI1, PHI2 | late phases |
| PHI1B, PHI2B | their complements |
| PHI1E, PHI2E | early phases |
| PHI1DB | phi1's complement, 0.86 to 2.3 ns late on the clkgen bench's loads |
| VDDA, VSSA | supply |

`benches/clkgen.sp` loads each output with an estimate made before the integrators were drawn (60 fF on PHI1 and PHI2, 40 fF on the complements, 20 fF on the early phases and PHI1DB). int1, int2 and the comparator as drawn put several times that on PHI1, PHI2, PHI2B and PHI1DB before any wiring of sdm2, and PHI1DB then follows phi1 by several ns. The rows on the bench's loads:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| clkgen_gap (project) | at least 1.5 ns | 4.18 | 6.74 | 2.72 |
| clkgen_lead (project) | at least 1 ns | 2.74 | 3.99 | 1.85 |

`comparator` is an NMOS-input StrongARM latch strobed by phi1, an SR latch that holds the bit for the period and a DOUT buffer for 100 fF (23 transistors, ports VDDA VSSA INP INN STROBE Y YB DOUT). `benches/comparator.sp` loads each input as the second integrator does and `benches/dout.sp` runs the two cells together:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| comparator_resolve (project) | at most 20 ns from 1 mV | 9.62 | 16.48 | 5.51 |
| comparator_kickback (project) | at most 5 mV | 2.37 | 1.51 | 4.25 |
| comparator_offset (project) | +-20 mV, three sigma of 30 samples | -13.7 to 15.4 at tt | | |
| dout_setup (project) | at least 5 ns before CLK falls | 27.9 | 14.2 | 36.0 |
| dout_hold (project) | at least 5 ns after CLK falls | 69.1 | 81.9 | 61.3 |

`dacdrive` turns phi2's complement and the held bit into the enables of the DAC gates, the wn 1 um, wp 3 um transmission gates that the integrators place beside the left plates of Cs1 and Cd2 (12 transistors, ports VDDA VSSA PHI2B Y YB D1 D1B D0 D0B; D1 and D1B enable the gates of a held 1, D0 and D0B those of a held 0). `benches/dac.sp` runs it with the clock generator, the comparator, the bootstrapped switches and the DAC gates on the left plates of Cs1:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| dac_gap (project) | at least 1.5 ns between a DAC gate and phi1, both ways | 4.30 | 6.94 | 2.78 |

The note Clock generator, comparator and DOUT timing gives the timing at every corner and crossing and the hand checks of the gap and of the regeneration time.

## References

`refs` makes VCM, the VDDA/2 node that is the VCM pin and VCMO inside, from two equal diode-connected 1 x 8 um nfets, the upper one in a p-well pocket of its own tied to VCM, with 1.18 pF of MiM decoupling split between VDDA and VSSA. It takes the 10 uA fed into IBIAS into a low-voltage cascode mirror and sinks 3.75 uA from each OTA's IBIAS pin (12 transistors, ports VDDA VSSA VSUB IBIAS VCM IB1 IB2). The VCM pin is for a driver's common-mode input only and takes no DC load. `benches/refs.sp` loads each output with the OTA's own pfet diode:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| vcm_err (project) | VCM within 10 mV of VDDA/2 | 0.000 | 0.000 | 0.000 |
| vcm_err_mc (project) | the same, three sigma of 30 samples | -2.9 to 3.5 | -2.9 to 3.5 | -2.9 to 3.5 |
| vibias (project) | IBIAS pin at most 0.9 V at 10 uA | 0.655 | 0.642 | 0.678 |
| ib1_err, ib2_err (project) | each bias within 5% of 3.75 uA | 0.00 | -0.01 | 0.01 |

vcm_err is the static case, with each output on a static load. In operation VCM is also VCMO of both integrators, whose Cs2 returns and CMFB capacitors switch onto it every period, and it moves by more than 10 mV within each period.

The note References gives the sizing by hand, the crossings with IBIAS fed through a PMOS mirror, and the compliance of every output.

## Integrators

`int1` and `int2` come from one generator, `borlap/blocks/integrator.py`, with `xschem/int1.sch` and `xschem/int2.sch` as their LVS references. Each holds an `ota`, a common-centroid capacitor array with both sides (int1 1:4:1:4 of 0.35 pF units, int2 2:1:4:2:1:4 of 0.1 pF units), the bootstrapped sampling switches outside its deep n-well at the input edge, the DAC gates on the left plates of Cs1 or Cd2, int2's Cs2 return and Cd2 short, right-plate nfets and a switched-capacitor CMFB (ports VDDA VSSA VSUB INP INN VCMO IBIAS, the seven phases, D1 D1B D0 D0B, OUTP OUTN). `benches/integrator.sp` runs both in their loop with the comparator, the clock generator, the DAC drive and refs:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| settle (project) | at most 0.05% after the largest DAC step | 0.010 | 0.012 | 0.031 |
| cm_recovery (project) | output common mode within 10 mV of VCMO in at most 100 periods | not within 10 mV, unmet | unmet | unmet |
| in2_cm_dev (project) | second OTA's input common mode within 50 mV of VCMI | 87, unmet | 43 | 141, unmet |
| cs2_return (project) | Cs2 left plates within 6.6 mV of VCMO as phi2e falls | 1.58 | 2.11 | 0.87 |
| cs2_return_cold (project) | the same at ss, -40 C, 1.62 V | | 4.42 | |

The unmet figures stand in signoff/pending. The note Integrators gives the sizing, the floor plan, the analysis of the common-mode offset, the model comparison and the measured simulation cost.

## Behavioural model and estimators

`borlap/model/loop.py` is the numpy model of the sdm2 loop. Each integrator follows the finite-gain difference equation of the SIMSIDES thesis (section 3.2.1, equation 3.3) with one gain per input branch, taken from capacitor ratios. v1 and v2 are clipped at the OTA's swing and their peaks are reported. The model adds the sampled kT/C noise of every sampling capacitor, the OTA's input-referred noise, and the comparator's offset and hysteresis, all from a fixed seed. A record of 2^18 samples takes 0.13 s. `borlap/model/compare.py` holds the comparison that the transistor-level records will face (sndr_fit_db within 3 dB, v1 and v2 peaks within 15%).

| Function | Figure |
|---|---|
| `analysis.spectrum.sndr` | sndr_db, the band sum of a periodic-Hann spectrum, with the signal, DC and harmonic bins named |
| `analysis.spectrum.sndr_fit` | sndr_fit_db, the noise q s^4 + w fitted over the band and bins 17 to 256 of a 4,096-sample record, integrated over the band, harmonics added |
| `analysis.psrr.psrr` | psrr_db, from a linear sinc3 of length 64 started 256 samples ahead and the single 10 kHz bin of 1,024 samples, droop corrected |
| `analysis.idle.tone_excess` | tone_excess_db, the strongest in-band line over the median of the whitened floor, worst over a set of DC-input records |
| `analysis.bitstream.read_bitstream` | DOUT at each falling edge of CLK, from a wrdata file |
| `analysis.ktc.trnoise_amplitude` | NA of a trnoise source that gives a target variance at instants of a given phase within its step, after the node's RC |

`make study` runs the coefficient study and writes its tables. The study keeps the plan's coefficients (a1 = b1 = 1/4, a2 = 1/2, b2 = 1/4), whose noise transfer is exactly (1 - z^-1)^2. On records of 2^18 samples at 1.62 V:

| Figure | Value |
|---|---|
| SQNR at -6 dBFS, noise-free, band sum | 83.7 dB |
| Peak SQNR, and overload level with a 0.6 V clip | 84.0 dB at -4.5 dBFS, -3.5 dBFS |
| v1 and v2 peaks at -6 dBFS | 0.552 and 0.422 V per side |
| Swing the OTA must give at -6 dBFS | 0.56 V per side, targeted at 0.6 V |
| SNDR with kT/C noise, one unit of Ci1 open, 0.6 V clip | 41.9 dB, against 82.9 dB whole |
| Integrator gains swapped (deliberate test bug), 0.6 V clip | sndr_fit_db 30.2 dB, against 82.8 dB |
| Over 100 seeds of a 4,096-sample record at 1.8 V | sndr_db 84.2 dB, sigma 2.1 dB; sndr_fit_db 83.0 dB, sigma 1.1 dB |

The note Behavioural loop model gives the model, the estimators, the study and what it leaves out.

The transient benches will carry kT/C noise as trnoise sources. `benches/ktc_static.sp` runs .noise on the DAC gate charging Cs1 = 0.35 pF. Its integral is 0.81, 0.80 and 0.82 of kT/C at tt, ss and ff, because the kit's channel noise at zero Vds is short of 4kT/R by that factor, and its spectrum gives the node's time constant (3.19 ns at tt). With a step of T/4 and the sampling instants midway in a step, where the variance is flat to a skew of the instant, a transient of the same case reproduces the target variance within its statistics. The note kT/C noise in the transient benches gives the sizing rule and the runs.
