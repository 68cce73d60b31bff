Design review
=============

The plan for sdm2 went through one review before any design work began. That review worked from the requirements and the plan alone, by reading, hand calculation and short numpy runs of the ideal loop, and no circuit was simulated. Its fifteen findings, with overlaps merged, are the twelve entries DR1 to DR12 below, and each fix is now part of the plan. A second review came after the first primitives were signed off and gave DR13 to DR20, and a third, before any block was drawn, DR21 and DR22. For every entry we give the test or run that covers it and the part of the work that brings that test.

Parts of the work
-----------------

The tables name the parts of the work as follows, in the order they are done:

- issue 2: device generators, transmission gate, guard rings, deep n-well test cell and sign-off of the primitive sweeps (landed)
- issue 3: common-centroid pair, cascode mirror and unit-capacitor array, with the reference rows pair_offset, mirror_ratio and cap_ratio (landed)
- issue 4: behavioural model with kT/C noise and the swing clip, spectrum analysis, psrr estimator and coefficient study (landed)
- issue 5: OTA schematic and layout with the rows ota_gain, ota_ugbw and ota_pm, the halved-Miller fault and the timing of an integrator slice (landed)
- issue 9: tgate_ron on the modulator's DAC gate, and the rows DR13 to DR20 of this review (landed)
- issue 10: bootstrapped sampling switch on its deep n-well island, the Cd2 plate short and the Cs2 return to VCMO, with the switch bench (landed)
- issue 11: clock generator, comparator, DAC drive and DOUT timing (landed)
- issue 17: the references, VCM and the OTAs' bias sinks, with the refs bench (landed)
- issue 18: the two integrators with their switches and switched-capacitor CMFB, and the integrator bench (drawn; three rows pending)
- sdm2 part: sdm2 layout with the isolation check, the sndr, psrr, power and idle benches and the measured CI time table
- noise part: kT/C and OTA noise sources, the 30-sample PSRR and the crossings
- aggressor part: aggressor bench
- comparison part: model and Verilog-A comparisons
- datasheet part: LEF, symbol and datasheet

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 23 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR1
     - serious
     - At ss, -40 C and 1.62 V a transmission gate at mid-rail measured 92 kohm. Cs1 (0.35 pF) then settles with a 32 ns time constant in a 44 ns phase and keeps memory of the previous DAC bit.
     - Bootstrapped nfet switches for input and v1 sampling. Transmission gates are used only within about 0.4 V of a rail. The CMFB capacitor gates keep RC below T/20 at that crossing. The Cd2 reset to VSSA in this fix is replaced by the plate short of DR15.
     - The bootstrap_switch bench (benches/bootstrap_switch.sp) on the extracted bootstrapped switch with 0.35 pF, rows switch_error and switch_stress at every corner, run once at ss, -40 C, 1.62 V and ff, 85 C, 1.62 V (issue 10). The midrail bench and its rows for the Cd2 short and the Cs2 return at -40 C, 1.62 V. The tgate_ron row measures only the DAC gate near the rails.
     - switch part closed: the settled error is at most 0.017 uV and the on-resistance 87 to 281 ohm at the corners and both crossings (note Bootstrapped sampling switch and the mid-rail gates). The stress row misses at ff, pending (mod:spec:switch_stress). The CMFB gates come with the integrators.
   * - DR2
     - serious
     - A PMOS pair at VCMI = 0.45 V leaves the tail no headroom at ss, -40 C, 1.62 V, and at the locked ss corner the tail keeps 0.17 V, less than a cascode mirror needs. A PMOS comparator input at VDDA/2 is worse.
     - VCMI about 0.25 V, set by a replica bias from ss, -40 C, 1.62 V with a simple tail. NMOS-input regenerative comparator.
     - OTA operating-point rows at every corner (issue 5) and at the crossings (noise part). The comparator comes with issue 11.
     - OTA part closed: a replica of the input pair sets VCMI so that the tail keeps 0.25 to 0.35 V at every corner and at ss, -40 C, 1.62 V and ff, 85 C, 1.62 V. VCMI is 0.19 to 0.51 V at the corners and 0.12 V at ss, -40 C, because a fixed 0.25 V would leave the tail 0.14 V there (note OTA). Comparator closed: an NMOS-input StrongARM latch, rows comparator_resolve, comparator_offset and comparator_kickback met at tt, ss and ff (note Clock generator, comparator and DOUT timing).
   * - DR3
     - serious
     - With the SC CMFB inside ota, .op leaves the output common mode at a leakage-set point (250 mV off for a 10% current imbalance), so gain, UGBW and PM are read where the modulator never operates.
     - The SC CMFB moves into the integrator and drives a CMFB pin of ota. The ota bench closes the common-mode loop with its continuous equivalent (each switched capacitor as 1/(fs C)) and large resistors across Ci1.
     - ota bench with the continuous CMFB and the cmfb_pm_deg figure (issue 5). Common-mode step on the real CMFB in the integrator bench (integrator part).
     - bench closed: the ota bench closes the common-mode loop through the continuous equivalent and reads the output common mode within 4 mV of VCMO, and the project row ota_cmfb_pm reads 55.2 to 58.4 degrees (``signoff run signoff/mod.toml``). Real CMFB open, pending (mod:spec:cm_recovery).
   * - DR4
     - serious
     - With 1.5 mV of offset the component near fs/2 leaks into the 10 kHz bin, and a true rejection of 62 dB reads as 22 to 42 dB. A tone-off floor at zero offset does not show it.
     - Linear sinc3 of length 64 started 256 samples ahead, single 10 kHz bin with droop correction. The tone-off floor is checked with 3 mV DC at each corner and must sit at least 10 dB below -81 dBFS.
     - psrr estimator and its tests (issue 4). psrr floor row at each corner (sdm2 part).
     - estimator landed: at 3 mV DC with the tone off the ideal loop reads -106.9 dBFS and the worst of 200 kT/C seeds -94.2 dBFS, and 1.5 and 5.7 mV of offset read within 0.4 dB of the true rejection (tests/test_psrr.py). Floor row open (sdm2 part).
   * - DR5
     - serious
     - Cs1 mismatch times the gap between a fixed 0.9 V input common mode and VDDA/2 limits PSRR to 20 log(2/eps) whatever the offset. With the offset budget, all 30 samples pass with probability 0.13.
     - sdm2 gets a VCM output at VDDA/2 that every driver must use, and the psrr bench takes its input common mode from it. The fixed-common-mode case is reported as a datasheet figure.
     - psrr bench driven from VCM (sdm2 part), psrr_mc over 30 samples (noise part), fixed-common-mode figure (datasheet part).
     - open
   * - DR6
     - serious
     - The band-sum SNDR of one 4,096-sample record scatters by 2.2 dB, so an exact model misses a 3 dB comparison at one of three corners in about 43% of runs.
     - The sndr post script also prints sndr_fit_db (0.6 dB scatter in the ideal loop). The model and Verilog-A comparisons use it against model records of at least 2^18 samples with the same kT/C noise. The binding row stays on the band sum.
     - Long model records (issue 4), sndr_fit_db in the sndr bench (sdm2 part), the comparisons (comparison part).
     - estimator landed with 1.1 dB scatter over 100 seeds, not 0.6 dB, because the loop's own third harmonic must be added (note Behavioural loop model). Bench and comparisons open.
   * - DR7
     - serious
     - With the nulling zero placed on p2, halving Cc also doubles the zero, so the phase margin stays above 55 degrees and the halved-Miller fault escapes.
     - Rz near 1/gm2 from a triode nfet biased by a second-stage replica (PM about 67 degrees, about 50 with Cc/2). PM with Cc/2 is computed at all three corners before the compensation is frozen. If the fault still passes it stays listed as a miss.
     - PM with Cc/2 at three corners and the halved-Miller fault entry on ota_pm (issue 5).
     - closed: Rz x gm2 is 3.4 to 4.8, from nulling devices biased near threshold, with Cc 0.46 pF. Cc/2 takes the ota bench's margin to 42.3 to 55.7 degrees on the extracted cell, and the fault ota_half_miller is caught (note OTA).
   * - DR8
     - serious
     - Swapping the integrator gains (g1 = 1/2, a2 = 1/4) leaves the bitstream of an unclipped loop unchanged, while v1 rises to 1.33 x VDDA.
     - The model clips v1 and v2 at the measured OTA swing and reports their peaks, and the comparison includes the peaks. With the clip the swapped loop falls to 30 to 35 dB. The fault patch is this cross swap.
     - Model with swing clip (issue 4). Fault entry judged by the model comparison (comparison part).
     - model landed: with a 0.6 V clip the swapped loop reads 52.6 dB below the design in sndr_fit_db (tests/test_loop_fault.py), and the fault entry loop_swapped_gains of signoff/prims.toml is caught against the plan's figures. Comparison with transistor-level records open.
   * - DR9
     - serious
     - About 250 transistors at about 0.2 s per period put CI at about 280 CPU minutes, which is about 140 minutes on two cores. That is over the 60-minute budget and CI's hard limit.
     - The cost per period is measured on an integrator slice and on sdm2. sdm2 stays at or below 200 transistors, and the psrr bench carries no trnoise. The open-unit fault moves to a typical corner if needed. CI prints its total and the two-core projection.
     - Integrator slice timing (issue 5). Transistor budgets of the switches (issue 10) and of the clock generator and comparator (issue 11). Transistor count, measured CI time table and printed total (sdm2 part).
     - open: the slice of the extracted OTA with the first integrator's switches and capacitors, 117 transistors, costs 0.335 s per period with ngspice's defaults and 0.273 s with the plan's faster options, 2.9 and 2.3 ms per transistor and period, 2.5 to 3 times the plan's figure (note OTA). The bootstrapped switch has 10 transistors, the clock generator 28 and the comparator 23, within their budgets of 10 and 54. The integrator bench, 386 transistors, costs 0.47 to 0.55 s per period, and the CI table rebuilt on it comes to about 730 CPU minutes, over the budget; int1 has 135 transistors and int2 151 against 90 each, and the blocks so far 384 against the plan's 200 (note Integrators).
   * - DR10
     - moderate
     - Ideal SQNR at -6 dBFS is 84 dB on records of 2^18 samples, not 87 dB. The 87 dB came from one 16,384-sample record with a symmetric Hann window.
     - The figures in the plan are corrected. The coefficient study uses a periodic Hann window and records of at least 2^18 samples.
     - Coefficient study (issue 4).
     - closed: 83.7 dB band sum at -6 dBFS with the loop's third harmonic, 84.0 dB peak at -4.5 dBFS (loop study tables, ``make study``)
   * - DR11
     - moderate
     - The Tian probe reads T = beta A with beta = 0.77, so an OTA that meets 60 MHz shows 41 to 46 MHz and fails the 50 MHz row.
     - ugbw_mhz is taken from open-loop A with the integrator load attached (open-loop AC, or T/beta with beta from the extracted capacitors). pm_deg is read from T.
     - ota_ugbw and ota_pm rows (issue 5).
     - closed: ugbw_mhz is the unity-gain frequency of the OTA's own gain, output over the gate voltage in the loaded loop, and pm_deg is read from T of a Middlebrook probe at the gates; 79.4 to 101.0 MHz and 70.7 to 87.2 degrees on the extracted cell; with the integrators' loads in each phase (rows ota_pm_phi1, ota_pm_phi2, ota_ugbw_phi1, ota_ugbw_phi2) at least 60.0 MHz and 58.9 degrees
   * - DR12
     - moderate
     - A sinc3 of decimation M has 3(M - 1) + 1 taps, so 64 warm-up samples are too few for M = 64, which reads a perfect design as 27 dB of rejection.
     - 256 warm-up samples with M = 64, counted in the CI table.
     - psrr estimator (issue 4). psrr bench with 256 warm-up samples and its CI time (sdm2 part).
     - estimator landed, refuses a warm-up under 189 samples (tests/test_psrr.py). Bench open.

Issue 2 closes none of these entries. It does contain the deep n-well test cell, an nfet_01v8 in the isolated p-well with a p-tap ring to VSSA inside, an n-well ring to VDDA and a p-tap ring to VSUB outside. The cell passes Magic extraction and LVS with VSSA and VSUB as separate nets. That result bears on the isolation scheme of the plan, which had left Magic's handling of the isolated p-well open, and not on any DR entry.


Findings of the second review
-----------------------------

DR13 came from the tgate bench of issue 2. DR14 to DR17 were found by reading the plan and the specification (issue 7) and checked by hand before the plan was changed. DR18 to DR20 came from one more reading of the changed plan, by hand calculation and short numpy runs of the ideal loop. Apart from the tgate bench of DR13, no circuit was simulated for these entries.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 23 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR13
     - serious
     - The DAC gate first planned (wn 1 um, wp 2 um, l 0.15 um) read 2083 ohm at tt and 2817 ohm at ss 0.2 V below VDDA, where only its pfet conducts, against the 2000 ohm limit of tgate_ron. Two fingers and the DAC's own bias did not bring it under.
     - The DAC gate is wn 1 um, wp 3 um, l 0.15 um, and the locked row tgate_ron names it with its limit unchanged. The wp 2 um gate stays in the sweep as a drawn cell.
     - tgate_ron on the extracted wp 3 um gate at tt, ss and ff in signoff/prims.toml (issue 9). The same gate on the left plates of Cs1 in the dac bench, row dac_gap (issue 11).
     - closed: 1376, 1859 and 1050 ohm at tt, ss and ff in ``signoff run signoff/prims.toml``; the plates reach their rails within 0.1 mV in the dac bench
   * - DR14
     - serious
     - A bootstrapped switch passing 0.9 V at 1.8 V needs 2.7 V on its gate, carried by a pfet whose body must follow the boosted node. In an n-well joined to the deep n-well at VDDA, that pfet's source junction is forward biased by about 0.9 V. It clamps the gate near 2.5 V and injects into the parasitic pnp every period, which the MOS model does not show.
     - Each boosted pfet sits in an n-well over a small deep n-well of its own, tied to its boosted node, with its own n-well ring and p-tap ring, at least 6.3 um (dnwell.3) from every other deep n-well.
     - The island primitive (15 cells in the sweep, and island_w0p42_l0p15_f1_n3 in mod.toml), the bootstrap_switch cell with its three boosted pfets on that island, drc, lvs and pex of both, and the switch_stress row of the bootstrap_switch bench (issue 10). Isolation check over every deep n-well and ring, rows rings_closed and dnw_encloses (sdm2 part).
     - island closed: lvs keeps CT, VDDA, VSSA and VSUB apart, and G - IN stays at most 1.80 V. switch_stress misses at ff by edge coupling, pending (mod:spec:switch_stress). Isolation open, pending (mod:spec:dnw_encloses, mod:spec:rings_closed)
   * - DR15
     - serious
     - Resetting the left plates of Cd2 to VSSA in phi1 steps their common mode by VDDA/2 each period. The second OTA's virtual grounds then settle at VCMI + Cd2/(Cs2 + Cd2) x VDDA/2, which is 0.25 + (0.1/0.3) x 0.81 = 0.52 V at 1.62 V. At ss and -40 C the input pair needs 1.08 V, which leaves the tail about 0.02 V. Only that crossing shows it.
     - The two left plates of Cd2 are shorted to each other in phi1, and the left plates of Cs2 return to VCMO in phi2 (DR18), both through transmission gates, so no left plate changes its common mode between the phases and no bootstrapped VCMO switch is needed.
     - Plate-short and VCMO gates sized for RC below T/10 at ss, -40 C, 1.62 V, rows cd2_short_rc and cs2_return_rc (issue 10). The integrator bench prints the second OTA's input common mode at every corner (integrator part) and at the crossings (noise part).
     - gates closed: RC 4.1 ns (Cd2 short) and 0.45 ns (Cs2 return) at ss, -40 C, 1.62 V against 9.77 ns, and the Cs2 plates within 1.3 mV of VCMO at the end of phi2e there (row cs2_return_cold). Common mode open: the integrator bench (row in2_cm_dev) reads 83, 46 and 142 mV at tt, ss and ff, and 89 mV at ss, -40 C, 1.62 V, because int1's output common mode sits 30 to 135 mV below VCMO (note Integrators), pending (mod:spec:in2_cm_dev)
   * - DR16
     - serious
     - A transient has no device noise unless sources are added, and the sndr bench carried only kT/C sources. With 49 uV of OTA flicker noise instead of 14 uV, the true SNDR at -6 dBFS is about 79.5 dB while the bench reads about 83 dB and passes the 80 dB stretch row.
     - The ota bench runs .noise on the extracted OTA at each corner and prints its thermal density, flicker coefficient and in-band noise. The sndr bench adds that noise as a trnoise source at the first OTA's input.
     - .noise in the ota bench (issue 5). OTA trnoise source in the sndr bench (sdm2 part, noise part).
     - ota bench closed: it prints the input-referred density at 1 kHz and 1 MHz and the noise from 10 Hz to 40 kHz at each corner (19.0 to 22.2 uV, mostly flicker). Source in the sndr bench open, pending (mod:spec:sndr).
   * - DR17
     - moderate
     - DOUT timing was given against phi1, which the user cannot see. Comparator delay depends on v2 (up to 20 ns), so a user capturing on the wrong edge takes a mix of new and old bits, which ruins the noise shaping, while every row still passes because the benches read DOUT at a time of their own.
     - phi1 follows CLK high, and DOUT is captured on the falling edge of CLK. Every bench reads DOUT at that edge.
     - The dout bench (benches/dout.sp): the extracted clock generator strobing the extracted comparator, DOUT into 100 fF, rows dout_setup and dout_hold at every corner, run once at ss, -40 C, 1.62 V and ff, 85 C, 1.62 V (issue 11). Benches reading DOUT at that edge (sdm2 part).
     - DOUT timing closed: setup at least 14.2 ns and hold at least 61.3 ns at the corners, 12.1 ns of setup at ss, -40 C, 1.62 V (note Clock generator, comparator and DOUT timing). Reading DOUT at that edge open, pending (mod:spec:sndr)
   * - DR18
     - moderate
     - With Cd2 and Cs2 both on floating plate shorts, neither carries common-mode charge. The second OTA's input common mode is then restored only through the 3 to 15 fF on each shorted node, with a time constant of 21 to 78 periods, and is still 48 to 165 mV high when the 4,096-sample record starts after a start-up.
     - The left plates of Cs2 return to VCMO in phi2. The common mode of v1 is VCMO, so this brings no step, and Cs2 pins the inputs to VCMI with a time constant of about 2.5 periods. The Cd2 short stays.
     - Integrator bench: recovery of the second OTA's input common mode to within 10 mV of VCMI inside the 100 warm-up periods, from a start with the CMFB control at a rail (integrator part). Rows cm_recovery and in2_cm_dev, and the fault int2_floating_cs2 (issue 18).
     - open: the Cs2 return is drawn in int2, but the output common mode of both integrators never comes within 10 mV of VCMO (67 to 134 mV below it), which keeps in2_cm_dev over its limit at tt and ff, so the fault cannot be caught yet; pending (mod:spec:cm_recovery, mod:spec:in2_cm_dev, mod:faults:int2_floating_cs2)
   * - DR19
     - moderate
     - The sndr bench now carries the OTA's noise and the model only kT/C. With 49 uV of flicker noise the bench reads about 79.5 dB and the model 83.1 dB, so an exact model fails the 3 dB comparison.
     - The model reads the OTA's thermal density and flicker coefficient at each corner from the ota bench and adds the same input-referred noise.
     - Noise inputs of the model (issue 4, with the ota bench figures of issue 5). Model comparison (comparison part).
     - open, pending (borlap:model): the model takes the OTA's white and flicker noise as inputs (issue 4) and the ota bench prints them (issue 5); reading them into the model is open
   * - DR20
     - moderate
     - The OTA's white noise is sampled over the closed-loop noise bandwidth of about 72 MHz, and a trnoise step of T/4 carries about 20 MHz. Sized from the density, the bench reads the white part 3.6 to 7 times low in power, and a design with twice the planned thermal density reads about 1.4 dB better than it is.
     - The OTA's white part is sized like the kT/C sources, by matching the variance at the sampling instants in a transient of the static case at the sndr bench's noise step.
     - Sizing runs of the noise sources (noise part).
     - open, pending (mod:spec:sndr): the sizing rule and its static case exist for kT/C (issue 4, note kT/C noise in the transient benches), and the ota bench prints the OTA's white density (issue 5)

Cases of the second review
--------------------------

Issue 7 raised four cases, each of which held for the plan as then written. They are now entries of the table above. Their pending keys were mod:review:case1 to case4 until the modulator's configuration existed, and signoff takes only a check of a configuration there, so they now stand under the rows that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 44 20 30

   * - Case
     - Finding
     - Entry
     - Pending key
   * - 1
     - The boosted pfet of a bootstrapped switch cannot sit in an n-well at VDDA.
     - DR14
     - mod:spec:dnw_encloses, mod:spec:rings_closed
   * - 2
     - Resetting Cd2 to VSSA lifts the second OTA's input common mode to about 0.52 V at 1.62 V.
     - DR15, with DR18
     - mod:spec:in2_cm_dev, mod:spec:cm_recovery
   * - 3
     - No bench includes OTA noise.
     - DR16, with DR20
     - mod:spec:sndr
   * - 4
     - DOUT timing is stated against an internal phase.
     - DR17
     - mod:spec:sndr, until issue 11 adds the DOUT rows

The rule first written for case 2 reset Cd2 to VCMO and returned Cs2 to VCMO through bootstrapped switches. DR15 and DR18 replace it with the Cd2 plate short and the Cs2 return to VCMO, both through transmission gates, because these switches carry only charge that enters after the first integrator.

Every open row in both tables is carried in signoff/pending, the project's pending list, until the part that covers it lands.

Findings of the third review
----------------------------

The third review came when the integrators, the references and the isolation of the blocks were added to the plan, after the six primitives and the behavioural model were signed off and before any block was drawn. It worked from the requirements and the plan, by hand calculation and short ngspice runs at the corners.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 23 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR21
     - serious
     - A pfet VCM divider cannot sit in the refs deep n-well: the lower pfet's n-well would have to be at VCM, and every n-well over the deep n-well is the same n-region at VDDA. With its body on VDDA instead, VCM sits 81 to 101 mV above VDDA/2 and the divider's current spreads 6,000 to one over the corners.
     - Two equal diode-connected long nfets, each with its body on its own source; the upper one in a p-well pocket of its own inside the refs deep n-well, fenced by an n-well ring at VDDA and tied to VCM by its own p-tap ring.
     - Rows vcm_err and vcm_err_mc of the refs bench at tt, ss and ff, lvs of refs with VCM kept apart from VDDA, VSSA and VSUB, and the runs at ss, -40 C, 1.62 V and ff, 85 C, 1.62 V (issue 17, note References). Isolation check on refs (sdm2 part).
     - divider closed: VCM within 1e-9 mV of VDDA/2 at every corner and crossing, 3 sigma band -2.9 to 3.5 mV over 30 samples, tracking 0.500 at 10 kHz. Isolation open, pending (mod:spec:dnw_encloses, mod:spec:rings_closed)
   * - DR22
     - moderate
     - A self-biased stacked cascode at the IBIAS input holds the pin at 1.48 to 1.65 V at ss, -40 C, 1.62 V, which leaves a PMOS current source from VDDA 0 to 140 mV where it needs 0.2 to 0.3 V.
     - A low-voltage cascode at the IBIAS input: the mirror gates on the cascode's drain, the cascode gate from its own branch.
     - Row vibias of the refs bench (at most 0.9 V) at tt, ss and ff, and the runs at ss, -40 C, 1.62 V and ff, 85 C, 1.62 V with IBIAS fed through a PMOS mirror from VDDA (issue 17, note References).
     - closed: 0.64 to 0.68 V at the corners, 0.715 V at ss, -40 C, 1.62 V and 0.604 V at ff, 85 C, 1.62 V through the PMOS mirror, whose output then gives 9.95 and 9.98 uA

Faults found in the drawn blocks
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Issue
     - Fault and fix
   * - 31
     - The Cs2 return's nfet had VDDA/2 of gate drive above VCMO and left plates up to 247 mV off at ss, -40 C, 1.62 V. It is now one short 6 um finger, and the row cs2_return judges the plates in the loop.
   * - 32
     - In phi1 Ci1 alone closes the OTA's loop and Cs2 loads it: 48.5 degrees at ff. Cc is 0.46 pF with a larger Rz, and the bench ota_phase judges both phases on the extracted integrators.
   * - 33
     - The DAC gate reads 2127 ohm at ss, -40 C, 1.62 V against 2000 ohm. The locked row names its size, so the project row tgate_ron_cold keeps the crossing and stands in signoff/pending.
   * - 34
     - Four statements held only on block benches: VCM's static error, PHI1DB's delay on estimated loads, the DAC's non-overlap on the dac bench's load, and switch_stress's reach. The notes now say where each holds.
   * - 37
     - The fixes of issues 31 and 32 used nfet_01v8_lvt, which the specification does not name. The modulator is back on its three devices, with VB and the local CMFB gates rebiased, and a test reads every netlist.

Notes on the plan
-----------------

These came up while the tables were written. They change no limit.

- The supply-rejection budget first gave 20 log(2/eps) as about 51 dB at a 3-sigma eps of 0.9%. The expression gives 47 dB there, and 51 dB would need eps of about 0.56%. The plan now gives 47 dB. The conclusion of DR5 only gets stronger, and the psrr bench is driven from VCM as planned.
- The locked limits hold no row for the psrr floor of DR4 or for the CMFB phase margin of DR3. The CMFB margin is now the project row ota_cmfb_pm (at least 45 degrees), and the floor will be a project row of the sdm2 part.
- The input pair of about 50 um2 per device reads 1.219 mV on its extracted cell with signoff's 30 seeds, over the 1.2 mV of pair_offset. By hand it is 1.171 mV, and a sigma from 30 samples scatters by about 13%. The OTA's pair is therefore 70 um2 per device (w 8.75 um, 8 fingers, l 1 um), which reads 1.139 mV (issue 3, note Input pair offset). Its gate capacitance of about 290 fF per device, against 214 fF, lowers the first integrator's feedback factor from about 0.72 to 0.69 and lengthens the closed-loop time constant by about 4%. The OTA issue settles with that pair.
- The 1:4 capacitor array of 0.35 pF units with one dummy ring takes 0.0107 mm2, because every unit sits in its own shield cage. The plan gives about 0.011 mm2 for all the arrays, so the area budget is read again when the integrators are laid out (integrator part).
- The coefficient study (note Behavioural loop model) keeps the plan's coefficients but finds that v1 peaks at 0.552 V per side at -6 dBFS and 1.62 V, and a clip at 0.55 V costs 0.6 dB. The OTA must give at least 0.56 V per side, so its target is 0.6 V per side with gain above 60 dB, not 0.55 V. At 0.6 V the open-unit fault still reads 41.9 dB against the 74 dB row.
- The second-order formula of the functional-blocks thesis (section 3.1) lies 1.4 to 1.8 dB above the ideal loop from -20 to -9 dBFS and 3.3 dB above it at -6 dBFS, where the 1-bit quantizer's effective gain has fallen. That last case is a listed miss of the model tests.
- In the noise-free loop an offset near 1 or 2 mV puts an idle tone close to 10 kHz, and the psrr estimator then reads up to 2 dB away from the true rejection. The psrr bench carries no trnoise, so its readings share this error at such offsets. At 1.5 and 5.7 mV the error is below 0.4 dB.
- The idle figure reads 3.8 dB median and above 6 dB in 23 of 200 records of tone-free shaped noise, so the 6 dB stretch limit of idle_tones sits inside the figure's own scatter on 4,096 samples.
- The .noise integral of the DAC gate charging Cs1 is 0.80 to 0.82 of kT/C at the three corners, because the kit's channel noise at zero Vds is short of 4kT/R by that factor. The sndr bench will size its kT/C sources for kT/C itself, as the behavioural model does. trnoise draws new values on every run whatever the seed, while trrandom repeats under signoff's `.option seed`. The specification asks for trnoise, so sndr_db will move between runs as the plan expects.
- The OTA (issue 5) departs from the plan in these points, each with its reason in the note OTA. The IBIAS pin of the OTA is a pfet diode, so refs sinks the OTA's 3.75 uA from it, and the pin sits at 0.40 V at ss, -40 C, 1.62 V, which is the compliance refs must meet. No pfet cascode fits under 1.62 V with source-gate voltages of 1.1 to 1.25 V, so the OTA's pfet sources are simple mirrors and the bias path's cascodes are refs' nfets. VCMI follows the input pair's source-gate voltage (0.12 to 0.51 V) instead of sitting at 0.25 V. Rz x gm2 is 3.4 to 4.8 instead of about 1 (DR7). The OTA draws 125 to 131 uA against the 115 uA of the power budget, which at two OTAs adds about 60 uW at tt.
- The OTA's in-band input noise is 19 to 22 uV from 10 Hz to 40 kHz, mostly flicker, against the 14 uV of flicker the noise budget holds. The sndr bench will carry it (DR16).
