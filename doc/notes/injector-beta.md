# Injector bench

`benches/injector.py` measures, for the reset code of each multiplier, the realignment beta at both crossings of I, the centre of the injection window against the p3/n3 crossing, and the common-mode charge that the injector puts on p3 and n3 in one window. It runs on the schematic netlists of bias, ring, frontend and pulse_gen under `signoff sim signoff/joniq.toml injector`, which supplies `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_VDD` and `SIGNOFF_CORNER`. It exits with status 1 on a failed simulation or a missing measurement, after printing the figures of any multiplier that did finish.

## Deck

- ring_core, taken from `design/joniq.spice`, so the ring carries the front end, the dummy sample-and-holds, the window-gate loads and the tap buffers that it carries in the top level;
- the bias cell, and the pulse generator on tap_p1 as in the top level;
- the reference through 50 ohm, kit inverters on the four held outputs in place of the detector's comparator inputs, and the top level's wire loads on ck_s, pulse, strobe and vbn.

The ring codes come from `benches/ring_codes.csv` (the ring's table for the corner and M times 50 MHz); the bench then tunes v_ctrl itself.

## Method

M = 16 and M = 12 run side by side, one ngspice process each; `--multipliers` or `INJECTOR_MULTIPLIERS` picks others from 12 to 16, with reset codes 3 (M = 15, 16), 4 (M = 13, 14) and 5 (M = 12).

1. Tuning. The ring runs free at 50 steps a cycle with one reference edge after 18 ns, whose ck_s edge gives the clock delay. v_ctrl moves by secant steps within 0.4 to 1.4 V, at most four runs, until the frequency of I is within 0.4 MHz of the target.
2. Zero search. Each run has a lead-in reference period and a kick period, both placed at the same lead of the ring over the reference edge, so the slaves start the kick from a held value like the one at lock. The lead at which the held I at the window opening is within 0.04 V of zero is found by secant steps, at most five runs.
3. Pairs. Two kicks 0.015 cycle either side of that zero, first at the rising crossing of I and then, half a cycle on, at the falling one. The lead difference is the difference of the edge times less the lag between the two runs' crossings of I before the kick, and the shift is the change of that lag after the kick, both from each crossing paired with the nearest crossing of the other run. beta = -(shift difference) / (lead difference). Kick runs use 200 steps a cycle.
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

@RESULTS@
