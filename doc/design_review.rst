Design review
=============

The plan for sdm2 went through one review before any design work began. That review worked from the requirements and the plan alone, by reading, hand calculation and short numpy runs of the ideal loop, and no circuit was simulated. Its fifteen findings, with overlaps merged, are the twelve entries DR1 to DR12 below, and each fix is now part of the plan. A second review of the plan (issue 7) raised four more cases, which follow in their own table. For every entry we give the test or run that will cover it and the part of the work that brings that test.

Parts of the work
-----------------

The tables name the parts of the work as follows, in the order they are done:

- issue 2: device generators, transmission gate, guard rings, deep n-well test cell and sign-off of the primitive sweeps (under way)
- issue 3: common-centroid pair, cascode mirror and unit-capacitor array, with the reference rows pair_offset, mirror_ratio and cap_ratio
- issue 4: behavioural model, spectrum analysis, coefficient study, psrr estimator and kT/C sizing
- issue 5: OTA schematic and layout with the rows ota_gain, ota_ugbw and ota_pm, the halved-Miller fault and the timing of an integrator slice
- switch part: integrators with their switches, clock generator and comparator
- sdm2 part: sdm2 layout with the isolation check, the sndr, psrr, power and idle benches and the measured CI time table
- noise part: kT/C noise, the 30-sample PSRR and the crossings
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
     - Bootstrapped nfet switches for input and v1 sampling. Transmission gates are used only within about 0.4 V of a rail. The CMFB capacitor gates keep RC below T/20 at that crossing. The Cd2 reset to VSSA in this fix is replaced by case 2 of the second review.
     - Switch settling bench at ss, -40 C, 1.62 V (switch part). The tgate_ron row of issue 2 measures only the DAC gate near the rails.
     - open
   * - DR2
     - serious
     - A PMOS pair at VCMI = 0.45 V leaves the tail no headroom at ss, -40 C, 1.62 V, and at the locked ss corner the tail keeps 0.17 V, less than a cascode mirror needs. A PMOS comparator input at VDDA/2 is worse.
     - VCMI about 0.25 V, set by a replica bias from ss, -40 C, 1.62 V with a simple tail. NMOS-input regenerative comparator.
     - OTA operating-point rows at every corner (issue 5) and at the crossings (noise part). The comparator comes with the switch part.
     - open
   * - DR3
     - serious
     - With the SC CMFB inside ota, .op leaves the output common mode at a leakage-set point (250 mV off for a 10% current imbalance), so gain, UGBW and PM are read where the modulator never operates.
     - The SC CMFB moves into the integrator and drives a CMFB pin of ota. The ota bench closes the common-mode loop with its continuous equivalent (each switched capacitor as 1/(fs C)) and large resistors across Ci1.
     - ota bench with the continuous CMFB and the cmfb_pm_deg figure (issue 5). Common-mode step on the real CMFB in the integrator bench (switch part).
     - open
   * - DR4
     - serious
     - With 1.5 mV of offset the component near fs/2 leaks into the 10 kHz bin, and a true rejection of 62 dB reads as 22 to 42 dB. A tone-off floor at zero offset does not show it.
     - Linear sinc3 of length 64 started 256 samples ahead, single 10 kHz bin with droop correction. The tone-off floor is checked with 3 mV DC at each corner and must sit at least 10 dB below -81 dBFS.
     - psrr estimator and its tests (issue 4). psrr floor row at each corner (sdm2 part).
     - open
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
     - open
   * - DR7
     - serious
     - With the nulling zero placed on p2, halving Cc also doubles the zero, so the phase margin stays above 55 degrees and the halved-Miller fault escapes.
     - Rz near 1/gm2 from a triode nfet biased by a second-stage replica (PM about 67 degrees, about 50 with Cc/2). PM with Cc/2 is computed at all three corners before the compensation is frozen. If the fault still passes it stays listed as a miss.
     - PM with Cc/2 at three corners and the halved-Miller fault entry on ota_pm (issue 5).
     - open
   * - DR8
     - serious
     - Swapping the integrator gains (g1 = 1/2, a2 = 1/4) leaves the bitstream of an unclipped loop unchanged, while v1 rises to 1.33 x VDDA.
     - The model clips v1 and v2 at the measured OTA swing and reports their peaks, and the comparison includes the peaks. With the clip the swapped loop falls to 30 to 35 dB. The fault patch is this cross swap.
     - Model with swing clip (issue 4). Fault entry judged by the model comparison (comparison part).
     - open
   * - DR9
     - serious
     - About 250 transistors at about 0.2 s per period put CI at about 280 CPU minutes, which is about 140 minutes on two cores. That is over the 60-minute budget and CI's hard limit.
     - The cost per period is measured on an integrator slice and on sdm2. sdm2 stays at or below 200 transistors, and the psrr bench carries no trnoise. The open-unit fault moves to a typical corner if needed. CI prints its total and the two-core projection.
     - Integrator slice timing (issue 5). Transistor count, measured CI time table and printed total (sdm2 part).
     - open
   * - DR10
     - moderate
     - Ideal SQNR at -6 dBFS is 84 dB on records of 2^18 samples, not 87 dB. The 87 dB came from one 16,384-sample record with a symmetric Hann window.
     - The figures in the plan are corrected. The coefficient study uses a periodic Hann window and records of at least 2^18 samples.
     - Coefficient study (issue 4).
     - open
   * - DR11
     - moderate
     - The Tian probe reads T = beta A with beta = 0.77, so an OTA that meets 60 MHz shows 41 to 46 MHz and fails the 50 MHz row.
     - ugbw_mhz is taken from open-loop A with the integrator load attached (open-loop AC, or T/beta with beta from the extracted capacitors). pm_deg is read from T.
     - ota_ugbw and ota_pm rows (issue 5).
     - open
   * - DR12
     - moderate
     - A sinc3 of decimation M has 3(M - 1) + 1 taps, so 64 warm-up samples are too few for M = 64, which reads a perfect design as 27 dB of rejection.
     - 256 warm-up samples with M = 64, counted in the CI table.
     - psrr estimator (issue 4). psrr bench with 256 warm-up samples and its CI time (sdm2 part).
     - open

Issue 2 closes none of these entries. It does contain the deep n-well test cell, an nfet_01v8 in the isolated p-well with a p-tap ring to VSSA inside, an n-well ring to VDDA and a p-tap ring to VSUB outside. The cell passes Magic extraction and LVS with VSSA and VSUB as separate nets. That result bears on the isolation scheme of the plan, which had left Magic's handling of the isolated p-well open, and not on any DR entry.

Cases of the second review
--------------------------

The four cases of issue 7 all hold for the plan as written. None of the parts they concern is built yet, so each case is pending under its own key until its part lands, and that part's design must follow the rule given here.

.. list-table::
   :header-rows: 1
   :widths: 5 24 14 27 12 18

   * - Case
     - Failing case
     - Holds for the plan
     - Rule for the part
     - Part
     - Status
   * - 1
     - A bootstrapped switch passing 0.9 V at 1.8 V needs 2.7 V on its gate, carried by a pfet whose n-well must follow the boosted node. Tied to VDDA instead, the pfet's p+ to n-well junction is forward biased by about 0.9 V. It clamps the gate near 2.5 V and injects current through the parasitic pnp every period, which the MOS model does not show.
     - Yes. The isolation scheme joins every n-well to the one deep n-well at VDDA.
     - Each boosted pfet sits in its own n-well, inside its own deep n-well and ring, tied to its boosted node and spaced from the main deep n-well. The isolation check must cover every deep n-well and ring (rows rings_closed and dnw_encloses).
     - switch part, sdm2 part
     - not built yet, pending (mod:review:case1_bootstrap_well)
   * - 2
     - Resetting Cd2's left plates to VSSA in phi1 gives a mean common-mode step of VDDA/2 each phi2. The second OTA's virtual grounds then settle at VCMI + Cd2/(Cs2 + Cd2) x VDDA/2, which is 0.25 + (0.1/0.3) x 0.81 = 0.52 V at 1.62 V. At ss and -40 C the input pair needs 1.08 V, leaving about 0.02 V for the tail.
     - Yes. The plan resets Cd2 to VSSA (from the DR1 fix) and does not state Cs2's phi2 connection. The locked corners have more headroom, so only the ss, -40 C, 1.62 V crossing shows it.
     - Cd2's left plates are reset to VCMO in phi1 and Cs2's left plates return to VCMO in phi2, both through bootstrapped switches. An equivalent scheme is acceptable if it keeps the second OTA's virtual-ground common mode within the input pair's headroom at ss, -40 C, 1.62 V. The integrator bench reports the second OTA's input common mode.
     - switch part, noise part (crossing)
     - not built yet, pending (mod:review:case2_cd2_common_mode)
   * - 3
     - A transient has no device noise unless sources are added, and the sndr bench carries only kT/C sources, so the 19 uV OTA estimate is never checked again. If flicker ends up at 49 uV instead of 14 uV, the true SNDR at -6 dBFS is about 79.5 dB while the bench reads about 83 dB. With 130 uV of OTA noise the true figure is 73 dB against the 74 dB binding row.
     - Yes.
     - .noise is run on the extracted OTA at each corner, and its flicker and thermal noise are added to the sndr bench as trnoise sources at the first OTA's input. The ota bench reports input-referred noise in band.
     - issue 5, noise part
     - not built yet, pending (mod:review:case3_ota_noise)
   * - 4
     - DOUT timing is given against phi1, which the user cannot see, and the plan does not say whether phi1 follows CLK high or low. A user capturing on the wrong edge with a few ns of clock-tree delay catches DOUT while it changes. Because comparator delay depends on v2 (up to 20 ns), the captured bits are a mix of new and old, which ruins the noise shaping. Every row still passes, because the benches read DOUT at a time of their own choosing.
     - Yes.
     - phi1 follows CLK high and users capture DOUT on the falling edge of CLK. Setup and hold against that edge, over corners at a stated load, go in the datasheet. The benches sample DOUT at that edge.
     - switch part, sdm2 part, datasheet part
     - not built yet, pending (mod:review:case4_dout_timing)

Every open row in both tables is carried in signoff/pending, the project's pending list, until the part that covers it lands. The four cases are carried there under the keys named in their rows.

Notes on the plan
-----------------

These came up while the tables were written. They change no limit.

- The supply-rejection budget gives 20 log(2/eps) as about 51 dB at a 3-sigma eps of 0.9%. The expression gives 47 dB there, and 51 dB would need eps of about 0.56%. The conclusion of DR5 only gets stronger, and the psrr bench is driven from VCM as planned.
- The locked limits hold no row for the psrr floor of DR4 or for the CMFB phase margin of DR3. They will be rows of the project's own modulator configuration.
- The DAC gate named by the primitive row tgate_ron (wn 1 um, wp 2 um, l 0.15 um) does not meet its 2000 ohm limit 0.2 V below VDDA, where only its pfet conducts: 2083 ohm at tt and 2817 ohm at ss in the tgate bench. A gate with wp 3 um meets it at all three corners. The row stays open, and the modulator's DAC will use the larger gate. The details are in the tgate on-resistance note.
