# Behavioural loop model

The numpy model in `borlap/model/loop.py` is the fast model of sdm2. It runs the two delaying integrators, the comparator and the 1-bit DAC one period at a time, in differential volts, with the DAC at plus or minus VDDA. We use it to choose the loop coefficients, to set the swing the OTA must give, and as the reference that the transistor-level records will be compared with.

## Model

Each integrator follows the finite-gain equation of the SIMSIDES thesis (section 3.2.1, equation 3.3), extended to several input branches on one virtual ground:

    v_o(n) = (1 + mu) / D x v_o(n-1) + sum_j g_j / D x v_j(n-1),   D = 1 + (1 + sum_j g_j + g_p) mu

with mu = 1/A from the OTA's DC gain, g_j = Cs_j/Ci of each branch and g_p = Cp/Ci for the parasitic capacitance at the virtual ground. The first integrator has one branch, because Cs1 carries both the input and the DAC. The second has two, v1 through Cs2 and the DAC through Cd2.

In each period the comparator decides on v2 at the start of phi1, and both integrators then take one step in phi2 with that decision on the DAC. The bit of period n is decided from v2 before that period's step, so the input reaches the bitstream two periods later. After each step v1 and v2 are held at plus or minus twice the OTA swing, because the swing is given per side about VCMO. The record reports the peaks per side and how many samples were held.

| Parameter | Default | Meaning |
|---|---|---|
| `Capacitors` | Cs1 0.35 pF, Ci1 1.4 pF, Cs2 0.2 pF, Cd2 0.1 pF, Ci2 0.4 pF, Cp 0 | one side, from the plan now and from the extracted netlists later |
| `gain_db` | infinite | DC gain of each OTA |
| `swing` | infinite | V per side about VCMO, each OTA |
| `ktc` | off | sampled kT/C noise of Cs1, Cs2 and Cd2 |
| `ota_noise` | none | input-referred white noise per sample and flicker density at 1 Hz, each OTA |
| `comparator_offset`, `hysteresis` | 0 | V at v2, differential |
| `temp`, `vdd` | 27 C, 1.8 V | |

Each sampling capacitor is sampled at the end of both phases on both sides, so its branch carries a differential variance of 4kT/C per period. For Cs1 that is 217 uV rms per sample and 19.3 uV in band at 27 C, which is the figure of the plan's noise budget. The OTA's input noise at the virtual ground is sampled by every capacitor on it, so it enters each integrator weighted by the sum of its g_j and g_p. Every draw comes from one generator with a fixed seed.

One record of 2^18 samples takes 0.13 s (median of five runs on one core, 0.127 to 0.160 s for the ideal loop and 0.134 to 0.139 s with kT/C noise, finite gain and the clip, timed with `time.perf_counter` around `simulate`).

The tests hold the model to hand calculations:

- three steps of one integrator at A = 100 and g = 1/4, and three periods of the whole loop at 40 dB, against values stepped by hand;
- the ideal loop against the second-order formula of the functional-blocks thesis (section 3.1, equations 3.11 and 3.12), below;
- the in-band noise that kT/C adds, with capacitors 1,000 times smaller so it swamps the quantization noise, 0.98 of 4kT/(Cs1 OSR) by hand, and the OTA's white noise 0.97 of its hand value (mean of three seeds on 2^18 samples).

## Ideal loop against the formula

The formula gives the quantization noise of a linear loop with (1 - z^-1)^2 shaping and a white error of delta^2/12, here with delta = 2 for levels of plus or minus 1. The thesis writes the signal power for a full-scale amplitude of 2^N delta/2, which for one bit is twice the real full scale, so we take the signal power from the amplitude itself. The noise is summed over the bins that the band sum counts, without DC, signal and harmonic bins, which changes it by about 1%.

| Input (dBFS) | Loop (dB) | Formula (dB) | Difference (dB) |
|---|---|---|---|
| -20 | 72.8 | 74.3 | 1.5 |
| -12 | 80.9 | 82.3 | 1.4 |
| -9 | 83.5 | 85.3 | 1.8 |
| -6 | 85.0 | 88.3 | 3.3 |

These are records of 2^18 samples with the tone in bin 319. At -6 dBFS the loop is 3.3 dB below the formula. The error of a 1-bit quantizer is not white of fixed power, and its effective gain falls as v2 spreads out towards overload. That case stays in `tests/test_loop.py` as a listed miss, and the three lower levels pass within 3 dB.

## Estimators

The functions in `borlap/analysis` are the ones the signoff post scripts will call. They take a record of plus or minus 1, or of volts, whose length is a power of two, and raise on anything else.

The tone sits in an odd bin, so it is coherent and shares no factor with the record length. The window is a periodic Hann, so a coherent tone falls in exactly three bins. For the sndr record of 4,096 samples with the tone in bin 5 the bins are named as follows.

| Bins | Use |
|---|---|
| 0, 1 | DC, left out |
| 4, 5, 6 | signal |
| 9 to 11, 14 to 16 | second and third harmonics, counted as distortion |
| 2, 3, 7 to 16 | noise and distortion of `sndr_db` |
| 17 to 256 | fit range of `sndr_fit_db` |

`sndr_db` is the band sum. `sndr_fit_db` fits q s^4 + w per bin, with s = 2 sin(pi k/N), by maximum likelihood over the band's noise bins and bins 17 to 256, leaving out every harmonic bin up to the ninth. The shaped term is fixed by the bins above the band, where it is 20 to 10^5 times the white floor, so the white term comes from the lowest in-band bins. The fitted noise is integrated over the band's noise bins. Each in-band harmonic then adds the power of its bins above the fit, where that is positive.

The harmonics matter. The ideal 1-bit loop has its own third harmonic at -90 dBc at -6 dBFS, a fifth of the noise and distortion, and the fit alone would read 0.9 dB high. At bin 5 of 4,096 the third harmonic falls on bins 14 to 16, which hold about two thirds of the band's noise, so its estimate carries most of the remaining scatter. With no harmonic present the positive part of that excess is noise, and the figure reads about 0.7 dB low (`tests/test_spectrum.py`, synthetic shaped and white noise).

The psrr estimator takes 256 warm-up samples and a record of 1,024, which is one period of 10 kHz. A causal sinc3 of length 64 (190 taps) runs from the first sample, so it is full by the start of the record. The single 10 kHz bin of the filtered record is divided by the sinc3 gain there (0.9809), and psrr_db is the supply tone in dBFS less that spur in dBFS. The estimator refuses a warm-up shorter than 189 samples and a frequency that is not a whole bin of the record.

On bitstreams of the model with a 50 mV, 10 kHz tone on the DAC references and a DC offset at the input, the true rejection is VDDA/Vos. The loop study tables hold these readings, and `tests/test_psrr.py` holds the first two within 1 dB.

| Offset | psrr_db | True (dB) | Spur (dBFS) |
|---|---|---|---|
| 1.5 mV | 61.35 | 61.58 | -92.5 |
| 5.7 mV | 49.61 | 49.99 | -80.7 |

With the tone off and 3 mV at the input, the 10 kHz bin reads -106.9 dBFS in the noise-free loop, and -94.2 dBFS at worst over 200 seeds with kT/C noise, so the floor stays more than 10 dB below -81 dBFS. In `tests/test_psrr.py` a rectangular single-bin DFT of the raw bits reads -53.0 dBFS at 1.5 mV with the tone off, which is the false spur of DR4, and a warm-up of 64 samples reads a 55.6 dB loop as 46.8 dB (DR12).

Two weaknesses remain. In the noise-free loop an offset of 1 or 2 mV puts an idle tone close to 10 kHz, and the reading is then about 2 dB high. With kT/C noise at 5.7 mV the reading scatters by 0.57 dB rms over 100 seeds, from -1.22 to +1.45 dB.

The idle figure divides each DC-input record's in-band bins by a fit of q s^4 + w, so the rise of the shaped noise is not taken for a tone. It then compares the largest sum of three adjacent bins, which holds a Hann main lobe wherever the tone falls, with three times the median bin. The worst record of the set is the figure.

## Coefficient study

We compared the thesis's equal weights (K1 = 1/4 on input and DAC, K2 = 1/2 on v1 and DAC) with the exact weights of the plan, b2 = 2 a1 a2, for which the noise transfer is exactly (1 - z^-1)^2. Each set was run with a first-integrator gain of 1/4 and 1/5. Every figure below is on one record of 2^18 samples after 100 warm-up periods, with seed 1, and comes from `python -m borlap.model.study`, whose output is the loop study tables beside this note. Swings are per side at 1.62 V.

| Coefficients | SQNR at -6 dBFS (dB) | Peak SQNR (dB at dBFS) | Overload (dBFS) | v1 peak at -6 dBFS (V) | v2 peak at -6 dBFS (V) |
|---|---|---|---|---|---|
| exact, g1 = 1/4 | 83.7 | 84.0 at -4.5 | -2.5 | 0.552 | 0.422 |
| exact, g1 = 1/5 | 83.7 | 84.0 at -4.5 | -2.5 | 0.442 | 0.338 |
| equal, g1 = 1/4 | 77.7 | 79.1 at -5 | -1.5 | 0.656 | 0.579 |
| equal, g1 = 1/5 | 75.4 | 77.9 at -4 | -1.5 | 0.603 | 0.583 |

SQNR here is the band sum of the noise-free loop, third harmonic included. The overload level is the first level above the peak at which the SQNR is 6 dB below it, in steps of 0.5 dB. The exact weights give 6 dB more than the equal weights at -6 dBFS and need less swing. The two exact sets give the same bitstream, because g1 only scales v1 and v2 ahead of a sign decision, and at 1/5 both swings are 20% smaller.

The open-unit fault decides between the two gains. With one of the four units of Ci1 open, a1 becomes 1/3 while b2 stays 1/4, so the weights are no longer exact. Unclipped, v1 then asks for 1.03 V per side at -6 dBFS, and with a 0.6 V swing the SNDR falls from 82.9 to 41.9 dB. At g1 = 1/5 one open unit of five gives a1 = 1/4, v1 asks for only 0.65 V, and the SNDR falls to 67.1 dB at -6 dBFS and stays at 75.4 dB at -12 dBFS. The sndr row of 74 dB would catch that fault only narrowly at -6 dBFS and miss it lower down. The exact set at 1/5 would also need Cd2/Cs2 = 2/5, which with 0.1 pF units means a second integrator of 0.5, 0.2 and 1.0 pF.

We keep the plan's coefficients: a1 = b1 = 1/4, a2 = 1/2, b2 = 1/4.

## Swing the OTA must give

With kT/C noise at -6 dBFS and 1.62 V the chosen loop reads 82.9 dB unclipped.

| Swing (V per side) | v1 samples held | Against no clip (dB) |
|---|---|---|
| 0.53 | 102 | -10.4 |
| 0.55 | 6 | -0.6 |
| 0.56 | 0 | 0.0 |
| 0.60 | 0 | 0.0 |

The OTA must therefore give at least 0.56 V per side at 1.62 V, a little more than the 0.55 V the plan names. We set the OTA's target at 0.6 V per side with gain above 60 dB. With that clip the peak SQNR stays at 84.0 dB and the overload level moves from -2.5 to -3.5 dBFS. The loop itself asks little of the gain. Between 40 and 80 dB of OTA gain the SNDR stays between 82.8 and 83.1 dB with one noise draw, and v1 moves by 2%. The second OTA's peak is 0.42 V per side, so it has about 0.18 V to spare.

## Swapped integrator gains

The deliberate test bug `tests/faults/loop_swapped_gains.patch` sets Ci1 to two units and Cs2 to 0.1 pF, so g1 = 1/2, a2 = 1/4 and b2 stays 1/4. `tests/test_loop_fault.py` applies it to a copy of the package.

| Loop | Clip | sndr_db | sndr_fit_db | v1 peak (V) | v1 samples held |
|---|---|---|---|---|---|
| design | 0.6 V | 82.9 | 82.8 | 0.554 | 0 |
| gains swapped | none | 82.8 | 82.9 | 1.112 | 0 |
| gains swapped | 0.6 V | 30.6 | 30.2 | 0.600 | 32,497 |

Unclipped and noise-free, the two loops give the same bits (0 of 262,244 differ), and only the doubled v1 peak shows the fault. With the 0.6 V clip, sndr_fit_db is what catches it: the swapped loop reads 52.6 dB below the design against the 3 dB allowed. Its v1 peak is held at the clip, only 8% above the design's, which passes the 15% peak comparison. `tests/test_loop_fault.py` asserts that the comparison fails on sndr_fit_db by more than 40 dB. The same patch is a fault entry of `signoff/prims.toml`, whose command is `tests/test_loop_design.py`: the design loop with a 0.6 V clip at 1.62 V must agree with the plan's figures for the ideal loop (84 dB, v1 at 0.68 and v2 at 0.52 of VDDA) under the same comparison. The design reads 83.9 dB in sndr_fit_db with no sample held, and the swapped loop fails it there.

## Spread of a 4,096-sample record

Over 100 seeds of the sndr record (-6 dBFS in bin 5, 100 warm-up periods, kT/C noise, 1.8 V, ideal OTAs):

| Figure | Mean (dB) | Standard deviation (dB) | Range (dB) |
|---|---|---|---|
| sndr_db | 84.16 | 2.09 | 79.7 to 88.8 |
| sndr_fit_db | 83.01 | 1.14 | 79.7 to 85.0 |

One record of 2^18 samples of the same loop reads 82.98 dB as a band sum and 82.90 dB fitted. The mean of sndr_db in dB lies 1.2 dB above the long record, because the noise of 12 bins scatters and the mean is taken of its logarithm. sndr_fit_db lies within 0.1 dB of the long record. Its scatter is 1.1 dB and not the 0.6 dB of the design review (DR6), which is what the fit gives without the harmonic term. That term is needed, because without it the figure reads 0.9 dB high.

## Idle tones

On 4,096-sample records of the chosen loop with kT/C noise (five seeds each), a DC input of 5 mV gives the strongest tone, 9.0 dB median and 9.8 dB at worst. The other inputs from 0.5 to 10 mV give 4.1 to 6.6 dB median. Tone-free shaped noise reads 3.8 dB median, 7.4 dB at the 95th percentile and 11.7 dB at worst over 200 records, because the largest of 13 three-bin sums is compared with a median. Noise alone exceeds the stretch limit of 6 dB in 23 of those 200 records, so a set of six DC inputs with no tone at all would exceed it in about half of all runs.

The floor is fitted twice, the second time without the strongest lobe, so that a tone does not raise the floor it is read against. A tone 1,000 times the floor at bin 100 of 65,536 samples reads within 0.1 dB of its hand value. With no white floor at all, a tone at bin 2 still reads 7.7 dB against 26.0 dB, because the floor there is far below what the fit resolves. That case stays in `tests/test_idle.py` as a listed miss. Records from the modulator carry kT/C noise, and with a white floor the same tone is found.

## Not done

- The OTA noise of each corner is an input of the model, but it is not yet read from the ota bench, which comes with the OTA issue (DR19).
- The model has not been compared with any transistor-level record, because none exists yet.
- The clip is hard. A real second stage loses gain gradually as it nears its swing, which the model leaves out.
- Settling, slewing, charge injection and capacitor mismatch are not modelled. The supply-rejection path of Cs1 mismatch (DR5) is therefore not in the model.
