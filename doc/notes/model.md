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
| Ring | F = A_r (1 + k_1 Δv + k_2 Δv² + k_3 Δv³) / (1 + c·band), Δv = v_ctrl - 0.9 V, plus the table's shift |
| β over code | β(code) = β(measured code) · (0.126 + 0.036 code) / (0.126 + 0.036 measured code) |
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

- **Ring.** F is fitted to every ring point by least squares on the logarithm of the frequency. A range with points at two or more v_ctrl gets its own fine curve, of a degree one below its number of v_ctrl levels and at most 3, and the other ranges take the curve of the nearest range that has one. The fine curve is held flat outside the measured v_ctrl. The largest residual is kept as `fit_residual_pct`.
- **Injector.** Each measured M keeps its reset code, β at both crossings, held slope and held limit. When the bench gives the shifts at both signs, the zero kick is taken off both and their ratio gives the asymmetry a. Without them g is symmetric, and without `zero_kick_cycles` the zero kick is left out. Both choices are listed in `Parameters.assumed`. An entry may also hold `kick_curve`, the (error, g) pairs of kicks at the rising crossing measured against the bench's zero run. The fit needs a point at each sign of the error, no point at zero and no two at the same error. The model bench's dicts hold no curve, so the model bench, the logic bench and the tests' measured dicts run on the held-I form.
- **Other M.** The model bench measures the injector at M = 12 and 16 at every corner, so M = 13 to 15 are interpolated, not measured, unless the dict holds them too (then every M that it holds is used). β goes as 1/C, with C = 1 + c·band of the code that the code search finds for each M, and the rest of β linearly in M. The held slope, held limit, asymmetry and zero kick are taken linearly in M.
- **Pump, Schmitt, flags, latency, bias settling and vrst** are taken as measured.

We tried β linear in the node capacitance first. The 800 MHz and 600 MHz codes at typical sit on bands 16 and 14, almost the same capacitance, so the weight of M = 14 (band 18) came out near 2 and was clipped, and M = 13 and 14 took the wrong end's β. β as 1/C with the rest linear in M keeps the weight in M and the capacitance as a factor.

The sweep of every M (injector note, section Every M) shows the limit of any interpolation. At fast, M = 15 and 13 lie above both M = 16 and 12, which nothing between the two ends can give. The model bench should therefore pass every M that it measures, and a row read from M = 13 to 15 must say whether β was measured or interpolated.

## Parameters by corner

The model bench's own measured dicts, `tests/cases/measured_{typical,slow,fast}.json`, fitted by `Parameters.fit`: typical from `benches/model.py` on c4ab55b, slow and fast from `signoff sim signoff/joniq.toml model --corner slow|fast` on 1adb549, all on the schematic netlists. The figures below are the fit's, read back with `Parameters` on 6ed086a.

| Parameter | Typical | Slow | Fast |
|---|---|---|---|
| Ring fit, largest residual (%) | 0.76 | 1.39 | 0.64 |
| Band capacitance c | 0.0149 | 0.0186 | 0.0106 |
| Range steps A_r+1 / A_r | 1.214, 1.235, 1.107 | 1.164, 1.162, 1.066 | 1.224, 1.271, 1.137 |
| Code for M = 16 and ring gain there at 0.9 V (MHz/V) | 3, 16, 153.6 | 3, 1, 87.5 | 2, 14, 277.2 |
| β at the reset code, M = 16, rise and fall | 0.2453, 0.1851 | 0.1837, 0.1286 | 0.3111, 0.3089 |
| β at the reset code, M = 12, rise and fall | 0.2919, 0.3036 | 0.1900, 0.1469 | 0.2698, 0.2713 |
| β at the reset code, M = 13 to 15 (interpolated), rise | 0.2907, 0.2609, 0.2473 | 0.1805, 0.1896, 0.1764 | 0.2844, 0.3383, 0.3298 |
| Bandwidth at the reset code, every M and crossing (MHz) | 1.635 to 2.911 | 1.081 to 1.683 | 2.523 to 3.334 |
| Held slope (V/cycle) and limit (V), M = 16 | 16.22, 0.792 | 13.79, 0.844 | 11.04, 0.725 |
| Zero kick, M = 16 (cycle) | -0.0011 | -0.0020 | +0.0010 |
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
- the clk_div count of 4M at the exact frequency and off by a count or more at 12.5 MHz, and the FD request's direction for a fast and a slow ring;
- the flags' hysteresis, the clamp, vrst, a dead ring, bias settling, drift and seeded noise;
- the PD path holding a ring 0.5 MHz fast at both crossings (finding D2), and the realignment alone holding a ring at 0.9 of its capture and slipping at 1.1;
- a missing key and a garbled value rejected by the fit.

`tests/test_measure.py` holds the cases of `model_error_pct`, among them a response at β/2 against one at β over 3/β periods, which reads over 20% in both orders (finding D5), and missing, short and NaN inputs, which raise.
