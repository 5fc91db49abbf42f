# Measurement package

The benches measure waveforms with the Python package `joniq` (module `joniq.measure`, numpy only). Every function checks its input and raises `MeasurementError`, a subclass of `ValueError`, on a missing file, a missing or empty signal, NaN or infinity, time that runs backwards, edges that are not strictly increasing, too few edges or samples for the window asked for, or a line it cannot parse. No function returns a zero or a default in place of a measurement. A bench should let the error end the run with a non-zero status.

## Functions

| Function | Returns | Convention |
|---|---|---|
| `read_wrdata(path, names)` | dict of arrays, `time` included | ngspice `wrdata` after `set wr_singlescale` and `set wr_vecnames`, names matched without regard to case |
| `crossings(time, value, level, direction)` | crossing times (s) | linear interpolation, direction `rise`, `fall` or `both`, a sample at the level counts as above |
| `frequency(edge_times)` | Hz | mean over consecutive edges of one direction |
| `cycles_per_period(ring_edges, reference_edges)` | one count per reference period | ring rising edges in [t_k, t_k+1) |
| `phase_errors(crossings_of_i, reference_edges, multiplier)` | one error per reference edge (UI) | nearest crossing of I of either direction, UI = mean reference period / M, positive when the ring is late |
| `lock(cycle_counts, errors, multiplier, periods=10, tolerance_ui=0.05)` | 1 or 0 | errors[k] is taken at the edge that opens period k, both lists the same length |
| `settle_time(times, errors, t_step, final, band, samples_inside=3)` | s from t_step | last entry into final ± band, interpolated, 0 if the error never leaves |
| `spur_dbc(edge_times, reference_frequency, periods=32)` | dBc | largest tone at offsets 0 < f ≤ f_ref over the last `periods` reference periods |
| `power_mw(time, supply_current, supply_voltage, start, stop)` | mW | current positive into the circuit from the supply |
| `model_error_pct(transistor_response, model_response, step, periods)` | % of the step | largest difference over the first `periods` samples |
| `larger_magnitude(first, second)` | the signed value | the first on a tie |

ngspice reports the current of a supply source as negative when the source delivers power, so a bench passes `-i(vdd)` to `power_mw`. A negative or zero mean power raises an error that names the sign, so a reversed sign can never pass as a small figure.

`settle_time` needs `samples_inside` samples within the band after the last sample outside it. A record that ends sooner raises, since the settling cannot be judged.

## Spur

The spur is found from the output's rising edges. The window holds the last `periods` reference periods of edges (round(periods · f_out / f_ref) of them). The time error is each edge less a line, and the phase is 2π times the time error over the output period. The spectrum uses a rectangular window over the whole reference periods, so every harmonic of the reference lies on a bin, and the spur level is 20·log10(A/2) for a phase tone of A radians.

We take the slope of the line from edges exactly one window apart, averaged over one more reference period of edges where the record has them, and not from a least-squares fit. Any error that repeats within the window leaves this slope untouched. A least-squares line takes part of a low tone with it, and in the test signals it read a 0.02 rad tone at 3.125 MHz 1.4 dB low.

The spectrum is zero-padded 16 times, so a tone between bins is read at nearly its full height and not up to 3.9 dB low. A tone on a bin reads the same either way. The cost is that a tone between bins reads up to about 0.5 dB high near the lowest bins, where its image at negative frequency adds in. Tones slower than f_ref / periods (1.56 MHz with 32 periods) cannot be resolved in the window.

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

```
python3 -m pip install -r requirements.txt
python3 -m pytest
```

The run here (pytest 9.2, numpy 2.4) gave 113 passed, 0 failed. We also applied 21 single-line changes, one at a time, to a scratch copy of the module (a reversed sign, a halved unit interval, swapped edge directions, a window one period off, a dropped factor of 2, a least-squares line among them), and each one failed at least one case.
