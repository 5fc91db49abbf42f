# Injector beta bench

`benches/injector.py` measures beta at the reset code on the schematic netlists of bias, ring, frontend and pulse_gen, with the loads of the top level (dummy sample-and-holds on p1/n1 and p3/n3, an inv_2 tap on every other ring output, kit inverters standing in for the detector's comparator inputs, and the top level's wire loads). It reads `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_VDD` and `SIGNOFF_CORNER`, works in `SIGNOFF_DIR`, and exits with status 1 on any failed simulation or missing measurement.

## Method

For M = 16 (code 3) and M = 12 (code 5), at the same time in two ngspice processes:

1. The ring runs free with the reference low, from the range and band in the bench's table. vctrl is moved by secant steps, at most 6 runs, until the frequency of I is within 0.5 MHz of M times 50 MHz.
2. A first reference period during start-up (2 ns) brings the held outputs to their working level, so the slave does not start from 0 V.
3. A single reference edge is then placed at a chosen phase lead of the ring over the rising crossing of I. The phase lead at which the held I is zero at the start of the pulse is found by bracketing and secant steps, at most 9 runs.
4. Two runs place the edge 0.02 cycle either side of that zero. In each, the crossings of I over the 10 cycles before the edge are fitted with a line, and the shift is the mean lead of crossings 4 to 11 after the pulse over that line, in cycles.
5. beta = -(shift(+e) - shift(-e)) / (2e), with e the phase lead actually applied, taken from the fit. The held I slope is the difference of the two held values over 2e.

Every run uses 200 steps a ring cycle. The bench prints `beta_m16`, `held_slope_v_per_cycle` and `beta_m12`. `--falling` measures M = 16 at the falling crossing of I instead, as a polarity check.

## Results

All from the schematic netlists. Typical is tt, 1.8 V, 27 C. The slow and fast runs use the kit's ss and ff models with the high and low resistor and capacitor corners at 1.71 V, 100 C and 1.89 V, -40 C.

| Figure | Corner | Value | Run |
|---|---|---|---|
| beta_m16 (reset code 3) | typical | 0.246 | `work/frontend/run_tt` |
| held_slope_v_per_cycle | typical | 17.7 V/cycle | `work/frontend/run_tt` |
| beta_m12 (reset code 5) | typical | 0.188 | `work/frontend/run_tt` |
| beta_m16 at the falling crossing of I | typical | 0.141 | `work/frontend/run_tt_fall` (`--falling`) |
| held I slope at the falling crossing | typical | -15.8 V/cycle | `work/frontend/run_tt_fall` (`--falling`) |

The typical run took 1509 s of wall time and 2747 s of CPU time with both multipliers side by side.

beta_m16 is 0.006 above the 0.22 to 0.24 that we aim for at typical. The slice resistors went from 225 to 240 um between `work/frontend/run_tt_r225` and `work/frontend/run_tt`, and the shift difference stayed at 0.0098 cycle in both, so beta does not follow the resistor at these lengths. Something other than the degenerated slices sets the charge. We suspect the charge that the cascode source nodes, left at a held-I dependent voltage between pulses, share with the ring node when the cascodes turn on. This has not been checked.

Both crossings of I now correct the error, but the falling crossing gives about 0.57 of the rising one. There the pulse opens about 1.8 ns after the reference edge instead of 2.45 ns, and the held I at the start of the pulse is still about 10% short of its value 5 ns later (-0.304 V against -0.338 V). This accounts for only part of the difference, and the rest has not been traced.

beta at slow for M = 12 and at fast for M = 16 (design review D9) has not been run. The bench's ring codes for the slow and fast corners are first guesses, not values from the ring bench, so the bench will fail its tuning search there until they are replaced.

## Slow and fast

`signoff sim signoff/joniq.toml injector` at slow and at fast on commit 52f9d41, rising crossing of I, reset codes: slow 0.399 at M = 16 and 0.359 at M = 12, fast 0.212 at M = 16 and -0.166 at M = 12 (held I slope 16.1 V a cycle at slow and 11.9 V a cycle at fast, M = 16). The M = 16 runs start from the codes that the loop bench tuned in the whole top level (range 3, band 6 at slow; range 1, band 8 at fast). The first slow run started M = 12 at range 1, band 28 and stopped: no v_ctrl up to 1.5 V reached 600 MHz (460, 484 and 503 MHz at 0.9, 1.2 and 1.5 V); the second started at range 1, band 4.

Two findings stay open (design review D9 in signoff/pending). At fast with M = 12 beta is negative, so the realignment would push the error away. The cause has not been looked at; one candidate is where the injection window, which opens on the first tap edge after the slave settles, falls on the injected stage's sensitivity at 600 MHz and fast. At slow both figures are above the 0.311 that the bandwidth row allows, so the reset codes need to change with the corner or the pulse needs less current at slow.
