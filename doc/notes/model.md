# Sampled loop model

`joniq/model.py` is the loop taken one reference period at a time. It carries the loop to every corner and multiplier for lock time, bandwidth, cold start and the logic bench, and it is compared with the transistor loop on the response to a reference phase step. It uses numpy and scipy only.

## Loop equation

The state is the ring's phase θ at the sampling edge, in ring cycles against M times the reference, positive when the ring leads. Every period

    e_n     = θ_n - round(2 θ_n) / 2                      (error from the nearest crossing of I)
    θ_n+1   = θ_n - g(h(e_n)) + k_0 + (f_n - M f_ref) T_ref
    f_n     = F(range, band, v_ctrl,n) + Δf + drift t

`Loop.sample` is the reference edge: it reads the held I and Q from θ, makes the detector's signs, and takes the realignment kick g off θ (and adds the kick k_0 that a window at zero held I gives). `Loop.advance` is the free run of the rest of the period: v_ctrl takes the pump's step at ck_s fall, 10 ns after the edge, and θ gains the ring's cycles less M. Both crossings of I are stable, so the error is taken from the nearer one and the held Q says which it is (finding D2 of the design review).

| Part | Form |
|---|---|
| Held I | h(θ) = L tanh(S sin(2πθ) / (2π L)), slope S near a crossing, saturating at the limit L beyond about 0.08 cycle |
| Held Q | h(θ - 1/4), the held I a quarter cycle later |
| Injection | g(e) = β (1 ± a) h(e) / S, with β of the crossing and a the asymmetry of the two signs (+ for a leading ring) |
| Injection, measured | where the injector bench gives g at several errors (`kick_curve`), g is the straight line between those points, with g(0) = 0, scaled to the code and crossing by β; beyond the outer points the form above is scaled to meet them |
| Ring | F = A_r P_r(v_ctrl) / (1 + c·band), plus the table's shift, with P_r the fine curve of range r (1 at 0.9 V) |
| β over code | the measured β scaled to another code by `beta_law`, a law linear in the code that was never measured. On the schematic β rises with the code but compressively: code 7 gives 1.94 to 2.46 times the transconductance of code 0 against the law's 3.0, and code 4 1.07 to 1.11 times code 3 against 1.15 (`make beta-code` on ed37c64). The model's β at a code other than the reset code is therefore not measured, and M = 13 and 14 at code 4 lean on the law |
| Bandwidth | the exact -3 dB point of β / (z - (1 - β)), solved with brentq |
| Static error | Δf T_ref / β |
| Capture of the realignment alone | about β (L / S) f_ref, where the kick saturates |

The ring's held I is periodic, so a ring that runs a count off walks through the quadrants and the realignment pushes and pulls it by turns.

## Detector and logic ports

| Output of `sample` | Model |
|---|---|
| i_sign, q_sign | Schmitt comparators on the held I and Q with the measured trip points; inside them the sign is held |
| pd_sign | held I above zero, no hysteresis |
| step | "down" for a single-quadrant step of a fast ring (11, 01, 00, 10), "up" for the reverse, None otherwise |
| error, crossing, kick | the error from the nearest crossing of I, which crossing, and the kick taken off |

`advance(pump_steps_v, vrst)` returns the clk_div rising edges within the period. They come from a count of ring cycles that rises by 8 for each edge, so a window of 32 periods at exactly M times f_ref holds 4M edges. The divider starts half way through its count to keep the edges off the reference edges. The count of the next edge is kept as state, so a kick that carries the count past an edge gives that edge at the reference edge, and a kick that takes the count back across one leaves the next edge where it was due. The first form took the next edge from the count after the kick, and the logic bench found an edge lost or repeated whenever a kick crossed a multiple of 8 (a window of 46 in lock at fast, M = 12). v_ctrl is clamped to 0 and vdd. With vrst given, v_ctrl is held at vrst from the edge. The flags set and clear at their measured thresholds.

The logic bench can also set:

- `frequency_offset_hz`, the ring against its table, and `drift_hz_per_s` for a temperature ramp;
- `Parameters.shift_hz`, a shift of every code of the table, to move where the band search ends;
- `noise_sigma_cycles` with `seed`, Gaussian noise on the sampled phase (numpy `default_rng`), seen by the held I and Q, every sign and the kick;
- `bias_settling`, the frequency rising as 1 - exp(-t/τ) after en with τ = `bias_settle_s`;
- `ring_alive` false, a dead ring (no edges, no phase movement), and `enable(False)` for en_ring low.

## PD path and step response

`PdFilter` follows `pd_filter`: the direction is up when pd_sign equals q_sign, the accumulator sends one pulse at ±N, and N is 1 for its first periods. A decision reaches the pump `pd_latency_periods` after its sample, so a latency of 1 is the filter's own register.

`Parameters.loop_offset_hz` gives the ring's frequency offset in the loop from the errors at the edges of a short loop run, such as the loop bench's tuning runs. It takes the last period alone, θ_n+1 - θ_n + g(θ_n) - k_0, so the g and zero kick that the model applies are taken out of the figure once, and the first period, whose realignment does not follow its error, is left out.

`step_response` runs the loop bench's plan. The ring starts on the code that the ring's code search finds for M, tuned onto M·50 MHz with the given offset, with its first error at `first_error_ui` and the PD path at N = `pd_threshold`. After every `periods_each` periods the reference moves by the next step. It returns the error at every edge, one more than the periods. Note that its sign follows the loop bench and `measure.phase_errors` (a late ring is positive, a later reference makes the ring early), which is the opposite of θ. `measure.model_error_pct` then compares it with the transistor response over the first 3/β periods after each step.

## Fit

`Parameters.fit(measured)` takes the dict that the model bench writes at one corner. A key that the fit needs and does not find, and every value that is not a finite number, raises `FitError`.

- **Ring.** The fine curves are taken from the points first (section Fine curve), and A_r and c are then fitted to every ring point by least squares on the logarithm of the frequency. The largest residual is kept as `fit_residual_pct`.
- **Injector.** Each measured M keeps its reset code, β at both crossings, held slope and held limit. When the bench gives the shifts at both signs, the zero kick is taken off both and their ratio gives the asymmetry a. Without them g is symmetric, and without `zero_kick_cycles` the zero kick is left out. Both choices are listed in `Parameters.assumed`. An entry may also hold `kick_curve`, the (error, g) pairs of kicks at the rising crossing measured against the bench's zero run. The fit needs a point at each sign of the error, no point at zero and no two at the same error. The model bench's dicts hold no curve, so the model bench, the logic bench and the tests' measured dicts run on the held-I form.
- **Other M.** The model bench measures the injector at M = 12 and 16 at every corner, so M = 13 to 15 are interpolated, not measured, unless the dict holds them too (then every M that it holds is used). β goes as 1/C, with C = 1 + c·band of the code that the code search finds for each M, and the rest of β linearly in M. The held slope, held limit, asymmetry and zero kick are taken linearly in M.
- **Pump, Schmitt, flags, latency, bias settling and vrst** are taken as measured.

We tried β linear in the node capacitance first. The 800 MHz and 600 MHz codes at typical sit on bands 16 and 14, almost the same capacitance, so the weight of M = 14 (band 18) came out near 2 and was clipped, and M = 13 and 14 took the wrong end's β. β as 1/C with the rest linear in M keeps the weight in M and the capacitance as a factor.

The sweep of every M (injector note, section Every M) shows the limit of any interpolation. At fast, M = 15 and 13 lie above both M = 16 and 12, which nothing between the two ends can give. The model bench should therefore pass every M that it measures, and a row read from M = 13 to 15 must say whether β was measured or interpolated.

## Fine curve

A range with points at two or more v_ctrl gets its own fine curve, and the other ranges take the curve of the nearest range that has one. The points are those of the range's code with the most v_ctrl levels, which is the 800 MHz code of the model bench's fine sweep. P_r is the monotone piecewise-cubic Hermite interpolation (PCHIP, Fritsch and Carlson) of their frequencies, divided by its value at 0.9 V and held flat beyond the first and last point:

    P(v) = h00(t) y_k + h10(t) (v_k+1 - v_k) d_k + h01(t) y_k+1 + h11(t) (v_k+1 - v_k) d_k+1,   t = (v - v_k) / (v_k+1 - v_k)

with the cubic Hermite basis h and the slopes d of `monotone_slopes`. An inner slope is the weighted harmonic mean of the secants either side, or zero where they differ in sign, so the curve passes through every point and never turns back between points that rise. The ring's gain is the derivative of the same cubic, and it is zero beyond the points.

Points closer than 25 mV (`FINE_MERGE_V`) are merged into their mean v_ctrl and frequency first. At typical the 0.9 V point of the 800 MHz code is the range sweep's, taken in another segment of the bench's transient, and it lies 0.51 MHz above the line through the fine sweep's points at 0.8866 and 1.025 V on either side. Taken as two points (run in the working tree of a29efcb with the curve but not the merge, not committed), they gave 211 MHz/V at the tuned v_ctrl against about 160 MHz/V beside it, and the lean fit's step response parted from the full fit's by 4.0e-6 UI at the falling crossing with the ring 18.7 kHz off, beyond the 3e-6 that its test allows. Merged, the two give one point at 0.8933 V and 161 MHz/V at the tuned v_ctrl. At fast both points come from the fine sweep and lie on the line of their neighbours, and at slow the tuned point is 40 mV from 0.9 V and is kept.

### Why not a cubic

The first form was a cubic in v_ctrl - 0.9 V for each range, fitted in log frequency together with A_r and c. The measured fine control is flat below about 0.55 V and bends over above 1.1 V, which a cubic cannot follow, so the fitted curve turned back inside the measured span. Its gain went below zero under about 0.5 V at typical and fast (-70 MHz/V at 0.4 V at typical, M = 16) and above about 1.3 V at slow (-22 MHz/V at 1.4 V), and at slow it reached only -21 and +19 MHz from 0.9 V at the ends, where the points give -25 and +29 MHz. Where the gain is negative, an FD pulse moves the ring the wrong way. The logic bench's cases slow M = 12 with the search placed +24, +30 and +36 MHz fast ended in FD on band 20 with v_ctrl at 1.37 to 1.39 V (joniq_ctrl note, section Placed search ends).

### Results

Fitted by `Parameters.fit` on a7b3272 to the model bench's measured dicts in `tests/cases`. All figures are from the model.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Ring fit, largest residual, cubic on a29efcb (%) | 0.756 | 1.388 | 0.643 |
| Ring fit, largest residual, PCHIP on a7b3272 (%) | 0.839 | 1.396 | 0.270 |
| Code for M = 16 | 3, 16 | 3, 1 | 2, 14 |
| Gain there at 0.4, 0.9 and 1.4 V, cubic (MHz/V) | -70.1, 153.6, 30.5 | -11.3, 87.5, -21.9 | -126.3, 277.2, 297.0 |
| Gain there at 0.4, 0.9 and 1.4 V, PCHIP (MHz/V) | 0.0, 162.1, 57.5 | 0.0, 91.1, 30.7 | 0.0, 286.1, 256.9 |
| Least gain from 0 to 1.8 V, every range at bands 0, 16 and 31, PCHIP (MHz/V) | 0.0 | 0.0 | 0.0 |
| Frequency at 0.4 and 1.4 V less that at 0.9 V, PCHIP (MHz) | -37.6, +59.1 | -25.0, +28.7 | -56.1, +157.3 |

The gain at 0.4 V is zero because the points there are flat (777.72 and 777.89 MHz at 0.4 and 0.525 V at slow), and the end slope is set to zero where the three-point slope opposes the end secant.

`signoff sim signoff/joniq.toml logic --corner typical` missed 1 of 63 on a7b3272 (cpu_s 33.8), against 3 of 63 on a29efcb (cpu_s 28.5). The joniq_ctrl note (section Placed search ends, attempt 7) and the logic bench note have the cases.

`signoff sim signoff/joniq.toml model --corner slow` ran on 3dcd76c, whose model is that of a7b3272 (1,280 CPU s, 641 s of wall time, on the schematic netlists). Its measured dict came out equal to `tests/cases/measured_slow.json` in every figure. The block figures are from the schematic and the rest are model figures. For the cubic we fitted the same dict with the model of a29efcb and ran `cosim.cold_start` on it as the bench does (a Python script that is not committed).

| Figure at slow | Cubic, a29efcb | PCHIP, bench on 3dcd76c |
|---|---|---|
| ring_fit_residual_pct | 1.388 | 1.396 |
| bandwidth_mhz, every M and crossing | 1.081 to 1.683 | 1.081 to 1.683 |
| lock_time_us, M = 12, 13, 14, 15, 16 | 8.17, 7.73, 8.17, 6.35, 7.67 | 7.81, 6.37, 7.67, 6.77, 7.37 |
| Ring gain at the 800 MHz code, 0.8599 V (MHz/V) | 87.2 | 96.7 |
| jitter_ps, and its PD wander part | not run | 5.836, 1.704 |

The bandwidth reads β alone and did not move. The PD step in Hz follows the ring's gain at the code table's v_ctrl, which the points put at 96 to 97 MHz/V (their secants either side of 0.8599 V) and the cubic at 87 MHz/V, so the PD wander rose from the 1.536 ps and the jitter from the 5.789 ps of the model bench note's results, which were fitted with the cubic. signoff ended with status 1 on the injector_centre_m16 row, which is missed at slow and listed as pending.

## Parameters by corner

The model bench's own measured dicts, `tests/cases/measured_{typical,slow,fast}.json`, fitted by `Parameters.fit`: each from the model bench of `signoff run` in `.ci/run` on a clean clone of c0d8adf, on the schematic netlists, copied by `benches/model.py --copy-measured`. The figures below are the fit's, read back with `Parameters` on the same tree, with the fine curve as PCHIP. The dicts that they replace came from a commit that is not in the history. At typical the two agree to the printed digit, and at slow and fast they differ by the code table's v_ctrl, which moved by at most 0.2 mV when the table gained its temperature column.

| Parameter | Typical | Slow | Fast |
|---|---|---|---|
| Ring fit, largest residual (%) | 0.84 | 1.40 | 0.27 |
| Band capacitance c | 0.0149 | 0.0186 | 0.0106 |
| Range steps A_r+1 / A_r | 1.214, 1.235, 1.108 | 1.164, 1.162, 1.065 | 1.224, 1.270, 1.138 |
| Code for M = 16 and ring gain there at 0.9 V (MHz/V) | 3, 16, 162.1 | 3, 1, 91.1 | 2, 14, 286.1 |
| β at the reset code, M = 16, rise and fall | 0.1778, 0.1769 | 0.1300, 0.1359 | 0.1950, 0.1978 |
| β at the reset code, M = 12, rise and fall | 0.2104, 0.2267 | 0.2006, 0.2150 | 0.1727, 0.1742 |
| β at the reset code, M = 13 to 15 (interpolated), rise | 0.2098, 0.1886, 0.1790 | 0.1754, 0.1680, 0.1407 | 0.1808, 0.2139, 0.2076 |
| Bandwidth at the reset code, every M and crossing (MHz) | 1.554 to 2.057 | 1.110 to 1.936 | 1.514 to 1.951 |
| Held slope (V/cycle) and limit (V), M = 16 | 15.50, 0.792 | 13.22, 0.844 | 11.00, 0.725 |
| Zero kick, M = 16 (cycle) | -0.0015 | -0.0027 | +0.0016 |
| PD and FD steps up (mV) | 0.249, 3.55 | 0.271, 3.61 | 0.221, 3.40 |
| Assumed (from `Parameters.assumed`) | nothing | nothing | nothing |

## What the model leaves out

- Noise other than the seeded sampling noise. The jitter estimate shapes the sources by the model's transfer functions elsewhere.
- β that moves with the band or range in use. β follows M and the tail code alone, and the band search does not change it.
- The window centre, the common-mode charge and the held-I dependent charge outside the window, except as they enter the measured β, asymmetry and zero kick. `held_zero_v` and `centre_cycles` are not used.
- The quadrature error of the ring (-2 to -3 deg), since Q is exactly a quarter cycle after I.
- Pump steps that change with v_ctrl. The steps are those measured at the bench's v_ctrl, and the pump's headroom near the rails is not modelled beyond the clamp.
- Delays of the Schmitt comparators and the flags, the PD comparator's offset, and the synchroniser of the count window (the logic bench models that).
- The ring's own start-up after en_ring and the shift of the transistor ring's frequency with the simulator's time step (loop note).
- The kick is taken at the edge, and the fine curve beyond the measured v_ctrl is flat.

## Tests

`tests/test_model.py` holds known answers on a synthetic corner of known form:

- the (1 - β)^n decay at both crossings, and the step response within 5% of the linear first-order loop at a 0.03 UI step, while a halved β reads over 20%;
- the -3 dB points of 2.13 MHz at β = 0.234 and 3.84 MHz at 0.377 (finding D9), and against a grid of |H|;
- the static error Δf·T_ref/β of a fast ring and of a zero kick;
- g at both signs from an asymmetric fit, with and without a zero kick in the shifts;
- g from a measured curve at its points and between them, scaled to the falling crossing and another code, meeting the held-I form beyond its ends, unused at another M, a ring 0.045 cycle late taken back by exactly 0.004 cycle a period on a flat part, and bad curves rejected;
- the loop offset from the last period of a three-edge run with a disturbed first period, at three offsets with and without a zero kick, and one value by hand;
- the fit of a known ring within 1%, from the least set of points too, and a range with a fine curve of its own;
- the PCHIP slopes of three points by hand (0.5, 4/3 and 2.5) and against scipy's `PchipInterpolator`, a zero slope at a peak, a line kept as the line, a gain that is the slope of the curve, 1 at 0.9 V, the curve through its points and flat beyond them, and rising points that give no negative gain from 0 to 1.8 V;
- points 13 mV apart merged, and the slow corner's fit passing through the ratios of its ten fine points with no negative gain;
- the clk_div count of 4M at the exact frequency and off by a count or more at 12.5 MHz, and the FD request's direction for a fast and a slow ring;
- the flags' hysteresis, the clamp, vrst, a dead ring, bias settling, drift and seeded noise;
- the PD path holding a ring 0.5 MHz fast at both crossings (finding D2), and the realignment alone holding a ring at 0.9 of its capture and slipping at 1.1;
- a missing key and a garbled value rejected by the fit.

`tests/test_measure.py` holds the cases of `model_error_pct`, among them a response at β/2 against one at β over 3/β periods, which reads over 20% in both orders (finding D5), and missing, short and NaN inputs, which raise.
