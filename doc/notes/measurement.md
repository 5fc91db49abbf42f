# Measurement package

The benches measure waveforms with the Python package `joniq` (module `joniq.measure`, numpy only). Every function checks its input and raises `MeasurementError`, a subclass of `ValueError`, on a missing file, a missing or empty signal, NaN or infinity, time that runs backwards, edges that are not strictly increasing, too few edges or samples for the window asked for, or a line it cannot parse. No function returns a zero or a default in place of a measurement. A bench should let the error end the run with a non-zero status.

## Functions

| Function | Returns | Convention |
|---|---|---|
| `read_wrdata(path, names)` | dict of arrays, `time` included | ngspice `wrdata` after `set wr_singlescale` and `set wr_vecnames`, names matched without regard to case |
| `crossings(time, value, level, direction)` | crossing times (s) | linear interpolation, direction `rise`, `fall` or `both`, a sample at the level counts as above |
| `frequency(edge_times)` | Hz | mean over consecutive edges of one direction |
| `cycles_per_period(ring_edges, reference_edges, offset=0)` | one count per reference period | ring rising edges in [t_k + offset, t_k+1 + offset) |
| `sampling_aperture(time, ring, held, clock_edges, settle=0.3 ns, span=0.3 ns, linear_fraction=0.5, minimum=3)` | s, median | where the ring passes through the value that the master holds, nearest the clock |
| `phase_errors(crossings_of_i, reference_edges, multiplier)` | one error per reference edge (UI) | nearest crossing of I of either direction, UI = mean reference period / M, positive when the ring is late |
| `drift(errors)` | UI a period | least-squares slope |
| `offset_per_period(errors, beta, within_ui=0.05)` | UI a period | mean of e[k+1] - (1 - beta) e[k] over periods that start and end within `within_ui`, negative for a fast ring |
| `lock_faults(cycle_counts, errors, multiplier, counted_from, window_ends, periods=10, tolerance_ui=0.05, drift_ui=0.005)` | list of reasons, empty in lock | see Lock below |
| `lock(...)`, same arguments | 1 or 0 | 1 when `lock_faults` finds nothing |
| `settle_time(times, errors, step_index, error_step, band, stop_index=None, samples_inside=3)` | s | see Settling below |
| `model_error_pct(transistor_response, model_response, step, periods)` | % of the step | largest difference over the first `periods` samples |
| `spur_dbc(edge_times, reference_frequency, periods=32)` | dBc | largest tone at offsets 0 < f ≤ f_ref over the last `periods` reference periods |
| `power_mw(time, supply_current, supply_voltage, start, stop)` | mW | current positive into the circuit from the supply |
| `band_overlap_pct(table, vctrl_low, vctrl_high)` | % | see Band overlap below |
| `injection_beta(shift_plus, shift_minus, error_plus, error_minus)` | beta | -(shift_plus - shift_minus) / (error_plus - error_minus) |
| `larger_magnitude(first, second)` | the signed value | the first on a tie |
| `largest_magnitude(values)` | the signed value | worst over M and crossings, the first on a tie |
| `least_margin(values, low, high)` | the value | nearest to a bound or farthest beyond one, the first on a tie |

ngspice reports the current of a supply source as negative when the source delivers power, so a bench passes `-i(vdd)` to `power_mw`. A negative or zero mean power raises an error that names the sign, so a reversed sign can never pass as a small figure.

## Lock

A run of N periods has N + 1 sampling edges. `cycle_counts[k]` counts the ring's rising crossings of I in period k, and `errors[k]` is the phase error at edge k, so `errors` holds one value more than `cycle_counts`. A run is in lock when:

- every period from `counted_from` to the end holds exactly M cycles,
- over each window of `periods` edges that ends at an entry of `window_ends` (exclusive), every error lies within ±`tolerance_ui`,
- and the least-squares slope of the error over each such window is below `drift_ui` a period in magnitude.

The loop bench counts from ⌈3/β⌉ and closes a window at each step's edge and at the run's end. A slip anywhere after the first settling, even 11 periods before the end, reads 0, as does an error that walks 0.01 UI a period from -0.045 to +0.045 UI inside the ±0.05 UI band. `lock_faults` names the period or edge of each fault, and the bench prints them.

We take the drift as a least-squares slope, not as the largest change from one period to the next, so a single period's kick does not read as a drift and a slow walk does. A first-order loop settling from a 0.03 UI step with β from 0.118 to 0.377 has a slope below 0.003 UI a period over the last 10 of its ⌈3/β⌉ periods (at least 10), inside the limit.

## Settling

`settle_time` takes the step at `step_index`, the first sample after it. The final value is the error before the step, `errors[step_index - 1]`, because a first-order loop returns to the same static error after a reference phase step. The first sample after the step must move from it by at least half of `error_step` and with its sign, or the function raises. A later reference (a positive reference step) makes the ring early against it, so the loop bench passes minus the reference step. The result is the time from the first sample after the step to the last entry into the band around the final value, interpolated between samples, and the record (to `stop_index`) must end with `samples_inside` samples within the band. A record that ends drifting away from the final value therefore raises, and so does a step that never moved the error. The first raises `NotSettled`, a kind of `MeasurementError`, so the loop bench can report a response slower than its window without failing, while a step that never moved the error still fails the bench. The band must be below half the step.

## Sampling aperture

The master of the I sample-and-hold follows the ring through its switch with a lag, so the value that it holds is the ring's voltage some time before its clock edge. `sampling_aperture` reads the held value `settle` after each clock edge, and where its magnitude is within `linear_fraction` of the held signal's largest, finds where the ring passed through that value within `span` of the edge, taking the pass nearest the edge. The median over the edges is the aperture, and it raises when fewer than `minimum` edges qualify. The loop bench adds it to the master's clock to get the sampling instants.

The lag depends on the held value. In the loop bench at typical on the schematic (`signoff sim signoff/joniq.toml loop --corner typical` on commit 575d8aa), the master sampled 126 ps before its clock in the placement run, with the error at +0.006 UI, and 113 ps before it as the median over the loop run, whose errors lay between -0.03 and -0.19 UI, so the first error read -0.040 UI and not -0.03 UI. The bench therefore places the first edge from runs with the held I near zero, where a locked loop takes its aperture, and the first error of a run that does not settle near zero can read up to about 0.01 UI away from the -0.03 UI aimed at.

## Band overlap

`band_overlap_pct` reads the ring bench's table keyed by (range, band, v_ctrl) and uses the entries at `vctrl_low` and `vctrl_high`. Within each range the bands are taken in order of their frequency at `vctrl_low`, fastest first, and each is held against the next slower one: 100 (f_high(slower) - f_low(faster)) / f_low(faster). Each range r + 1 is then held against range r: its slowest band at `vctrl_low` against the fastest of range r at `vctrl_high`. The least of these is returned. This is the rule of the ring bench's own `overlap_min`, and on 200 random tables of four ranges and 32 bands the two gave equal results. A code without both ends of the fine control, a non-positive or NaN frequency, or a table with a single code raises.

## Spur

The spur is found from the output's rising edges. The window holds the last `periods` reference periods of edges (round(periods · f_out / f_ref) of them). The time error is each edge less a line, and the phase is 2π times the time error over the output period. The spectrum uses a rectangular window over the whole reference periods, so every harmonic of the reference lies on a bin, and the spur level is 20·log10(A/2) for a phase tone of A radians.

We take the slope of the line from edges exactly one window apart, averaged over one more reference period of edges where the record has them, and not from a least-squares fit. Any error that repeats within the window leaves this slope untouched. A least-squares line takes part of a low tone with it, and in the test signals it read a 0.02 rad tone at 3.125 MHz 1.4 dB low.

The spectrum is zero-padded 16 times, so a tone between bins is read at nearly its full height and not up to 3.9 dB low. A tone on a bin reads the same either way. The cost is that a tone between bins reads up to about 0.5 dB high near the lowest bins, where its image at negative frequency adds in. Tones slower than f_ref / periods cannot be resolved in the window: 1.56 MHz with 32 periods, and 6.25 MHz with the 8 periods that the loop bench uses at slow. A loop still settling in those 8 periods adds its decay to the lowest bins.

| Test signal (800 MHz carrier unless noted) | Expected (dBc) | Read (dBc) |
|---|---|---|
| 0.02 rad at 50 MHz | -40.00 | -40.00 |
| 0.005 rad at 12.5 MHz | -52.04 | -52.04 |
| 0.02 rad at 1.5625 MHz (lowest bin) | -40.00 | -39.73 |
| 0.02 rad at 3.125 MHz | -40.00 | -39.92 |
| 0.02 rad at 4.2 MHz (between bins) | -40.00 | -40.42 |
| 0.01 rad at 25 MHz and 0.05 rad at 100 MHz | -46.02 | -45.97 |
| 0.05 rad at 100 MHz alone (outside the band) | below -60 | -70.03 |
| 0.02 rad at 50 MHz on 600 MHz | -40.00 | -40.00 |
| clean carrier, 800 and 800.4 MHz | very low | -263.9, -261.4 |

These figures come from the synthetic edge times of the pytest cases (40 reference periods of edges), not from a simulation.

## Tests

The cases in `tests/test_measure.py` use signals with known answers, tight enough to catch a factor of 2, a swapped edge or a swapped sign, and give unequal values in both orders wherever a function picks the worst. Small garbled wrdata files written for the tests are kept in `tests/cases/`. One case runs ngspice on a 100 MHz sine and reads its wrdata file back. It fails, and never skips, where ngspice is missing.

The lock cases build the record of a first-order loop (β = 0.234, 39 periods, steps of ±0.03 UI after 13 and 26 periods) and then break it: a wrong count at the first counted period, 11 periods before the end and at the end, an error beyond ±0.05 UI at the first and last edge of each window, an error walking 0.01 UI a period in each window and in both directions, slopes of ±0.0049 and ±0.0051 UI a period, and errors of 0.2 UI at edges just outside the windows, which must not count. The offset cases build first-order records with offsets of +0.004, -0.004 and 0 UI a period from first errors of 0, -0.03 and +0.02 UI and read each offset back. Halving beta must move the result by the expected amount, periods with either end beyond the limit must drop out, and empty, single, NaN or out-of-range input and a beta of zero, one or below must raise. The settling cases check the interpolated time of first-order steps at β of 0.141, 0.234 and 0.377 in both directions, a step that does not move the error, moves it the wrong way or by less than half, a drifting end and a record cut at the next step.

```
python3 -m pip install -r requirements.txt
python3 -m pytest
```

The run at commit cfbcc2e (pytest 9.2, numpy 2.4) gave 214 passed, 0 failed. We also applied 26 single-line changes to the new and changed functions, one at a time, in a copy of the module (a shifted lock window, a halved drift limit, a drift without its sign, the final value taken two samples early, a reversed or halved step check, the settle time taken from the wrong origin, a reversed aperture, the farthest pass, reversed count windows, swapped overlap ends, a code order in place of frequency order, a sign or a factor of 2 in beta, the best in place of the worst pick, an end-to-end drift), and each one failed at least one case. The earlier 21 changes to the other functions were applied the same way when those were written. For `offset_per_period` seven changes were applied the same way (1 + beta for 1 - beta, beta halved, start and end swapped, a sum for the mean, either end in the limit in place of both, the end's limit dropped, the check of beta below 1 dropped), and each failed at least one of its cases.
