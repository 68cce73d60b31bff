# kT/C noise in the transient benches

A transient has no device noise, so the modulator's sndr bench will add the sampled kT/C noise as trnoise voltage sources on the nodes that drive the sampling capacitors. We size the trnoise amplitude NA from a .noise run of a static sampling case and check it with a transient of the same case. The functions are in `borlap.analysis.ktc`.

## Static case

benches/ktc_static.sp holds the DAC gate tgate_wn1p0_wp3p0_l0p15 switched on (EN at VDD, ENB at 0). Its A side is held at VCM = vdd/2 by the source va, and its B side carries Cs1 as an ideal 0.35 pF capacitor. A second copy of the gate carries 1 mV at VCM to give its DC resistance. At mid-supply both devices have only about vdd/2 of gate drive, so this is where the gate is weakest and tau is longest.

The .noise run of v(B) goes from 1 kHz to 100 THz at 20 points per decade. It is repeated to 10 THz to show that the integral has converged. The upper limit is far past the main corner (50 MHz at tt) because the kit's fets add a second pole near 1 THz through their internal nodes. A run that stopped at 10 GHz would miss 1.2% of the integral. Between 10 THz and 100 THz the integral moves by 0.05%, and so does a grid of 80 instead of 20 points per decade (scratch run at tt).

| Figure | Meaning |
|---|---|
| ron_ohm | DC resistance of the gate at VCM |
| noise_v2 | integrated output noise to 100 THz (V^2) |
| noise_uv | its square root (uV rms) |
| noise_tenth_v2 | integrated output noise to 10 THz (V^2) |
| density_low_v2_hz | output density at 1 kHz (V^2/Hz) |

## .noise against kT/C

The figures below were printed by `.venv/bin/python -m pytest tests/test_ktc.py tests/test_ktc_bench.py -q -rP`, which runs the static deck once per corner through `bench_deck` and `run` on the schematic cell (ngspice 45). kT/C is computed by hand with Cs1 = 0.35 pF and k = 1.380649e-23 J/K.

| Corner | kT/C (uV rms) | .noise (uV rms) | .noise / kT/C | ron_ohm | S0 / 4kT (ohm) | tau (ns) | NA (uV) |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 108.8 | 97.9 | 0.809 | 9108 | 7376 | 3.191 | 134.5 |
| ss, 85 C, 1.62 V | 118.9 | 106.2 | 0.799 | 21553 | 17231 | 7.550 | 144.4 |
| ff, -40 C, 1.98 V | 95.9 | 86.9 | 0.821 | 3410 | 2800 | 1.194 | 122.3 |

The .noise integral is 0.80 to 0.82 of kT/C at every corner. The shortfall comes from the kit's channel noise. The low-frequency density is 0.80 to 0.82 of 4kT times the gate's own DC resistance, and the two ratios agree to 0.1%. A conductor at zero bias must show exactly 4kTR, so this is a property of the noise model (every fet card has tnoimod = 1), not of the circuit. Note that the physical kT/C is therefore 1.24 times the variance that .noise predicts.

We accept .noise / kT/C between 0.75 and 1.02 (`KTC_BAND`). The gate's own capacitance on B can only lower the ratio, so the upper end allows only the integration error. The lower end holds the measured shortfall with 6% to spare at ss. The checks in tests/test_ktc_bench.py show that the band rejects the usual mistakes:

| Mistake | .noise / hand figure |
|---|---|
| Cs1 doubled | 0.40 to 0.41 |
| Temperature in kelvin given as Celsius | 0.38 to 0.45 |
| Temperature in Celsius given as kelvin | 3.4 (ss) and 9.0 (tt), and ff is below absolute zero and is rejected |

Two tighter comparisons run at every corner. The ratio .noise / kT/C must equal (S0 / 4kT) / ron_ohm within 1%, and the single-pole tau taken from the spectrum must equal ron_ohm times Cs1 within 1%. The second one holds to 0.09% at tt.

## Switch resistance and tau

The resistance whose thermal noise gives the low-frequency density, R = S0 / 4kT, is 7376 ohm at tt. It is short of the gate's 9108 ohm by the same factor as the integral, so R C = 2.58 ns is too short for the node's real time constant. We take tau from the spectrum instead. A single pole with density S0 integrates to S0 / (4 tau), so tau = S0 / (4 noise_v2) = 3.19 ns (`bandwidth_time_constant`), which equals ron_ohm times Cs1. The transient confirms this choice (see below).

## Sizing rule

The ngspice manual (4.1.7 Transient noise source, and 15.3.10 Transient noise analysis at low frequency) describes trnoise as a Gaussian value of rms NA drawn at every multiple of NT, where a breakpoint is enforced, with the waveform linear in between. A short run and the ngspice source code of the voltage source agree that the value at t = 0 is zero, that the first random value lands at NT, and that the noise is added to the DC value.

After an RC of tau, the sampled node is a sum of the breakpoint values, each weighted by the RC response to its triangle. With a = tau / NT and the sampling instant at phase x within a step (0 on a breakpoint, 0.5 midway), the weights are:

- the breakpoint after the instant: x - a (1 - e^(-x/a))
- the breakpoint before it: 1 - x + a (1 - e^(-x/a)) - a e^(-x/a) (1 - e^(-1/a))
- every older one together, as squared weights: a^2 (1 - e^(-1/a))^4 e^(-2x/a) / (1 - e^(-2/a))

The variance at the instant is NA^2 F(x, a), where F is the sum of the squared weights (`step_factor`), and `trnoise_amplitude` returns NA = sqrt(target / F). With tau going to zero, F = (1 - x)^2 + x^2, which is 1 on a breakpoint and 0.5 midway. Midway it is flat to first order in a skew of the sampling instant, while on a breakpoint it changes by 2% per 1% of NT. The tests compare F with a numerical integral of each weight (to 1e-9) and with a numpy Monte Carlo of 40,000 piecewise-linear waveforms through an RC stepped in time (within 4 sigma, 2.8%).

We chose NT = T/4 = 24.414 ns and the instants at phase 0.5. NT divides the half period, so both sampling edges of a period can sit midway in a step. Instants two or more steps apart use separate breakpoints and are independent, as kT/C samples are. At tt, a = 0.131, which gives F = 0.529 midway and 0.773 on a breakpoint. The RC delays the waveform, so the flat point moves to about x = 0.5 + a. At x = 0.5 the slope is about -4a per unit of phase, so a skew of 1% of NT changes the variance by 0.5% at tt.

## Transient check

benches/ktc_transient.sp is the static case with `trnoise({na} {nt} 0 0)` on va. The test sizes NA for the tt .noise variance at phase 0.5 (134.5 uV) and runs 2049 periods with tmax = tau/4 (0.8 ns). `.options interp` keeps the output on a grid of NT/2, which holds both phases of every step, and wrdata writes v(B) and v(A). One instant per period from the second period on gives 2048 instants. For n independent samples the variance estimate has a relative sigma of sqrt(2/n), so we accept 4 sigma, 12.5%. Only tt was run as a transient.

| Run | Phase 0.5 / target | Phase 0 / target |
|---|---|---|
| trnoise, one pytest run | 1.000 | 1.455 |
| trnoise, eight repeated runs (scratch) | 0.965 to 1.027, mean 0.989 | 1.395 to 1.529, mean 1.448 |
| Seeded twin (PWL), the pytest run above | 0.998 | 1.463 |
| F(0, a) / F(0.5, a) | 1 | 1.461 |

Midway, the transient gives the .noise variance within its statistics. Read on the breakpoints, the seeded twin gives about 1.46 times the target and fails the check, as it must. The factor is below 2 because tau smooths the waveform at its corners.

ngspice 45 on this machine does not repeat its trnoise values. Every run drew new values with `set rndseed=1` in .spiceinit, with rndseed 7, with `setseed 1` before the run, with `.options seed=1` and with `option seed=1` in .spiceinit. A trnoise run is therefore a random draw, and in the tests it is a score that gates nothing. Two checks gate instead:

- The trnoise waveform itself, written beside v(B), must start at VCM and be a straight line from one multiple of NT to the next. That holds for any draw, and it is what the sizing and the twin assume.
- A twin of the transient replaces the trnoise by a PWL source through values drawn by numpy with seed 1. VCM is added to each value, because a PWL source does not add its DC value as trnoise does. The twin's samples are within 0.18% rms of an ideal RC with tau = 3.19 ns driven by the same values. The same comparison with tau = 2.58 ns from S0 / 4kT is 4.5% off and fails the 2% limit, which is why we size with the spectrum's tau. A scratch run of the twin with tmax = tau/16 gave the same variance to 1e-4.

In the test run the trnoise steps had an rms of 0.999 NA, and the variance was 1.000 of the target midway and 1.455 on the breakpoints. With the same `.option seed=1` that signoff puts in its header, a short deck holding both a trrandom and a trnoise source repeated its trrandom values from run to run and not its trnoise values. trrandom holds each value for its whole step instead of interpolating. The specification asks for trnoise, so the sizing here is for trnoise.

Wall times of the ngspice runs (pytest run above):

| Run | Wall time |
|---|---|
| Static deck, each corner | 3.2 to 3.3 s |
| trnoise transient | 6.2 s |
| Seeded twin transient | 7.2 s |
| Each deck that must fail | 3.1 to 3.3 s |
| Both test files | 31 s |

About 3.1 s of each run is spent reading the kit's models, as the failing decks show.

## Not done

- The transient was run at tt only. At ss, a = 0.31 and the two phases differ by only 6%, so reading on the breakpoints would not fail the check there.
- The gate is simulated on its schematic. Extracted capacitance on B would lower the integral a little further.
- NA depends on the tau of the node it drives. The DAC gates sit near the rails in the modulator, where their resistance is 1.0 to 1.9 kohm (Transmission gate on-resistance, Results) and tau is under 0.7 ns. An NA sized with the mid-supply tau of 3.19 ns would give about 5% less than the target on such a node, so each source must be sized with its own node's tau.
- The check sizes for the .noise variance. The modulator's sndr bench will size its sources for kT/C, the physical value, which is 1.24 times larger. The shortfall of .noise comes from the kit's channel-noise model at zero Vds, a switch in thermal equilibrium gives exactly kT/C, and the behavioural model adds 4kT/C per period on each sampling capacitor. Sizing for kT/C costs about 0.2 dB of SNDR at the budget.
- The plan's 19 uV rms in band (4kT/Cs1 over OSR 128, differential) is checked by hand in tests/test_ktc.py and through the behavioural model in tests/test_loop.py, not through a transistor-level record.
