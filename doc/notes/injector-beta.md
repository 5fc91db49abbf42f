# Injector bench

`benches/injector.py` measures, for the reset code of each multiplier, the realignment beta at both crossings of I, the centre of the injection window against the p3/n3 crossing, and the common-mode charge that the injector puts on p3 and n3 in one window. It runs on the schematic netlists of bias, ring, frontend and pulse_gen under `signoff sim signoff/joniq.toml injector`, which supplies `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_VDD` and `SIGNOFF_CORNER`. It exits with status 1 on a failed simulation or a missing measurement, after printing the figures of any multiplier that did finish.

## Deck

- ring_core, taken from `design/joniq.spice`, so the ring carries the front end, the dummy sample-and-holds, the window-gate loads and the tap buffers that it carries in the top level;
- the bias cell, and the pulse generator on tap_p1 as in the top level;
- the reference through 50 ohm, kit inverters on the four held outputs in place of the detector's comparator inputs, and the top level's wire loads on ck_s, pulse, strobe and vbn.

The ring codes come from `benches/ring_codes.csv` (the ring's table for the corner and M times 50 MHz); the bench then tunes v_ctrl itself.

## Method

M = 16 and M = 12 run side by side, one ngspice process each; `--multipliers` or `INJECTOR_MULTIPLIERS` picks others from 12 to 16, with reset codes 3 (M = 15, 16), 4 (M = 13, 14) and 5 (M = 12).

1. Tuning. The ring runs free at 50 steps a cycle with one reference edge after 18 ns, whose ck_s edge gives the clock delay. v_ctrl moves by secant steps within 0.4 to 1.4 V, at most six runs a band, until the frequency of I is within 0.4 MHz of the target.
2. Zero search. Each run has a first reference period and a kick period, both placed at the same advance of the ring over the reference edge, so the slaves start the kick from a held value like the one at lock. The advance at which the held I at the window opening is within 0.04 V of zero is found by secant steps, at most five runs.
3. Pairs. Two kicks 0.015 cycle either side of that zero, first at the rising crossing of I and then, half a cycle on, at the falling one. The advance difference is the difference of the edge times less the lag between the two runs' crossings of I before the kick, and the shift is the change of that lag after the kick, both from each crossing paired with the nearest crossing of the other run. beta = -(shift difference) / (advance difference). Kick runs use 200 steps a cycle.
4. Window centre, from the zero run: the window opens halfway between win rising and win_b falling through half supply and closes halfway between win falling and win_b rising. The centre is the mean of the two, less the nearest p3/n3 crossing, in cycles, negative before the crossing.
5. Common-mode charge, from the zero run: the currents of the ring's zero-volt ties Vinj_p and Vinj_n, integrated over the ring cycle that holds the window (from the p3/n3 crossing before it to the one after it) less the cycle before, so the ring's own swing on the switches' junctions cancels. cm_charge is the magnitude of their mean, static_charge half their difference.

6. Kick at zero held I: static_charge times the ring's sensitivity to differential charge, which each pair gives as its shift difference over the difference of the two kicks' charge in the window's cycle (the mean of the two crossings). This is the phase step that the injector alone gives the ring every period at lock.
7. Held-I dependent charge outside the window: the difference of the two kicks' differential current over the window's ring cycle, integrated outside the window's half-supply edges widened by 0.02 cycle each side, the larger of the two crossings.

beta comes from `measure.injection_beta`, with both lags taken against the early kick. The worst figures over the multipliers run come from `measure.least_margin` (against 0.118 to 0.311 for beta and -0.06 to 0 cycle for the centre) and `measure.largest_magnitude`.

| Figure | Meaning |
|---|---|
| `beta_mM_rise`, `beta_mM_fall` | beta at the reset code, each crossing of I |
| `centre_mM_cycles` | window centre less the p3/n3 crossing |
| `cm_charge_mM_fc` | magnitude of the common-mode charge a window, held I near zero |
| `zero_kick_mM_cycles` | phase kick of the differential charge at zero held I (6) |
| `injection_centroid_mM_cycles` | centroid of the held-I dependent current within 0.3 cycle of the crossing |
| `static_charge_mM_fc` | differential charge a window at zero held I |
| `outside_charge_mM_fc` | held-I dependent charge outside the window, for kicks 0.03 cycle apart (7) |
| `held_zero_mM_v`, `held_slope_mM_v_per_cycle` | held I at the zero run, and its slope |
| `window_width_mM_cycles` | window width between its half-supply edges |
| `beta_least_margin`, `centre_least_margin_cycles` | worst beta and centre over the multipliers run |
| `cm_charge_largest_fc`, `zero_kick_largest_cycles` | largest common-mode charge and zero kick over the multipliers run |
| `cpu_s` | ngspice analysis time of all runs |

`INJECTOR_WORKERS` sets how many multipliers run side by side (one ngspice process each, 2 unless set). The helpers `crossing_line`, `lead_over`, `phase_difference`, `window_centre` and `cycle_charge` are bench-local; they belong in `joniq.measure` once another bench needs them.

## Results

### M = 16 and 12

`INJECTOR_WORKERS=1 signoff sim signoff/joniq.toml injector --corner typical,slow,fast -j 3` on the schematics and bench of commit 27d3fb7 printed the following. All figures are from the schematic.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| beta_m16_rise | 0.2442 | 0.1860 | 0.2627 |
| beta_m16_fall | 0.2318 | 0.1372 | 0.2556 |
| beta_m12_rise | 0.2934 | 0.1806 | 0.2713 |
| beta_m12_fall | 0.3003 | 0.1439 | 0.2733 |
| centre_m16_cycles | -0.0041 | +0.0129 (misses 0) | -0.0287 |
| centre_m12_cycles | -0.0199 | -0.0027 | -0.0464 |
| cm_charge_m16_fc | 0.424 | 0.861 | 0.136 |
| cm_charge_m12_fc | 0.270 | 0.198 | 0.606 |
| zero_kick_m16_cycles | -0.0016 | -0.0020 | +0.0012 |
| zero_kick_m12_cycles | +0.0001 | -0.0008 | +0.0025 |
| static_charge_m16_fc | -1.418 | -2.000 | 0.792 |
| static_charge_m12_fc | 0.096 | -0.975 | 2.017 |
| outside_charge_m16_fc | -1.044 | -0.791 | -0.866 |
| outside_charge_m12_fc | -1.076 | -0.819 | -0.615 |
| injection_centroid_m16_cycles | 0.0086 | 0.0334 | -0.0337 |
| injection_centroid_m12_cycles | -0.0195 | 0.0085 | -0.0576 |
| window_width_m16_cycles | 0.1329 | 0.1361 | 0.1270 |
| window_width_m12_cycles | 0.1305 | 0.1334 | 0.1302 |
| held_slope_m16_v_per_cycle | 15.57 | 14.00 | 10.02 |
| held_slope_m12_v_per_cycle | 13.66 | 16.75 | 9.25 |
| cpu_s | 665 | 663 | 768 |

beta at the reset code has the same sign at both crossings of I and lies within 0.118 to 0.311 at every corner, and the common-mode charge stays below 1 fC. The window centre misses its bound at slow with M = 16 (window-centre note). The kick at zero held I is within 0.002 cycle except at fast with M = 12 (0.0025 cycle), and it is above the 0.5 degree (0.0014 cycle) that the spur budget allows each kick at typical and slow with M = 16 and at fast with M = 12. A held-I dependent charge of about -0.6 to -1.1 fC, for kicks 0.03 cycle apart, still reaches the ring outside the window's edges widened by 0.02 cycle. It may flow while the switches are partly on beyond the window's half-supply points, or be charge that the outputs carry when the switches open and close. The bench does not tell these apart, and the steering is not yet clean.

### Every M

`INJECTOR_WORKERS=3 make injector-sweep` ran the bench for M = 16 to 12 at each corner on the schematics and bench of commit 27d3fb7 (three ngspice processes at a time). Every figure it printed is below, failures too. All are from the schematic, and the M = 16 and M = 12 figures agree exactly with the run above.

The columns are the bench's figures without the `_mM` part: centre, zero kick, centroid and width in cycles, charges in fC, held zero in V and held slope in V/cycle. A failed multiplier printed nothing, and because the bench then exits with 1, signoff reported every row of that corner as not measured.

Typical (exit 0):

| M | beta rise | beta fall | centre | cm charge | zero kick | centroid | static charge | outside charge | held zero | held slope | width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 0.2442 | 0.2318 | -0.0041 | 0.424 | -0.0016 | 0.0086 | -1.418 | -1.044 | 0.021 | 15.57 | 0.1329 |
| 15 | 0.2433 | 0.2235 | -0.0072 | 0.269 | -0.0004 | 0.0035 | -0.430 | -1.089 | 0.008 | 15.82 | 0.1323 |
| 14 | 0.2535 | 0.2659 | -0.0127 | 0.059 | 0.0001 | -0.0066 | 0.084 | -0.993 | 0.011 | 13.35 | 0.1309 |
| 13 | 0.2803 | 0.2877 | -0.0163 | 0.214 | -0.0002 | -0.0136 | -0.172 | -1.009 | 0.020 | 13.06 | 0.1308 |
| 12 | 0.2934 | 0.3003 | -0.0199 | 0.270 | 0.0001 | -0.0195 | 0.096 | -1.076 | 0.009 | 13.66 | 0.1305 |

beta_least_margin = 0.3003, centre_least_margin_cycles = -0.0041, cm_charge_largest_fc = 0.424, zero_kick_largest_cycles = -0.0016, cpu_s = 1752.

Slow (exit 1):

| M | beta rise | beta fall | centre | cm charge | zero kick | centroid | static charge | outside charge | held zero | held slope | width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 0.1860 | 0.1372 | 0.0129 | 0.861 | -0.0020 | 0.0334 | -2.000 | -0.791 | 0.001 | 14.00 | 0.1361 |
| 15 | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed |
| 14 | 0.1635 | 0.1239 | 0.0056 | 0.570 | -0.0012 | 0.0231 | -1.487 | -0.755 | -0.012 | 16.42 | 0.1354 |
| 13 | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed |
| 12 | 0.1806 | 0.1439 | -0.0027 | 0.198 | -0.0008 | 0.0085 | -0.975 | -0.819 | -0.008 | 16.75 | 0.1334 |

beta_least_margin = 0.1239, centre_least_margin_cycles = 0.0129, cm_charge_largest_fc = 0.861, zero_kick_largest_cycles = -0.0020, cpu_s = 1032, over the three multipliers that finished.

Fast (exit 1):

| M | beta rise | beta fall | centre | cm charge | zero kick | centroid | static charge | outside charge | held zero | held slope | width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 0.2627 | 0.2556 | -0.0287 | 0.136 | 0.0012 | -0.0337 | 0.792 | -0.866 | 0.001 | 10.02 | 0.1270 |
| 15 | 0.3245 | 0.3166 | -0.0319 | 0.098 | 0.0015 | -0.0382 | 0.816 | -0.823 | -0.005 | 9.87 | 0.1278 |
| 14 | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed |
| 13 | 0.3281 | 0.3244 | -0.0386 | 0.103 | 0.0015 | -0.0439 | 0.965 | -0.839 | 0.012 | 9.60 | 0.1290 |
| 12 | 0.2713 | 0.2733 | -0.0464 | 0.606 | 0.0025 | -0.0576 | 2.017 | -0.615 | 0.025 | 9.25 | 0.1302 |

beta_least_margin = 0.3281, centre_least_margin_cycles = -0.0464, cm_charge_largest_fc = 0.606, zero_kick_largest_cycles = 0.0025, cpu_s = 1484, over the four multipliers that finished.

The three failures are the bench's own tuning, not the design. With four secant runs the ring ended 0.46 MHz short of 750 MHz at slow with M = 15 (749.52 MHz at 1.221 V on band 10), 0.46 MHz short of 650 MHz at slow with M = 13 (649.54 MHz at 1.372 V on band 19) and 0.53 MHz short of 700 MHz at fast with M = 14 (699.47 MHz at 1.051 V on band 13), against a tolerance of 0.4 MHz. Commit 463022f allows six runs a band.

The three failed multipliers were then run alone on the schematics and bench of commit 463022f, `INJECTOR_MULTIPLIERS=15,13 INJECTOR_WORKERS=2 signoff sim signoff/joniq.toml injector --corner slow` (cpu_s 657) and `INJECTOR_MULTIPLIERS=14 INJECTOR_WORKERS=1 signoff sim signoff/joniq.toml injector --corner fast` (cpu_s 349). The schematics are those of 27d3fb7. Both exit with 1 because the rows of M = 16 and 12 get no value in such a run.

| Corner, M | beta rise | beta fall | centre | cm charge | zero kick | centroid | static charge | outside charge | held zero | held slope | width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow, 15 | 0.1830 | 0.1176 | 0.0094 | 0.774 | -0.0017 | 0.0277 | -1.816 | -0.818 | -0.012 | 14.29 | 0.1360 |
| slow, 13 | 0.1673 | 0.1165 | 0.0019 | 0.567 | -0.0011 | 0.0170 | -1.516 | -0.805 | 0.030 | 16.10 | 0.1348 |
| fast, 14 | 0.2648 | 0.2601 | -0.0345 | 0.028 | 0.0027 | -0.0380 | 1.999 | -0.857 | -0.037 | 9.79 | 0.1275 |

Over every M and corner, three things miss their bounds:

- beta at the reset code is above 0.311 at fast with M = 15 (0.3245 and 0.3166) and M = 13 (0.3281 and 0.3244), and below 0.118 at slow with M = 15 and M = 13 at the falling crossing (0.1176 and 0.1165). The reset codes by M (3 for M = 15 and 16, 4 for M = 13 and 14, 5 for M = 12) do not hold beta inside its bound at every M and corner, although M = 16 and 12 are inside it.
- The window centre is after the crossing at slow with M = 16 (+0.0129), 15 (+0.0094), 14 (+0.0056) and 13 (+0.0019). It moves by 0.042 to 0.044 cycle from slow to fast at M = 16 and 12 (window-centre note).
- The kick at zero held I reaches 0.0025 to 0.0027 cycle at fast with M = 12 and 14.

These runs predate the band bank's keepers and the code table of c184a46. The injector's fold was later resized so that the resistors set its gain, and the figures of the resized injector are in the injector beta corners note.
