# Model bench

`benches/model.py` is the signoff command bench `model`. At one corner it measures every block figure that the sampled loop model needs, writes them as `measured.json` in its run folder, fits `joniq.model.Parameters` to them and prints the model's figures: the bandwidth at the reset β code of every M at both crossings of I, the lock time from reset release for every M, and at slow the jitter estimate with its figure of merit. Benches share no results, so it makes every simulation that it fits itself, on the schematic netlists and the corner's header that signoff gives it. It exits with status 1 when a simulation fails or a figure is missing, after printing what it has.

## Measurements

The block runs go out as parts, each a Python process of its own, so that the CPU time of each part counts the simulators that it started. At most three ngspice processes run at once: the injector at M = 16, the injector at M = 12, and a third lane that runs the ring and then the decks one after the other.

| Part | Run | Goes into `measured.json` as |
|---|---|---|
| Injector, M = 16 and 12 at reset codes 3 and 5 | the injector bench's own method (`benches/injector.py`), one ngspice process each | `injector`: β at both crossings, window centre, common-mode charge, kick at zero held I, held slope, held zero, held limit, phase moved at both signs of the error |
| Ring | one transient of ring_core with its bias, as in the top level, 21 or 22 codes as segments of 8 ns after a settling of 5 ns (10 ns where the range changes), 18 ps steps | `ring_points`: every range at bands 0, 16 and 31 at v_ctrl 0.9 V, and v_ctrl from 0.4 to 1.4 V in steps of 0.125 V plus the table's own v_ctrl at the 800 MHz code of `benches/ring_codes.csv` |
| Pump | `benches/model_pump.sp`, the pump bench with its four pulses 40 ns apart (280 ns against 700 ns) | `pump`: PD and FD step sizes in V |
| Comparators | `benches/comparators.sp` | `schmitt`: trip points of the FD comparators, and the PD comparator's delay for the latency check |
| v_ctrl flags | `benches/vctrl_flags.sp` | `flags`: both thresholds of each flag |
| Bias settling | `benches/bias_settle.sp` | `bias_settle_s`: vbn_ring settled to 1% after en |

The decks are those of the block benches. Each is run with the corner's header and a library of the netlist's cells and the kit cells that the decks use, as signoff runs a deck, and each printed figure must be present and finite. Any ngspice error voids the part.

Two entries are stated, not measured:

- `pd_latency_periods` is 1. pd_sign is valid 1 to 1.5 ns after the reference edge, and joniq_ctrl registers it on the next edge, so its pulse lands one period after the sample that it answers. The bench states it only when the comparators run made no wrong decision and the strobe (at most 1.5 ns) plus the measured PD delay leave 2 ns before the next edge.
- `vrst_v` is 0.9 V, the v_ctrl preset at mid fine control that the logic's vrst input carries.

### Injector

The injector bench's method holds, with these changes:

- The first zero run is placed on the free-running crossings of the last tuning run, which saves the unplaced run that only read the ring's phase. Those crossings come from the coarser step of the tuning runs, so the later runs are placed on the first kick run's own crossings before its first edge, which every kick run repeats.
- The held limit is the held Q of the zero run at the window opening. The held I is then at its zero, so the Q sample-and-hold, a copy of the I one, holds its largest value.
- The phase moved by each kick of the rising-crossing pair is taken against the zero run, with the kick at zero held I added back, and scaled to the mean error of the two kicks. The model takes g at both signs from these (`shift_advance_cycles` with the ring ahead, `shift_retard_cycles` with it behind, at `kick_error_cycles`).

The bench prints every figure of the injector bench under the injector bench's names, so the injector rows can read `model.*` instead. Two faster forms of the kick runs did not hold up and were withdrawn (notes on the coarse start-up with breakpoints and on the three-edge run).

## Model figures

| Figure | Source |
|---|---|
| `bandwidth_mhz` | exact -3 dB point of β/(z - (1 - β)) at the reset code of each M from 12 to 16, at both crossings, ten values, each also printed as `bandwidth_mM_CROSSING_mhz` |
| `lock_time_us` | `joniq.cosim.cold_start` for each M from 12 to 16, seed 1, at most 1000 periods, each also printed as `lock_time_mM_us` |
| `jitter_ps`, `jitter_SOURCE_ps`, `power_mw`, `fom_db` | `estimate()` of `benches/jitter.py` at M = 16, at slow only |
| `ring_fit_residual_pct` | largest misfit of the fitted F against the ring points |
| `beta_fit_residual` | largest misfit of the fitted β against the measured β at M = 16 and 12 |
| `cpu_s_PART`, `cpu_s`, `wall_s` | CPU time of each part and of the whole bench, and its wall time |

β at M = 13 to 15 is not measured. The model interpolates it between M = 12 and 16 as 1/C in the band capacitance of each M's code, so the bandwidth of those M is a model figure resting on two measured ends. The injector sweep of every M at fast found β of 0.3245 at M = 15 and 0.3281 at M = 13 (injector note, section Every M). The interpolation gives M = 15 a β above both ends there, but M = 13 a bandwidth of 2.69 MHz, inside the row, so an interpolated M can pass where its transistors would not.

The jitter estimate runs at slow alone, where its row is stated. At typical and fast it would add about 4 CPU minutes each (jitter note), and `fom_db` is a stretch row.

## Results

Schematic netlists, `make model-parameters` on commit 36aa833, which ran `signoff sim signoff/joniq.toml model --corner CORNER --out build/model-parameters/CORNER` at typical, slow and fast in turn. The block figures are from the schematic, and bandwidth, lock time and jitter are model figures fitted to them. The machine was shared with other runs (load 7 to 8 on 8 cores), so the CPU times are high by an unknown share. The target then also counted signoff's verdict, so it ended with status 1 on the fast corner's missed row, and it wrote no `failures.txt`, which the target now reads. The test inputs in `tests/cases` were left as they were, the dicts typed in from recorded figures, and the three measured dicts of this run stay in its run folders.

The target's present commands for one corner were rerun at typical on commit c4ab55b. Every figure came out as in the table, the bench wrote an empty `failures.txt`, and the copy ended with status 0 (1,497 CPU s and 608 s of wall time). signoff itself ended with status 1 there, because `--corner typical` holds the jitter and fom rows at typical as well, where the bench makes no jitter estimate, and this is why the target does not count signoff's status.

Model figures:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Bandwidth at the reset code, M = 16, rise and fall (MHz) | 2.254, 1.635 | 1.621, 1.097 | 3.001, 2.975 |
| M = 15, interpolated | 2.277, 1.811 | 1.549, 1.081 | 3.228, 3.209 |
| M = 14, interpolated | 2.425, 2.112 | 1.679, 1.201 | 3.334, 3.325 |
| M = 13, interpolated | 2.760, 2.635 | 1.589, 1.169 | 2.688, 2.692 |
| M = 12 | 2.774, 2.911 | 1.683, 1.267 | 2.523, 2.540 |
| Lock time, M = 16, 15, 14, 13, 12 (us) | 6.37, 6.35, 7.01, 7.15, 6.35 | 7.63, 6.35, 8.17, 9.65, 8.85 | 6.81, 8.25, 6.57, 6.35, 6.37 |
| Jitter, 10 kHz to 25 MHz (ps rms) | not run | 5.789 | not run |
| Jitter by source: ring, starve bias, front end, pulse generator, PD wander, reference (ps) | | 2.945, 4.634, 0.091, 0.029, 1.536, 1.000 | |
| Power for the figure of merit (mW), figure of merit (dB) | | 5.939, -217.01 | |
| Ring fit, largest residual (%) | 0.756 | 1.388 | 0.643 |

The bandwidth row is met at typical and slow and missed at fast. There M = 16 at the rising crossing gives 3.001 MHz from β = 0.3111, just above the 0.311 that the injector rows also allow, and the interpolated M = 15 and 14 give 3.21 to 3.33 MHz. M = 15 and 14 take bands 0 and 3 at fast, less band capacitance than either measured end (bands 14 and 19), so the model's 1/C law puts their β above both. The reset β codes by M therefore do not hold the bandwidth at fast. Lock time is met at every corner, with 9.65 us at slow and M = 13 the closest to the 10 us row.

Block figures that the fit takes:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| β, M = 16, rise and fall | 0.2453, 0.1851 | 0.1837, 0.1286 | 0.3111, 0.3089 |
| β, M = 12, rise and fall | 0.2919, 0.3036 | 0.1900, 0.1469 | 0.2698, 0.2713 |
| Window centre, M = 16 and 12 (cycle) | -0.0036, -0.0210 | +0.0129, -0.0032 | -0.0257, -0.0442 |
| Common-mode charge, M = 16 and 12 (fC) | 0.443, 0.407 | 0.860, 0.079 | 0.118, 0.555 |
| Kick at zero held I, M = 16 and 12 (cycle) | -0.0011, 0.0000 | -0.0020, -0.0012 | +0.0010, +0.0012 |
| Held slope (V/cycle) and limit (V), M = 16 | 16.22, 0.792 | 13.79, 0.844 | 11.04, 0.725 |
| Held slope and limit, M = 12 | 13.03, 0.790 | 15.97, 0.843 | 9.27, 0.724 |
| Phase moved ahead and behind, M = 16 (cycle) | -0.0049, +0.0023 at 0.0145 | -0.0047, +0.0007 at 0.0148 | -0.0036, +0.0060 at 0.0155 |
| Phase moved ahead and behind, M = 12 (cycle) | -0.0034, +0.0041 at 0.0129 | -0.0041, +0.0014 at 0.0142 | -0.0018, +0.0041 at 0.0109 |
| Ring at the 800 MHz code of the table (MHz) | 799.10 | 798.75 | 799.17 |
| PD step up and down (mV) | 0.2488, -0.2404 | 0.2710, -0.2329 | 0.2209, -0.2429 |
| FD step up and down (mV) | 3.5469, -3.5446 | 3.6132, -3.6231 | 3.4002, -3.3659 |
| Schmitt trip up and down (mV) | 37.61, -37.62 | 29.57, -29.58 | 51.30, -51.31 |
| PD comparator delay (ps), wrong decisions | 400.3, 0 | 497.1, 0 | 303.9, 0 |
| High flag set and clear (V) | 1.3514, 1.2501 | 1.2845, 1.1876 | 1.4174, 1.3128 |
| Low flag set and clear (V) | 0.4447, 0.5518 | 0.4219, 0.5244 | 0.4678, 0.5790 |
| vbn_ring settled to 1% after en (ns) | 88.17 | 110.97 | 72.83 |

The pump, comparator, flag and settling figures agree with those of the detector note and the README within one unit of their last digit, the pump's shorter copy included. The injector bench itself (`signoff sim signoff/joniq.toml injector --corner typical` on 1872bfe, the schematics of this run) gave β of 0.2477 and 0.1903 at M = 16 and 0.2926 and 0.3026 at M = 12. The model bench's zero search ends on another zero run, with its held I also within 0.04 V of zero, so its pairs sit at slightly different errors, and β differs by up to 0.0024 at the rising crossing and 0.0052 at the falling one. The injector bench, which now shares this method, printed the same figures at typical on commit c4ab55b (`signoff sim signoff/joniq.toml injector --corner typical`, 1,013 CPU s of analysis and 9.2 minutes of wall time), and every injector row was met there. The window centre at slow with M = 16 still lies after the crossing, as on the pending list.

## Planted fault

`tests/faults/injector_degeneration_bypass.patch` draws a wire across RMB, the degeneration resistor of the injector's base slice, so the two source nodes of that slice are shorted and the resistors no longer set its gain. The base slice carries 7 of the 13 half units at code 3 and 7 of the 17 at code 5.

We applied it with `patch -p1` to a copy of commit 66e1687, ran `make all` there and then `signoff sim signoff/joniq.toml model --corner typical`. β rose to 0.3463 at M = 16 (rise) and 0.5321 and 0.4202 at M = 12, while M = 16 at the falling crossing fell to 0.1598. Seven of the ten bandwidth values left 1 to 3 MHz, the largest 6.357 MHz at M = 12 (rise), and the bandwidth row failed. The fault has not been run at slow or fast.

## Time

The bench is planned at 12 minutes of wall time and 25 CPU minutes a corner, slow with the jitter estimate included, because CI reruns it at three corners for a fault. These runs missed the CPU plan at slow (27.2 minutes) and fast (26.4 minutes, without the jitter estimate) and the wall-time plan at slow (15.3 minutes).

| Part (CPU s) | Typical | Slow | Fast |
|---|---|---|---|
| Injector, both M | 988 | 977 | 1182 |
| Ring | 102 | 85 | 143 |
| Pump | 62 | 45 | 53 |
| Comparators | 67 | 67 | 67 |
| v_ctrl flags | 13 | 14 | 16 |
| Bias settling | 75 | 102 | 95 |
| Fit | 0.6 | 0.7 | 0.6 |
| Cold starts, five M | 26 | 29 | 28 |
| Jitter estimate | | 313 | |
| Whole bench | 1332 | 1633 | 1584 |
| Wall time (s) | 533 | 920 | 689 |

The injector takes 60 to 75% of the CPU time. Each M runs up to four zero runs and four kick runs at 200 steps a cycle, about 60 to 80 CPU s each, and the zero search at slow with M = 16 took all four (held I of +0.542, +0.265, -0.053 and -0.004 V). The wall time at slow is the M = 16 injector lane (about 11 minutes) followed by the jitter estimate (about 5 minutes), which needs the fitted β and so cannot start before the injector ends.
