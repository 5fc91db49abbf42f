# Model agreement of the loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/joniq.toml`) compares the whole transistor loop with the sampled model (`joniq/model.py`) on the same plan, at the same corner, in the same run. The transistor side is the short run of the loop note: M = 16, PD mode with N = 16 from the first edge, a first error of about -0.03 UI, then reference steps of +0.03 and -0.03 UI, each stretch ⌈3/β⌉ periods long. The model side is `model.step_response` on that plan, fitted to block runs that the bench makes itself at that corner.

## Block runs beside the loop

The bench makes only the block runs that the model's step response at M = 16 reads, one ngspice process at a time in a worker thread, while its tuning and loop transient run in the main thread. The runs are those of the model bench (`benches/model.py`), so both benches measure the same quantities by the same method.

| Order | Part | What the model takes from it |
|---|---|---|
| 1 | injector at M = 16 (`injector.Multiplier`) | β at both crossings of I, the held I's slope and limit, the zero kick, the shifts at both signs of the error, and g at three more errors at the rising crossing (attempt 2) |
| 2 | the model bench's pump deck (`model_pump.sp`) | PD pump steps |
| 3 | `comparators.sp` | Schmitt trip points, and a PD latency of one period where the PD comparator decides in time |
| - | the loop's own tuning runs | range, band and v_ctrl of the tuned code, the frequency that the ring keeps in the loop there, and the fine-control gain |

The comparators deck stays because the model bench states the PD latency of one period only where that deck shows the PD comparator deciding in time. The ring points, the v_ctrl flags, the bias settling and the injector at M = 12 are not run, because the step response at M = 16 reads none of them. The bench writes the dict as `model_measured.json` in its run folder, with the responses in `loop_responses.csv` and `step_responses.csv`.

Since 1fb070e the bench's β table sets ⌈3/β⌉ (printed as `beta_plan`), so the loop transient no longer waits for the injector at M = 16, and every block run ends while the tuning runs or the loop transient run. Up to then the injector's β at the run's crossing set the length, and the loop transient waited for it.

## The lean fit

`Parameters.fit_step(measured, 16)` builds the model for a step response at one M. It needs the injector entry of that M, the PD pump steps (`pd_up_v`, `pd_dn_v`), `pd_latency_periods` and `ring_tuned` (range, band, v_ctrl, frequency and gain at the tuned code), and raises `FitError` when one of them is missing. The Schmitt trips are taken where the dict has them. Every other key is ignored. The ring is a line through the tuned point with the tuning's gain, so the parameters answer only for that code and that M, and a call for another code, another M or the bias settling raises.

The step response reads the ring only through the code, the gain and the loop offset, because the model's v_ctrl is set so that the ring runs at exactly 800 MHz plus the offset. The tests in `tests/test_model.py` build both fits from `tests/cases/measured_typical.json`, the lean one with the full fit's own code and gain:

- Where no PD pump pulse fires in the run (offsets of 0 and +18.7 kHz), both give the same response within 1e-9 UI at either crossing, with and without the Schmitt trips.
- Where pump pulses fire (offsets of -51.2 and +100 kHz), the two differ by less than 1e-6 UI, because the lean ring is a line and the full fit's is its fitted curve. The test holds this below 3e-6 UI, 0.01 % of the step.

The bench was first written with such a dict and `Parameters.fit`, which raised on it (`FitError: measured['injector'] has no '12'`), so up to 187eeb1 it made every block run of the model bench. `fit_step` replaced that.

Since attempt 3 the bench adds the errors at the three edges of the chosen short tuning run to `ring_tuned` (`loop_errors_ui`), and the step response's loop offset comes from their last period through `Parameters.loop_offset_hz`, not from the tuning's own `loop_offset_mhz`.

In the bench the gain comes from the loop's tuning runs, not from a fit to ring points, and the two differ (164.7 MHz/V from the tuning at typical against 153.5 MHz/V from the ring-point fit on 187eeb1). The gain changes the response only once a pump pulse has moved v_ctrl, so a figure can move where a pulse lands inside a compared window.

## The comparison

Each step response is the error at the ⌈3/β⌉ edges from the step on, less the error at the edge just before the step. `model_error_pct` is the largest difference between the transistor and model responses, in percent of the 0.03 UI step, the larger of the two steps. The row `model_agreement` holds it to 20 %. Taking off the error before the step keeps the static error out of the step response, because the transistor loop rests at +0.011 to +0.019 UI (`loop_static_error` on the pending list) and the model does not always follow it. `model_error_absolute_pct` is the same comparison without that subtraction.

`response_beta_up` and `response_beta_down` are the least-squares β of each transistor response from r[k+1] = (1 - β) r[k] over its ⌈3/β⌉ samples, and `model_beta_*` the same for the model. They show where the two part. No pytest case holds this arithmetic yet.

The model figures are printed only in lock. A block part that fails leaves the model figures out and fails the bench after the other figures are printed. A model that cannot be fitted or run leaves them out with the reason on the standard error.

## Power

`power_mw` is `analog_power_mw` (mean supply power over the last 10 periods of the transistor loop) plus `logic_power_mw`, which `benches/logic_power.py` gives from Yosys and OpenSTA at the activity of a locked loop. The bench runs it at the end of every corner that locks. The script reads the kit's typical library (tt, 1.80 V, 25 C), so the logic figure is the same at every corner. The row `power` reads typical alone.

## Results with the full fit

Each run is `signoff sim signoff/joniq.toml loop --corner C --out build/loop-agreement/C` on commit 187eeb1 (schematic netlists, front end not extracted), one corner at a time on a machine shared with other work. The bench then made every block run of the model bench and fitted the model with `Parameters.fit`.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| `lock` | 1 | 1 | 1 |
| `model_error_pct` (limit 20 %) | 37.32 | 57.38 | 11.03 |
| `model_error_up_pct`, `model_error_down_pct` | 8.22, 37.32 | 6.41, 57.38 | 11.03, 8.34 |
| `model_error_absolute_pct` | 69.96 | 71.90 | 76.56 |
| β of the transistor response, +0.03 and -0.03 UI step | 0.292, 0.077 | 0.208, 0.035 | 0.374, 0.301 |
| β of the model response, same steps | 0.260, 0.168 | 0.202, 0.145 | 0.300, 0.256 |
| Injector β at M = 16, rising and falling crossing (`loop_beta_rise`, `loop_beta_fall`) | 0.2452, 0.1669 | 0.1837, 0.1069 | 0.3112, 0.3347 |
| Held I slope (V/cycle) and limit (V), M = 16 | 16.22, 0.792 | 13.79, 0.844 | 11.04, 0.725 |
| Zero kick at M = 16 (cycle) | -0.0010 | -0.0019 | +0.0011 |
| Error before the +0.03 and -0.03 UI steps, transistor (UI) | +0.0111, +0.0129 | +0.0139, +0.0166 | +0.0183, +0.0189 |
| The same, model (UI) | +0.0015, +0.0031 | +0.0115, +0.0123 | -0.0014, +0.0009 |
| `loop_offset_mhz` | +0.0187 | -0.0234 | -0.0512 |
| `analog_power_mw`, `logic_power_mw`, `power_mw` | 6.088, 0.418, 6.506 | 5.236, 0.418, 5.654 | 6.413, 0.418, 6.831 |
| Periods, `sim_points`, `loop_cpu_s` | 39, 52,214, 981 | 51, 59,030, 943 | 30, 45,546, 1,064 |
| `sim_cpu_s` (every simulation of the bench), `wall_s` | 2,752, 1,480 | 2,527, 1,460 | 3,327, 1,820 |

The three loops repeat the attempts of the loop note on commit c5cec8a (typical 3, slow 2 and fast 2) to within 0.0015 UI at every edge that note lists, so the block runs beside them changed nothing in the transistor run. The `power` row (9 mW at typical) is met at 6.506 mW. `model_agreement` is met at fast and missed at typical and slow.

## Results with the lean fit

The run is `signoff sim signoff/joniq.toml loop --corner typical --out build/lean-typical` on commit 5dea90b (schematic netlists, front end not extracted), with the block runs of the table above and `Parameters.fit_step`. Between 187eeb1 and 5dea90b the injector bench went back to kicking each crossing in its own pair of runs, the pump deck became the model bench's shorter copy, and the logic changed, so the block figures and `logic_power_mw` are not those of 187eeb1.

| Figure | Typical, 187eeb1, full fit | Typical, 5dea90b, lean fit |
|---|---|---|
| `lock` | 1 | 1 |
| `model_error_pct` (limit 20 %) | 37.32 | 42.85 |
| `model_error_up_pct`, `model_error_down_pct` | 8.22, 37.32 | 8.14, 42.85 |
| `model_error_absolute_pct` | 69.96 | 79.65 |
| β of the transistor response, +0.03 and -0.03 UI step | 0.2922, 0.0765 | 0.2922, 0.0765 |
| β of the model response, same steps | 0.2596, 0.1681 | 0.2602, 0.1918 |
| `loop_beta_rise`, `loop_beta_fall` | 0.2452, 0.1669 | 0.2453, 0.1851 |
| Zero kick at M = 16 (cycle) | -0.00099 | -0.00106 |
| `loop_held_slope_v_per_cycle` | 16.22 | 16.22 |
| `loop_pd_step_up_mv`, `loop_pd_step_dn_mv` | 0.2487, -0.2405 | 0.2488, -0.2404 |
| Tuned code, v_ctrl, `ring_gain_mhz_per_v`, `loop_offset_mhz` | 3/16, 0.8891 V, 164.66, +0.0187 | 3/16, 0.8891 V, 164.66, +0.0187 |
| `analog_power_mw`, `logic_power_mw`, `power_mw` | 6.088, 0.418, 6.506 | 6.088, 0.412, 6.500 |
| Periods, `sim_points`, `loop_cpu_s` | 39, 52,214, 981 | 39, 52,214, 934 |
| Injector at M = 16, tuning runs (s of analysis) | 402, 464 | 607, 538 |
| `sim_cpu_s`, `wall_s` | 2,752, 1,480 | 2,263, 1,581 |

The transistor loop is the same run as on 187eeb1. Its errors in `loop_responses.csv` agree at every edge to the five decimals written, and so do the transistor β. The model figures moved, and the lean fit is not the cause. The injector run at M = 16 gave a zero kick of -0.00106 cycle against -0.00099 on 187eeb1. We refitted the two runs' `model_measured.json` with `joniq/model.py` at 5dea90b in a short Python session, which is not a make target. The full fit of the 187eeb1 dict gives 37.31 % as it stands and 43.7 % with only its zero kick set to -0.00106 cycle. The lean fit of the 187eeb1 dict with the tuning's gain gives 36.89 %, and that of the 5dea90b dict gives 42.84 % with either gain (164.7 or 153.5 MHz/V). In the model of the 187eeb1 dict the PD filter sends two pump pulses, at edges 21 and 37, one inside each compared window. In that of the 5dea90b dict it sends none, because the other zero kick moves the model's rest and with it the count of the filter's accumulator. The pulses move the model's response by up to 0.002 UI at the end of each window, so `model_error_pct` at typical depends on the zero kick far beyond its size.

At slow the run is `signoff sim signoff/joniq.toml loop --corner slow --out build/lean-slow` with the same code (started on commit 6f48222, which adds only this note to 5dea90b). Its transistor errors again equal those of the 187eeb1 run at every edge to the five decimals written, and the model's response lies within 0.0003 UI of that run's.

| Figure | Slow, 187eeb1, full fit | Slow, 6f48222, lean fit |
|---|---|---|
| `lock` | 1 | 1 |
| `model_error_pct` (limit 20 %) | 57.38 | 58.20 |
| `model_error_up_pct`, `model_error_down_pct` | 6.41, 57.38 | 6.40, 58.20 |
| `model_error_absolute_pct` | 71.90 | 72.65 |
| β of the transistor response, +0.03 and -0.03 UI step | 0.208, 0.035 | 0.2083, 0.0351 |
| β of the model response, same steps | 0.202, 0.145 | 0.2016, 0.1457 |
| `loop_beta_rise`, `loop_beta_fall` | 0.1837, 0.1069 | 0.1837, 0.1286 |
| Zero kick at M = 16 (cycle) | -0.0019 | -0.00195 |
| `loop_pd_step_up_mv`, `loop_pd_step_dn_mv` | | 0.2710, -0.2329 |
| Tuned code, v_ctrl, `ring_gain_mhz_per_v`, `loop_offset_mhz` | | 3/1, 0.8711 V, 97.43, -0.0234 |
| `analog_power_mw`, `logic_power_mw`, `power_mw` | 5.236, 0.418, 5.654 | 5.236, 0.412, 5.648 |
| Periods, `sim_points`, `loop_cpu_s` | 51, 59,030, 943 | 51, 59,030, 1,201 |
| Injector at M = 16, tuning runs (s of analysis) | | 652, 349 |
| `sim_cpu_s`, `wall_s` | 2,527, 1,460 | 2,322, 1,882 |

The tuning ended at 11:44:26 and the injector at M = 16 at 11:49:27, so at slow the loop transient waited five minutes for it. The transient's 1,201 s of analysis against 943 s on 187eeb1 for the same 59,030 points show how much slower the shared machine ran.

At typical the lean run took 489 CPU s less than the full-fit run on 187eeb1, although its injector run at M = 16 took 205 s more analysis than then, because of the extra kick runs. Its wall time was 101 s longer. The tuning ended at 11:21:16 and the injector at 11:22:24, so the loop transient waited 68 s for it, and the machine was shared with the model bench's runs of other worktrees. At slow the lean run took 205 CPU s less, with 258 s more in the loop transient.

## Step responses

Each table gives the response (the error less the error before the step, UI) at the edges after the step, from the full-fit runs on 187eeb1. The lean run on 5dea90b has the same transistor rows at typical, and its model rows are below them.

Typical, +0.03 UI step:

| Period | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Transistor | -0.0288 | -0.0199 | -0.0149 | -0.0104 | -0.0070 | -0.0062 | -0.0040 | -0.0019 | -0.0008 | +0.0002 | +0.0008 | +0.0014 | +0.0018 |
| Model | -0.0297 | -0.0224 | -0.0166 | -0.0121 | -0.0087 | -0.0062 | -0.0043 | -0.0030 | -0.0019 | -0.0012 | -0.0003 | +0.0008 | +0.0017 |
| Model, lean run | -0.0297 | -0.0224 | -0.0166 | -0.0121 | -0.0087 | -0.0062 | -0.0043 | -0.0030 | -0.0019 | -0.0012 | -0.0006 | -0.0002 | +0.0001 |

Typical, -0.03 UI step:

| Period | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Transistor | +0.0302 | +0.0274 | +0.0261 | +0.0252 | +0.0249 | +0.0231 | +0.0208 | +0.0193 | +0.0171 | +0.0152 | +0.0129 | +0.0110 | +0.0087 |
| Model | +0.0307 | +0.0254 | +0.0210 | +0.0173 | +0.0143 | +0.0119 | +0.0100 | +0.0084 | +0.0072 | +0.0063 | +0.0055 | +0.0049 | +0.0045 |
| Model, lean run | +0.0303 | +0.0246 | +0.0198 | +0.0159 | +0.0127 | +0.0102 | +0.0082 | +0.0066 | +0.0054 | +0.0045 | +0.0037 | +0.0032 | +0.0027 |

Slow, +0.03 UI step:

| Period | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Transistor | -0.0293 | -0.0222 | -0.0178 | -0.0145 | -0.0132 | -0.0105 | -0.0079 | -0.0060 | -0.0043 | -0.0030 | -0.0017 | -0.0008 | +0.0001 | +0.0012 | +0.0017 | +0.0019 | +0.0027 |
| Model | -0.0296 | -0.0239 | -0.0192 | -0.0153 | -0.0122 | -0.0096 | -0.0076 | -0.0058 | -0.0044 | -0.0033 | -0.0023 | -0.0015 | -0.0009 | -0.0003 | +0.0001 | +0.0005 | +0.0008 |

Slow, -0.03 UI step:

| Period | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Transistor | +0.0305 | +0.0275 | +0.0271 | +0.0264 | +0.0258 | +0.0252 | +0.0246 | +0.0240 | +0.0233 | +0.0225 | +0.0217 | +0.0210 | +0.0203 | +0.0196 | +0.0191 | +0.0183 | +0.0176 |
| Model | +0.0302 | +0.0262 | +0.0225 | +0.0194 | +0.0166 | +0.0142 | +0.0122 | +0.0103 | +0.0084 | +0.0068 | +0.0054 | +0.0043 | +0.0034 | +0.0026 | +0.0019 | +0.0014 | +0.0009 |

Fast, +0.03 UI step:

| Period | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistor | -0.0291 | -0.0179 | -0.0116 | -0.0070 | -0.0061 | -0.0035 | -0.0011 | +0.0002 | +0.0004 | +0.0006 |
| Model | -0.0297 | -0.0212 | -0.0148 | -0.0102 | -0.0069 | -0.0046 | -0.0029 | -0.0011 | +0.0009 | +0.0022 |

Fast, -0.03 UI step:

| Period | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistor | +0.0301 | +0.0210 | +0.0149 | +0.0099 | +0.0072 | +0.0050 | +0.0035 | +0.0024 | +0.0020 | +0.0016 |
| Model | +0.0309 | +0.0227 | +0.0166 | +0.0123 | +0.0093 | +0.0073 | +0.0059 | +0.0049 | +0.0043 | +0.0038 |

## Where the two responses part

- After the +0.03 UI step the ring is early, and the error comes back from about -0.017 UI through zero. There the transistor loop shows β of 0.29, 0.21 and 0.37 at typical, slow and fast against the injector's 0.245, 0.184 and 0.311 at the rising crossing, and the model follows it within 8.2, 6.4 and 11.0 % of the step. At fast the transistor comes back faster than the model, which sets the fast figure.
- After the -0.03 UI step the ring is late, and the error starts at +0.043, +0.047 and +0.049 UI, because the loop already rests late by its static error. At fast the transistor still shows β of 0.30 there and the model 0.26, so they agree within 8.3 %. At typical and slow the transistor shows only 0.077 and 0.035, a third and a fifth of the injector's β, while the model gives 0.168 and 0.145. The responses part from the first period after the step, and the difference grows until late in the window, which sets `model_error_pct`.
- The model's realignment at that error is the injector's β times its asymmetry and the held I's saturation. The injector bench takes β and the shifts from kicks at ±0.015 cycle, and the model saturates the held I towards the held Q's level (0.79 V at typical). At +0.043 UI with a slope of 16.2 V/cycle that keeps about 0.8 of the linear gain, so the model cannot fall to the transistor's third. What weakens the transistor's realignment at typical and slow lies beyond the error that the injector bench kicks at, in the injector pair or the held I's path to it, and no block bench measures it yet.
- The static error adds to this. The transistor loop rests about 0.01 UI later than the model at typical and 0.019 UI later at fast, so its -0.03 UI step starts further into the weak region. At slow the model's zero kick of -0.0019 cycle puts the model's rest within 0.004 UI of the transistor's, and the down step still parts by 57 %, so the rest point is not the main cause.
- In the first period at typical and slow the transistor error hardly moves (-0.0316 to -0.0312 UI, -0.0354 to -0.0359 UI), as if the first reference edge made no realignment, while the model corrects at once. At fast it moves from -0.0236 to -0.0168 UI. That period lies before the steps and is not compared.

Up to the lean fit the model was not changed to fit these responses, and the circuits were not changed. The row stayed unmet at typical and slow, with 37.32 and 57.38 % on 187eeb1 and 42.85 and 58.20 % with the lean fit. What this pointed to was a block measurement of g at the errors that a late ring reaches after the step, carried into the model's g, and the static error of the loop itself (`loop_static_error`). Attempts 2 and 3 below take these in turn.

## Attempt 2: g measured at larger errors

The injector bench measured g only at about ±0.015 cycle from the zero of the held I, so the model's g beyond that was the held-I form, which keeps about 0.8 of the linear gain at 0.043 UI. In the loop bench the injector run at M = 16 now makes three more kick runs at the rising crossing, at -0.05, -0.03 and +0.03 cycle from the zero run's advance, beside the four kick runs of the pairs (`injector.CURVE_ERRORS`). Each run's move against the zero run is the model's g at that run's advance, the same arithmetic that gives the shifts at both signs. `injector.kick_curve` lists the five points with both kicks of the rising pair, and `lean_measured` puts them in the dict as `kick_curve` of the M = 16 entry. The model takes g as the line between those points where the error lies between the outer ones (model note, section Loop equation). The model bench runs none of the extra kicks, so its dicts and the logic bench keep the held-I form.

The runs are `JONIQ_SLOTS=/tmp/joniq-slots-agree JONIQ_CORES=2 signoff sim signoff/joniq.toml loop --corner C --out build/agree/C` for typical and slow, started side by side on commit 1cbaf24 (schematic netlists, front end not extracted). The bench imports `joniq/model.py` only when it fits the model, at the end of the run, and by then the worktree held commit c5c7da1, whose g and fit are those of 1cbaf24 with `loop_offset_hz` added and not called.

g against the error at the rising crossing (cycles, a leading ring positive, g positive where the ring is pulled back), from the M = 16 injector run in each loop bench:

| Corner | Error | -0.0519 / -0.0508 | -0.0318 / -0.0304 | -0.0170 / -0.0151 | +0.0121 / +0.0145 | +0.0251 / +0.0279 |
|---|---|---|---|---|---|---|
| Typical | g | -0.00452 | -0.00447 | -0.00390 | +0.00322 | +0.00542 |
| Slow | g | -0.00368 | -0.00349 | -0.00269 | +0.00274 | +0.00424 |

The first error of each column is typical's, the second slow's. With the ring late, g stops growing beyond about 0.02 cycle: at typical it is 0.0039 cycle at 0.017 cycle late and 0.0045 at 0.032 and 0.052 cycle late, and at slow it goes from 0.0027 to 0.0037 over 0.015 to 0.051 cycle. The held-I form with the pairs' β and asymmetry gives 0.0078 cycle at 0.043 cycle late at typical and 0.0070 at 0.047 cycle late at slow, 1.7 and 1.9 times the measurement. With the ring ahead g still rises by 0.0022 and 0.0015 cycle between the two points. This is the weak late side that the loop showed after its -0.03 UI step, now measured on the injector alone.

| Figure | Typical, lean fit, 5dea90b | Typical, attempt 2, 1cbaf24 | Slow, lean fit, 6f48222 | Slow, attempt 2, 1cbaf24 |
|---|---|---|---|---|
| `model_error_pct` (limit 20 %) | 42.85 | 37.70 | 58.20 | 28.95 |
| `model_error_up_pct`, `model_error_down_pct` | 8.14, 42.85 | 10.47, 37.70 | 6.40, 58.20 | 6.20, 28.95 |
| `model_error_absolute_pct` | 79.65 | 74.70 | 72.65 | 43.78 |
| β of the transistor response, +0.03 and -0.03 UI step | 0.2922, 0.0765 | 0.2922, 0.0765 | 0.2083, 0.0351 | 0.2083, 0.0351 |
| β of the model response, same steps | 0.2602, 0.1918 | 0.2443, 0.1543 | 0.2016, 0.1457 | 0.2014, 0.0582 |
| `loop_beta_rise`, `loop_beta_fall` | 0.2453, 0.1851 | 0.2453, 0.1851 | 0.1837, 0.1286 | 0.1837, 0.1286 |
| `loop_offset_mhz` | +0.0187 | +0.0187 | -0.0234 | -0.0234 |
| `loop_cpu_s`, `sim_cpu_s`, `wall_s` | 934, 2,263, 1,581 | 771, 1,786, 1,300 | 1,201, 2,322, 1,882 | 871, 1,906, 1,241 |

The transistor errors in `loop_responses.csv` equal those of the lean runs at every edge to the five decimals written, so the extra kick runs changed nothing in the loop. The down step now parts by 37.70 % at typical and 28.95 % at slow. The model's late ring still comes back faster than the transistor's, by about 0.002 UI a period over the first five periods at typical, and the model rests at +0.0018 UI before the step where the transistor rests at +0.0129 UI. At zero error the model's ring falls behind by the zero kick less the tuning's loop offset, 0.0007 cycle a period at typical, while the transistor loop loses about 0.003 cycle a period there (attempt 3). With g flat on the late side, what brings the ring back is g less that loss, so the figure follows the loss almost one for one. The row stays missed after attempt 2.

## Attempt 3: the loop offset from the last tuning period

Up to attempt 2 the model took its ring frequency in the loop from the tuning's `loop_offset_mhz`, which `measure.offset_per_period` gives as the mean of e[k+1] - (1 - β) e[k] over both periods of the chosen short tuning run, with the β table. The model then takes the zero kick off θ every period as well. Two things are wrong with that for the step response:

- The first period of a short run does not realign as its error says. In the chosen tuning run the errors at the three edges were +0.00048, -0.00364 and +0.00051 UI at typical and -0.00199, -0.00408 and +0.00007 UI at slow. The ring moved ahead by 0.0041 and 0.0021 UI in the first period, and fell behind by 0.0042 and 0.0041 UI in the second at about the same error. The long run shows the same in its first period (-0.0316 to -0.0312 UI at typical, section Where the two responses part). What the first edge acts on is not measured here.
- The offset of a loop run already holds the zero kick, because the window at that edge makes it, so the model counted it twice.

`Parameters.loop_offset_hz` now takes the last period alone and solves the model's own equation for Δf, with the measured g of attempt 2 and the zero kick taken off (model note, section PD path and step response). `lean_measured` writes the three errors into `ring_tuned`, and `model_response` uses that offset. The tuning itself, its `loop_offset_mhz` and the compared run are as before. The offset still comes from the loop's tuning runs, as `ring_tuned` did since the lean fit, and not from the compared run.

The runs are `JONIQ_SLOTS=/tmp/joniq-slots-agree JONIQ_CORES=2 signoff sim signoff/joniq.toml loop --corner C --out build/agree3/C` for typical and slow, started side by side on commit f20fec8 (schematic netlists, front end not extracted; the note changes since then touch no code).

| Figure | Typical, attempt 2, 1cbaf24 | Typical, attempt 3, f20fec8 | Slow, attempt 2, 1cbaf24 | Slow, attempt 3, f20fec8 |
|---|---|---|---|---|
| `model_error_pct` (limit 20 %) | 37.70 | 11.68 | 28.95 | 8.17 |
| `model_error_up_pct`, `model_error_down_pct` | 10.47, 37.70 | 7.56, 11.68 | 6.20, 28.95 | 4.59, 8.17 |
| `model_error_absolute_pct` | 74.70 | 10.43 | 43.78 | 13.69 |
| β of the transistor response, +0.03 and -0.03 UI step | 0.2922, 0.0765 | 0.2922, 0.0765 | 0.2083, 0.0351 | 0.2083, 0.0351 |
| β of the model response, same steps | 0.2443, 0.1543 | 0.2619, 0.0609 | 0.2014, 0.0582 | 0.2036, 0.0295 |
| Model's loop offset (kHz) | +18.7 | -106.2 | -23.4 | -71.1 |
| Zero kick at M = 16 (cycle) | -0.00106 | -0.00106 | -0.00195 | -0.00195 |
| Model's loss at zero error, zero kick less loop offset (cycle a period) | 0.0007 | 0.0032 | 0.0024 | 0.0034 |
| Error before the +0.03 and -0.03 UI steps, transistor (UI) | +0.0111, +0.0129 | +0.0111, +0.0129 | +0.0139, +0.0166 | +0.0139, +0.0166 |
| The same, model (UI) | +0.0016, +0.0018 | +0.0119, +0.0125 | +0.0114, +0.0122 | +0.0166, +0.0183 |
| `loop_cpu_s`, `sim_cpu_s`, `wall_s` | 771, 1,786, 1,300 | 741, 1,803, 1,233 | 871, 1,906, 1,241 | 774, 1,834, 1,079 |

The transistor errors again equal those of attempt 2 at every edge to the five decimals written. `model_agreement` is met at typical and slow, with 11.68 and 8.17 %. The model now rests where the transistor loop does, within 0.0008 UI at typical and 0.0027 UI at slow, so the static error that `loop_static_error` lists is the one that g and a loss of about 0.003 cycle a period give. The tuning's `loop_offset_mhz` (+18.7 and -23.4 kHz) is thus 125 and 48 kHz faster than the ring runs in the loop, and v_ctrl is tuned on it.

The largest differences are now late in the down step's window at typical (0.0035 UI at period 12, 11.68 %) and in the first periods of the down step at slow (0.0025 UI at period 1, 8.17 %). The offset rests on one tuning period, whose errors are read to about 1e-5 UI, so a change of 0.0001 UI in them moves the offset by 5 kHz.

Step responses of attempt 3 (the error less the error before the step, UI):

| Typical | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| +0.03 UI, transistor | -0.0288 | -0.0199 | -0.0149 | -0.0104 | -0.0070 | -0.0062 | -0.0040 | -0.0019 | -0.0008 | +0.0002 | +0.0008 | +0.0014 | +0.0018 |
| +0.03 UI, model | -0.0296 | -0.0222 | -0.0163 | -0.0119 | -0.0087 | -0.0063 | -0.0044 | -0.0029 | -0.0018 | -0.0009 | -0.0003 | +0.0002 | +0.0006 |
| -0.03 UI, transistor | +0.0302 | +0.0274 | +0.0261 | +0.0252 | +0.0249 | +0.0231 | +0.0208 | +0.0193 | +0.0171 | +0.0152 | +0.0129 | +0.0110 | +0.0087 |
| -0.03 UI, model | +0.0303 | +0.0290 | +0.0277 | +0.0264 | +0.0251 | +0.0238 | +0.0225 | +0.0212 | +0.0199 | +0.0182 | +0.0161 | +0.0141 | +0.0122 |

| Slow | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| +0.03 UI, transistor | -0.0293 | -0.0222 | -0.0178 | -0.0145 | -0.0132 | -0.0105 | -0.0079 | -0.0060 | -0.0043 | -0.0030 | -0.0017 | -0.0008 | +0.0001 | +0.0012 | +0.0017 | +0.0019 | +0.0027 |
| +0.03 UI, model | -0.0294 | -0.0236 | -0.0189 | -0.0151 | -0.0120 | -0.0095 | -0.0074 | -0.0056 | -0.0042 | -0.0031 | -0.0021 | -0.0013 | -0.0007 | -0.0000 | +0.0006 | +0.0012 | +0.0017 |
| -0.03 UI, transistor | +0.0305 | +0.0275 | +0.0271 | +0.0264 | +0.0258 | +0.0252 | +0.0246 | +0.0240 | +0.0233 | +0.0225 | +0.0217 | +0.0210 | +0.0203 | +0.0196 | +0.0191 | +0.0183 | +0.0177 |
| -0.03 UI, model | +0.0305 | +0.0300 | +0.0291 | +0.0283 | +0.0275 | +0.0268 | +0.0260 | +0.0252 | +0.0244 | +0.0237 | +0.0229 | +0.0222 | +0.0214 | +0.0207 | +0.0200 | +0.0193 | +0.0185 |

At fast the run is `JONIQ_SLOTS=/tmp/joniq-slots-agree JONIQ_CORES=2 signoff sim signoff/joniq.toml loop --corner fast --out build/agree3/fast` on commit f20fec8, alone. Its transistor errors equal those of the run on a85ec9d that gave 10.94 % at every edge to the five decimals written.

| Figure | Fast, attempt 3, f20fec8 |
|---|---|
| g at -0.0544, -0.0336, -0.0182, +0.0128 and +0.0262 cycle (cycle) | -0.01247, -0.01066, -0.00584, +0.00379, +0.00789 |
| `model_error_pct` (limit 20 %) | 7.48 |
| `model_error_up_pct`, `model_error_down_pct` | 7.48, 6.59 |
| `model_error_absolute_pct` | 30.75 |
| β of the transistor and model responses, +0.03 UI step | 0.3735, 0.3304 |
| The same, -0.03 UI step | 0.3014, 0.2686 |
| Tuning errors at the three edges of the chosen run (UI) | +0.00074, -0.00143, +0.00300 |
| Model's loop offset and the tuning's `loop_offset_mhz` (kHz) | -251.3, -51.2 |
| Zero kick at M = 16 (cycle) | +0.00102 |
| Error before the +0.03 and -0.03 UI steps, transistor and model (UI) | +0.0183 and +0.0113, +0.0189 and +0.0115 |
| `loop_cpu_s`, `sim_cpu_s`, `wall_s` | 1,616, 3,943, 2,564 |

At fast g does not flatten on the late side: it is 0.0125 cycle at 0.054 cycle late, 0.23 times the error. The row is met at fast with 7.48 %, against 10.94 % on a85ec9d. The model rests 0.007 UI earlier than the transistor loop there, so the absolute comparison still parts by 30.75 %. The machine was loaded during this run, and the loop transient took 1,616 s of analysis against 1,000 s for the same 45,546 points on a85ec9d.

`model_agreement` is met at every corner with attempts 2 and 3 (11.68, 8.17 and 7.48 % at typical, slow and fast).

What stays open:

- The first edge of a loop run does not realign as its error says, and no block run measures why.
- The injector bench itself (`signoff sim signoff/joniq.toml injector`) and the model bench make no kicks beyond ±0.015 cycle, so their dicts and the logic bench keep the held-I form, which overstates g for a ring more than about 0.02 cycle late.

## With the injector's fold in saturation

The injector was then changed so that its degeneration sets the gain at every corner (injector-beta-corners note), and β at M = 16 became 0.1778, 0.1299 and 0.1935 at typical, slow and fast. The loop bench's β table follows it, so the runs are 51, 72 and 48 periods. In `signoff run` in `.ci/run` on a clean clone of 4ca5623 (schematic, model fitted in the same bench with attempts 2 and 3):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| `lock` | 1 | 1 | 1 |
| `model_error_pct` (limit 20 %) | 6.83 | 9.47 | 5.28 |
| `model_error_up_pct`, `model_error_down_pct` | 6.83, 6.06 | 5.85, 9.47 | 5.28, 4.53 |
| `settle_ns` | 138.2 | 177.5 | 127.8 |
| Error before the +0.03 and -0.03 UI steps, transistor (UI) | +0.0148, +0.0160 | +0.0175, +0.0161 | +0.0266, +0.0267 |
| The same, model (UI) | +0.0183, +0.0186 | +0.0222, +0.0201 | +0.0186, +0.0183 |
| `power_mw` | 6.958 | 6.076 | 7.152 |

The -0.03 UI step now settles at every corner, so `settle_ns` is printed at all three.

## Cost

On 187eeb1, with every block run of the model bench, the block runs added 1,307, 1,244 and 1,572 CPU s at typical, slow and fast to the bench (`sim_cpu_s` less the tuning and loop analyses), of which the two injector runs took 821, 765 and 1,016 s and the decks and ring points the rest. The bench's wall time was 1,480 s at typical and 1,460 s at slow, within 25 minutes, because the block runs end while the loop transient runs. At fast it was 1,820 s, over the 25 minutes. Its main thread alone spent 1,755 s in five tuning runs and the loop transient, whose 1,064 s of analysis compare with 682 s for the same transient at fast 2 of the loop note, so the machine ran slower than then. The block runs there ended five minutes before the loop did. Since the bench holds two ngspice processes for most of its run, the three corners were run one after the other.

With the lean block runs the block runs added 791 and 772 CPU s at typical and slow by the same count, of which the injector at M = 16 took 607 and 652 s of analysis. At slow the bench's wall time of 1,882 s is over 25 minutes, because the loop waits for the injector and the transient itself ran slower than on 187eeb1. The bench still holds two ngspice processes until the comparators deck ends, early in the loop transient, and one from then on.

With the three extra kick runs of attempt 2 the block runs added 660 and 753 CPU s at typical and slow on 1cbaf24, and 707 and 780 s on f20fec8, by the same count, of which the three extra kicks took 163 to 194 s of analysis. Those runs held at most three ngspice processes between the two corners (`JONIQ_CORES=2`), on a machine shared with other work, and each bench's wall time stayed within 1,079 to 1,300 s. At fast on f20fec8, alone, the block runs added 1,453 CPU s (3,943 less 1,616 of loop transient and 874 of tuning), of which the three extra kicks took 445 s of analysis, and the bench's wall time was 2,564 s, over 25 minutes, on a loaded machine.
