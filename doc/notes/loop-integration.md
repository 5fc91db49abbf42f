# Closing the loop

The loop bench (`benches/loop.py`, bench `loop` of `signoff/joniq.toml`) closes the whole loop on the schematic netlists at one corner, with the PD filter of `joniq_ctrl` co-simulated in Icarus through d_cosim. It runs the short form of the verification plan at M = 16: three responses of ⌈3/β⌉ periods each, the first from the start and the other two after reference phase steps of +0.03 and -0.03 UI. Fast PD periods, cold start and band search are left to the model and logic benches.

## The short run

- **Codes and v_ctrl.** Range and band for 800 MHz come from the ring's code table (`benches/ring_codes.csv`, read through `starting_codes` in `benches/loopdeck.py`). v_ctrl is then tuned in the loop deck itself, with its loads, its logic burst and its time step, in two searches that are each bounded by a count of runs (section Tuning in the loop's own conditions below). The first runs the deck with the reference held up to the first edge at 80 ns and takes the ring's frequency over the last 20 ns, by secant steps until within 1 MHz (at most five runs, with a band step where v_ctrl would leave 0.4 to 1.4 V). The second runs the deck through two periods from the first edge and takes the frequency that the ring keeps in the loop, by secant steps until within 0.1 MHz (at most four runs).
- **First edge.** The ring runs free until the first sampling instant, so the first reference edge alone sets the first error. The first edge comes shortly before 80 ns, after the ring's start-up transients (below). Each short loop run of the tuning starts on a crossing of I that is predicted from the free runs, at its own v_ctrl, and measures the error at its first edge with the held I near zero, where the master's lag is the one that the loop analysis takes (measurement note). The run that the tuning keeps gives the loop's first edge, moved 0.03 UI earlier than the ring needs, for a first error of about -0.03 UI. A run with a preset (`--preset`) skips the tuning and uses the same short runs at its own v_ctrl for the placement alone.
- **PD mode at N = 16.** `pd_filter` runs 25 periods at N = 1 after its enable and has no input to skip them. The deck clocks the filter once at 0.5 ns while its reset is low, releases the reset at 0.8 ns, enables it at 0.9 ns and clocks it through those periods with 26 more logic clock pulses between 1.1 and 11.3 ns. ck_s is still until the first reference edge, so the pump makes no step, and its reset holds v_ctrl at the preset until 2 ns before the first edge. The bench fails if the filter makes no pulse in the burst or still drives one at the first reference edge. The first reference edge then finds the filter at N = 16 with its accumulator one count from zero.
- **Steps.** The reference moves 0.03 UI later after ⌈3/β⌉ periods and back after 2⌈3/β⌉, and the run ends after 3⌈3/β⌉ periods, each stretch at least 10 periods so that no lock window reaches back past a step. β is taken from a table by corner in the bench, the injector bench's β at the reset code for M = 16 at the rising crossing of I (note Injector bench, section Results): 0.2442 at typical, 0.1860 at slow and 0.2627 at fast. The runs are therefore 39, 51 and 36 periods long.
- **Spur.** The slow corner runs at 200 steps a cycle from its first tuning run to its end, so its last 8 periods, which give the spur, need no breakpoints (section The ring's frequency depends on the time step). The spur row is at slow only, so typical and fast run at 50 steps a cycle and print no `spur_dbc`.
- **Progress.** The deck stops the transient 0.7 of a period after each reference edge, echoes the period and v_ctrl, and resumes. The bench passes those lines to its standard error as they come, with each tuning and placement run. `make demo` follows the bench's log while the run goes on, since signoff keeps a bench's messages in its log.

The lock rule and the settling rule are those of `joniq.measure` (measurement note): M cycles in every period from ⌈3/β⌉ on, and over the 10 periods before each step and at the end the error within ±0.05 UI with a drift below 0.005 UI a period. The error of every period is taken at the master's sampling instant from the nearest crossing of I, and cycles are counted in windows a quarter cycle after each instant. When the run is not in lock, the bench prints the reason for each fault to its standard error and prints only the figures below that do not need lock. In lock, a step that did not move the error by half its size with its sign, or a response that does not end within 20 % of the step around the error before the step, stops the bench with a non-zero status.

| Figure | Printed | Meaning |
|---|---|---|
| `lock` | always | 1 or 0 by the lock rule |
| `settle_ns` | in lock | the slower of the two steps, into ±20 % of the step around the error before it |
| `spur_dbc` | in lock, at slow | largest tone within 50 MHz of the carrier, from `out` over the last 8 periods |
| `analog_power_mw` | in lock | mean supply power over the last 10 periods, at the 800 MHz code, without the logic |
| `logic_power_mw`, `power_mw` | in lock | the synthesised joniq_ctrl's power from `benches/logic_power.py`, and the sum with `analog_power_mw` |
| `model_error_pct` | in lock | the larger of `model_error_up_pct` and `model_error_down_pct`, the model's agreement with the two step responses (loop model-agreement note) |
| `model_error_absolute_pct`, `response_beta_*`, `model_beta_*` | in lock | the same comparison without taking off the error before each step, and the β that each response shows |
| `loop_beta_rise`, `loop_beta_fall`, `loop_held_slope_v_per_cycle`, `loop_pd_step_up_mv`, `loop_pd_step_dn_mv` | when measured | the injector at M = 16 and the pump, from the block runs beside the loop |
| `first_error_ui` | always | error at the first sampling instant |
| `beta_table` | always | β that set the run's length |
| `range_code`, `band_code`, `tuned_vctrl_v`, `ring_gain_mhz_per_v` | always | the tuned preset and the fine-control gain |
| `free_mhz` | after tuning | the ring's frequency over the 20 ns before the first edge, in the tuning run that was kept |
| `loop_offset_mhz` | after tuning | the frequency that the ring keeps in the loop, less 800 MHz, in the tuning run that was kept |
| `tuning_runs` | after tuning | free runs and short loop runs of the tuning |
| `periods`, `sim_points`, `loop_cpu_s` | always | the loop transient's periods, time points and analysis CPU seconds |
| `points_per_cycle` | always | time points a ring cycle from the first edge to the end |
| `spur_points_per_cycle`, `spur_max_step_ps` | at slow | time points a ring cycle and the largest step over the spur periods |
| `sim_cpu_s` | always | CPU seconds of every ngspice run of the bench (tuning, block runs and loop) and of the logic's power script |
| `wall_s` | always | the bench's wall time |

## Tuning in the loop's own conditions

The ring does not run at the same frequency in the loop as in any other deck, so v_ctrl is tuned in the loop deck itself. Three effects decide how. The figures are from `make loop-steps` (bench `loop_steps`: the loop deck up to its first edge with the reference held, at each corner's 800 MHz code from the ring's code table, schematic), on commit cea3510 before the ring's band-bank keepers were merged and on commit 563b075 after.

- The ring's frequency moves after en_ring. Before the keepers it rose from 762.23 MHz (20 to 40 ns) to 763.54 MHz (380 to 400 ns) at typical and from 765.73 to 768.35 MHz at slow, and still rose by 0.135 and 0.28 MHz over the last 100 ns. With the keepers it falls by a few hundred kilohertz in the first tens of nanoseconds and then holds: 799.91, 799.62 and 799.60 MHz over the windows at 20, 80 and 380 ns at typical, and 800.55, 800.38 and 800.35 MHz at slow. Every window from 60 ns on at typical and from 40 ns on at slow is within 0.1 MHz of the last. The same bench at the three corners on commit 3ca4259, after the front end's stack-node keeper was merged, gave the same at typical and slow to within 0.03 MHz, and at fast 800.46 MHz at 20 ns, 800.13 MHz at 380 ns and every window from 40 ns on within 0.1 MHz of the last (`signoff sim signoff/joniq.toml loop_steps --corner typical,slow,fast -j 3`).
- The code table's codes are near the target in the loop deck once the table is made on the same ring (799.69 MHz at typical and 799.05 MHz at slow at T/50 on 563b075). Before, the table was 4 to 5 % slow in the loop deck (762.5 and 765.1 MHz on cea3510), because it predated the front end's window-gate loads. The free-run search below can move v_ctrl by up to 0.3 V a run and step the band, so it covers both.
- The frequency depends on the time step (next section).

The bench places its first edge shortly before 80 ns (`RING_SETTLE` in `benches/loop.py`), after the start-up transient, and measures every tuning run over the 20 ns before it. The first search runs the deck with the reference held to 80 ns and tunes the ring's frequency over that window, by secant steps until within 1 MHz (at most five runs). The second runs the deck through two periods from the first edge, with the reference, the sample-and-holds, the injector and the logic all switching as in the loop and with the first error near zero. Each period that starts and ends within 0.06 UI gives e[k+1] - (1 - β) e[k], the error that the ring gains in a period with the held I at zero (`offset_per_period` in the measurement package), so the frequency that the ring keeps in the loop is (M - offset) f_ref. Near zero error the result hardly depends on β, since β enters multiplied by the error. The second search takes secant steps on that frequency until within 0.1 MHz (at most four runs), and the bench prints the result as `loop_offset_mhz`. The first edge of each of these runs is predicted from the free runs' crossings of I at its own v_ctrl (a crossing three cycles before 80 ns moves almost linearly with v_ctrl), and the delay from the edge to the sampling instant is taken from the run before, so each run also places the loop's first edge.

## The ring's frequency depends on the time step

The same `make loop-steps` runs hold the ring at its 800 MHz code with four step controls and take its frequency from 40 to 70 ns (commit 563b075, schematic).

| Step control | Typical (MHz) | Points a cycle | Slow (MHz) | Points a cycle |
|---|---|---|---|---|
| largest step T/50 | 799.69 | 80 | 799.05 | 72 |
| largest step T/100 | 800.53 | 112 | 800.04 | 109 |
| largest step T/200 | 800.84 | 206 | 800.42 | 206 |
| largest step T/50, a breakpoint every T/120 | 800.96 | 506 | 800.53 | 505 |

The frequency converges as the square of the step, as the trapezoidal rule's phase error does. With a breakpoint every T/120 every step is below T/200, and the ring runs 1.27 MHz faster than at T/50 at typical and 1.48 MHz faster at slow. The runs on commit cea3510 gave the same picture (1.10 and 1.38 MHz).

The spur at slow comes from the last 8 periods at 200 steps a cycle, in the same run. With the rest of the run at T/50, the ring would speed up by about 1.5 MHz (0.030 UI a period) at the start of those periods, beyond the 0.5 MHz that the realignment holds near β = 0.2, and the last lock window would fail. A run that reads the spur must therefore stay at T/200 from its tuning to its end, where T/200 is 0.11 to 0.12 MHz below the converged frequency and the spur periods need no breakpoints. At slow that run is too long for signoff: slow 1 below, at T/200 throughout, spent 942 s of analysis on its tuning and about 43 s a period on its loop, and passed the bench's 45-minute limit at period 41 of 51, against the 45 minutes that CI has for everything.

We therefore split it. The loop bench in `signoff run` runs every corner at T/50 and prints no spur, so the `spur` row stays open with its reason on `signoff/pending`. The same bench with `--spur` (`make loop-spur`, bench `loop_spur` with a 120-minute limit) runs the slow corner at T/200 throughout and takes `spur_dbc` from its last 8 periods. Its recorded runs are in the table of attempts below.

## 200 steps a cycle without a restart

A PWL source with a corner every g bounds the time step, but ngspice cuts the first step after each breakpoint to a tenth of the smaller of the gap and the step before it, and then lets it double. Each gap therefore takes about four steps, and the largest is about half the gap. A corner every T/200 would take about 880 time points a cycle, far more than the spur needs. A corner every T/120 keeps every step at or below T/200 (about 530 points a cycle in the table above). The short bench no longer uses the breakpoints, because its spur run is at T/200 throughout. The 99-period `make loop-long` still forces its 32 spur periods this way at typical and fast. At slow it runs at T/200 like the short bench, but its band search (`tune` in `benches/loopdeck.py`) still runs at T/50.

## Loop attempts on the ring with band-bank keepers and the front end with its stack-node keeper

Each attempt is `signoff sim signoff/joniq.toml loop --corner C --out build/loop-attempts/C-N` on the commit named, schematic, front end not extracted. All runs shared the machine with other work, so their CPU seconds read high against the earlier runs.

| Attempt | Commit | Tuning: runs, v_ctrl, free, in the loop | Lock | Errors (UI): first, before step 1, before step 2, end | Drift over the last 10 periods (UI a period) | Periods, points, loop CPU s, bench CPU s |
|---|---|---|---|---|---|---|
| typical 1 | 6633f7c | 5 runs, range 3, band 16, 0.8890 V, 800.05 MHz free, 800.003 MHz in the loop | rule met, bench failed on settling | -0.0315, +0.0123, +0.0141, +0.0230 | -0.0018 | 39, 52,245, 824, about 1,430 (sum of the analyses) |
| typical 2 | b96f371 | 4 runs, range 3, band 16, 0.8890 V, 800.06 MHz free, 800.011 MHz in the loop | rule met, bench failed on settling | -0.0317, +0.0111, +0.0125, +0.0200 | -0.0020 | 39, 52,224, 870, 1,422 |
| slow 1 | 6633f7c | 5 runs, range 3, band 1, 0.8575 V, 799.991 MHz in the loop | not measured: the bench passed its 45-minute limit at period 41 of 51 | none printed | none | 51 planned, the 5 tuning runs took 942 s of analysis, no cost printed |
| fast 1 | 3ca4259 | 5 runs, range 2, band 14, 0.8828 V, 799.34 MHz free, 799.914 MHz in the loop | 1 | -0.0223, +0.0218, +0.0218, +0.0199 | -0.0012 | 36, 53,597, 1,017, 1,701 |
| typical 3 | c5cec8a | 4 runs, range 3, band 16, 0.8891 V, 800.06 MHz free, 800.019 MHz in the loop | 1 | -0.0316, +0.0111, +0.0129, +0.0216 | -0.0020 | 39, 52,214, 790, 1,233 |
| slow 2 | c5cec8a, T/50 | 4 runs, range 3, band 1, 0.8711 V, 800.11 MHz free, 799.977 MHz in the loop | 1 | -0.0354, +0.0139, +0.0166, +0.0343 | -0.0007 | 51, 59,030, 840, 1,214 |
| fast 2 | c5cec8a | 5 runs, range 2, band 14, 0.8829 V, 799.39 MHz free, 799.949 MHz in the loop | 1 | -0.0236, +0.0183, +0.0189, +0.0206 | -0.0020 | 30, 45,546, 682, 1,292 |
| slow spur 1 | c5cec8a, `make loop-spur`, T/200 | 4 runs, range 3, band 1, 0.8573 V, 800.14 MHz free, 799.972 MHz in the loop | 1 | -0.0344, +0.0136, +0.0158, +0.0341 | -0.0006 | 51, 177,481, 1,576, 2,258 |
| typical 4 | 187eeb1, with the model bench's block runs | 4 runs, range 3, band 16, 0.8891 V, 800.06 MHz free, 800.019 MHz in the loop | 1 | -0.0316, +0.0111, +0.0129, +0.0202 | -0.0020 | 39, 52,214, 981, 2,752 |
| slow 3 | 187eeb1, the same | 4 runs, range 3, band 1, 0.8711 V, 800.11 MHz free, 799.977 MHz in the loop | 1 | -0.0354, +0.0139, +0.0166, +0.0333 | -0.0007 | 51, 59,030, 943, 2,527 |
| fast 3 | 187eeb1, the same | 5 runs, range 2, band 14, 0.8829 V, 799.39 MHz free, 799.949 MHz in the loop | 1 | -0.0236, +0.0183, +0.0189, +0.0204 | -0.0020 | 30, 45,546, 1,064, 3,327 |

Typical 1 held 16 cycles in every period, and the errors stayed within ±0.05 UI with drifts of +0.0026, +0.0013 and -0.0018 UI a period over the three lock windows, so the lock rule was met. The first error of -0.0315 UI came in with a time constant of about four periods, as β = 0.24 gives, but the error did not stop at zero. It went on to +0.012 UI by the first step and kept creeping late by about 0.0006 UI a period to +0.014 UI before the second, as if the ring ran about 0.15 MHz slower than the tuning found and slowed further as the run went on. The tuning's short loop runs span 78 to 118 ns, so an effect that builds up over hundreds of nanoseconds with the reference running escapes them. The +0.03 UI step moved the error by -0.028 UI, and it came back with β of about 0.27. The -0.03 UI step moved it by +0.031 UI to +0.045 UI, and from there it came back only 0.003 UI in the first period and about 0.001 to 0.002 UI a period after, an effective β of 0.03 to 0.10. The realignment is therefore much weaker for a late ring at +0.03 to +0.045 UI than for an early one at -0.016 UI, which points at the held I or the injector's transfer leaving its linear range on that side, or at a zero of the realignment that is not at zero error. The response had not come within 0.006 UI of its value before the step by the end of the run, so `settle_ns` could not be measured and the bench failed. That bench stopped on the settling failure before it printed any figure. Since commit b96f371 it prints the other figures first and then fails.

Typical 2, on the bench that prints its figures before failing, repeated typical 1 to within 0.003 UI and printed lock 1 and `analog_power_mw` 6.088, and failed on the same settling.

Typical 3, slow 2 and fast 2 are the bench as `signoff run` now runs it: every corner at T/50, β from the injector bench on 9ea9e30 (0.2477, 0.1842 and 0.3098, so 39, 51 and 30 periods), and a step response that has not settled by the end of its window reported as such without failing the bench. All three hold lock. Typical and slow show the pattern of typical 1: the error comes in from about -0.03 UI, overshoots to a static +0.011 to +0.017 UI that creeps later by about 0.0005 UI a period, and after the -0.03 UI step it comes back only 0.001 to 0.003 UI a period from +0.043 and +0.047 UI, so neither gives `settle_ns`. They printed `analog_power_mw` 6.088 and 5.236. Fast 2 repeats fast 1: `settle_ns` 90.82 and `analog_power_mw` 6.413. The three ran side by side with the spur run on the shared machine.

Typical 4, slow 3 and fast 3 are the bench with the model bench's block runs beside the loop and the model's step responses, one corner at a time on a loaded machine (loop model-agreement note). Their loops repeat typical 3, slow 2 and fast 2 to within 0.0015 UI, and their bench CPU seconds include about 1,250 to 1,570 s of block runs. They printed `model_error_pct` 37.32, 57.38 and 11.03 and `power_mw` 6.506, 5.654 and 6.831.

Slow spur 1 is `make loop-spur` on the same commit: the slow run at T/200 from its tuning to its end, 201 points a cycle over the spur periods with a largest step of 6.25 ps. It held lock with the errors of slow 2 to within 0.002 UI, so the finer step moved nothing but the cost, and printed `spur_dbc` -47.72 against the -32 dBc row (schematic, front end not extracted) and `analog_power_mw` 5.232. It took 2,258 CPU s, 1,576 of them in the loop, which is too long to sit beside the rest of CI's 45 minutes.

Fast 1 locked and printed every figure: `lock` 1, `settle_ns` 92.46, `analog_power_mw` 6.414 and `loop_offset_mhz` -0.086. It showed the same pattern as typical. The error came in from -0.022 UI and went on to a static +0.022 UI, the +0.03 UI step took it to -0.008 UI and back within five periods, and the -0.03 UI step took it to +0.051 UI, from where it came back with an effective β of about 0.3 at first and 0.05 later, but within 0.006 UI of its value before the step by the end.

Slow 1 was stopped by signoff when the bench passed the 45 minutes that `signoff/joniq.toml` allows it, at period 41 of 51, with four other runs of the bench and other work sharing the machine. Its five tuning runs took 942 s of analysis at T/200, and its loop reached period 41 after 28 minutes of wall time, so the slow bench needs well over the 25 CPU minutes a corner. The slow corner has no lock figure and no spur.

What the attempts show:

- The tuning now finds v_ctrl to within 0.1 MHz of 800 MHz in the loop at every corner, in four or five runs. In the loop the error still settles at +0.012 to +0.022 UI rather than at zero, a ring about 0.15 to 0.3 MHz slower than the short tuning runs found, and creeps later over hundreds of nanoseconds with the reference running. The free-running ring with the reference held does not drift after 60 ns (above), so the cause is in what the reference drives: the sample-and-holds, the injector's steering or its held-I dependent charge outside the window. It has not been separated.
- The realignment is weak for a late ring beyond about +0.03 UI, so a -0.03 UI step from a static +0.012 to +0.022 UI error settles slowly. At typical it missed the settling rule, and at fast it passed it.
- At slow a run at T/200 throughout is too long for the budget: 51 periods at β = 0.184, with its tuning runs at T/200. The sign-off run therefore stays at T/50 and holds lock there (slow 2), and the spur run is `make loop-spur`.
- "The slow corner has no lock figure" in slow 1 is superseded by slow 2.


## Runs of the short bench before the window cut (superseded)

The figures of this section come from the former front end and ring and from tuning with the reference held, and are superseded by the attempts above. The short bench had then been run at typical only. The table is from `signoff sim signoff/joniq.toml loop --corner typical` on commit 575d8aa (schematic, front end not extracted). Slow and fast have not been run with it.

| Figure | Typical |
|---|---|
| `lock` | 0 |
| `settle_ns`, `analog_power_mw` | not printed, no lock |
| `first_error_ui` | -0.040 |
| tuned preset | range 2, band 22, v_ctrl 0.9017 V, 799.985 MHz running free |
| `ring_gain_mhz_per_v` | 176.0 |
| `periods`, `sim_points` | 39, 49,982 |
| `loop_cpu_s`, `sim_cpu_s` | 643, 736 (three tuning runs, one placement run and the loop) |

Every period held 16 cycles, but the error did not settle. From -0.040 UI it came in to -0.028 UI by period 4 and then walked early, 0.001 to 0.004 UI a period, to -0.048 UI before the first step. The +0.03 UI step took it to -0.082 UI, from where it walked on to -0.130 UI before the second step, came back to -0.104 UI and walked to -0.185 UI at the end, 0.005 to 0.007 UI a period. The PD path pumped down once every 16 periods, as N = 16 asks, and moved v_ctrl by 0.5 mV over the run, about 0.1 MHz. The same bench on commit 91aaa8f, before the reference edges got their midpoint corners, printed the same to within 0.002 UI (49,733 points, 890 s of analysis). The error walks as if the ring ran at least 0.25 MHz (0.005 UI a period) faster in the loop than in its tuning run, and the realignment does not hold that offset once the error passes about -0.03 UI, where the held I leaves its linear range. The former bench reached lock at typical only because its 25 fast PD periods had pulled v_ctrl down 5 mV first (below). Under the present rule the typical loop does not hold lock, and the rows `lock_typical` and `lock_corners` fail. The fixes lie in the front end (the common-mode charge of design review L2 and the injection window of L1 and L16) and not in the bench.

## Long runs

These are make targets whose results are recorded here when they are run. Each goes through `signoff sim` with its own bench entry, which no row reads.

| Target | Run | Cost |
|---|---|---|
| `make loop-long CORNER=typical` | the former 99-period run: band search from the preset, first edge at 5 ns, PD mode after 16 periods with its 25 periods at N = 1, steps after 42 and 54 periods, and the last 32 periods with the step bounded for the spur, judged by the same lock rule from period 42 | run once at typical on a54dce1 (schematic): lock 0, 355,500 time points, 3,814 CPU s of loop analysis, 3,670 CPU s in all. The band search tuned range 3, band 16, 0.8870 V (800.02 MHz). The error passed 0.05 UI at period 32 during the PD pull-in and returned, and period 78 held 17 cycles. In the 32 spur periods, with a breakpoint every T/120 at typical, the error ran early by 0.020 UI a period to -0.22 UI, the ring's 1 MHz shift at the finer step (section on the time step) |
| `make loop-hold CORNER=typical CROSSING=rising` (or `falling`) | the short start at the chosen crossing of I with the ring tuned 0.5 MHz fast, then 200 periods with no step, printing `slips` (design review D2) | not run |
| `make swaps` | the short run at typical on the behavioural blocks, then with the transistor cells swapped in one at a time, judged by the loop bench's own analysis | not run as a whole; its first row (every cell behavioural) was run once while the script was written, and locked |

## The PD filter stayed unknown from time zero

The first short run enabled the PD filter at 1 ns and released its reset at 0.6 ns, before any clock edge. rst_n was low from time zero, so Icarus saw no falling edge on it, and the registers of `pd_filter` stayed unknown until a clock edge found the reset low. None did, so the filter never pulsed, through the burst or after it, and the loop ran with its PD path open (`signoff sim signoff/joniq.toml loop --corner typical` on commit ef1b85f, lock 0). The former bench had reference edges from 5 ns and its reset until 50 ns, so it never met this. The burst now starts with one clock pulse while rst_n is low, and the bench fails when the filter makes no pulse in its burst or still drives a pulse at the first reference edge. A short deck of the filter alone (not kept) showed the same: with reset released at 0.5, 5 or 10 ns and the first clock at 15 ns it never pulsed, and with reset released at 20 ns it did. In silicon the reset is asynchronous and needs no edge. The unknown state comes from starting the co-simulation with rst_n already low.

## PD direction was reversed

The first PD filter pumped up when pd_sign XOR q_sign was 1. With I = p0 - n0 and Q = p2 - n2 lagging I by a quarter cycle, a late ring at the rising crossing of I holds I below zero with Q below zero, so pd_sign and q_sign are both 0 and the loop must pump up. The behavioural loop with the filter in d_cosim ran away slowly (v_ctrl rising while the error grew more negative, in a behavioural run before the fix whose folder is not kept). The filter now pumps up when pd_sign equals q_sign, and the same behavioural run settles with v_ctrl falling from its 0.3 MHz fast preset.

## Phase measured at the pad read the buffer delay

The phase error was first taken against the reference at the pad. The sampling edge is ck_s, a buffer delay later, so a loop holding I at zero at the sample read about -0.05 UI against the pad. The error is now taken against ck_s, which is where the loop samples. A static offset from the pad to the ring's crossing is a property of the clock generator, not of the loop.

## Ring in the symmetric state

From an operating point with en low, stage 0 sat at p0 = 0.28 V and n0 = 0.20 V, because the two pull-down devices of the disabled stage joined out_p and out_n through the shared tail. When en rose, every stage stayed at p = n and the ring never started (design review D6). The ring now splits the head and tail switches per half, and holds p0 = 1.8 V and n0 = 0 V at the operating point.

## Bias enabled with the ring

With one enable for both, the loop deck had to start from rest, and vbn took about 80 ns to settle under the sample-and-hold tails and the pump. The top level now has `en_bias` and `en_ring`, as the start-up sequence enables the bias first. The deck starts from the operating point with the bias settled and raises `en_ring` at 2 ns.

## Ring load switched by the sampling clock

The sample-and-hold input connected its 5 fF capacitor to the ring node only while ck_s was low. The ring ran 6.6 % faster in the high half, so a ring tuned to 800.0 MHz with the reference held made 17 to 18 cycles a period in the loop and slipped every period (a loop run whose folder is not kept). The sample-and-hold now has a twin gate and capacitor that load the node in the other half.

## Beta of opposite sign at the two crossings

The pulse generator opens the injection window on a rising edge of its ring tap, so the window sits at the same ring phase in both lock states of the differential ring. Those states differ by half a ring cycle against the reference, so the held I changes sign between them while the impulse sensitivity of the injected stage does not, and beta changed sign with them. The transistor loop showed it at typical: with the injector as wired the realignment held at the falling crossing of I and ran away from the rising one, and with the injector outputs swapped it was the other way round (two loop runs whose folders are not kept). The injector bench gave +0.314 at the rising crossing and -0.308 at the falling one.

A window opening on either tap edge would flip with the held I, but which edge comes first after the settling delay moves with corner and M, so beta would flip wherever the delay crossed a tap edge. The front end instead lets the held Q choose the injector's polarity: Q is near its negative peak at the rising crossing of I and near its positive peak at the falling one, and a small comparator on hq feeds the held I to the injector straight or crossed.

## Co-simulation time reversals

ngspice sometimes rejects an analog step just after a logic event that Icarus has already taken, and the Icarus interface then prints "time reversal". These are retries within a few tens of picoseconds of a reference edge. The filter registers its inputs on that edge, so the retried event carries the same value. The loop bench accepts reversals under 50 ps and treats any other error line as a failed run.

## A crossing on the edge of the count window

The bench first counted the ring's rising crossings of I in each reference period, from one sampling instant to the next. A loop locked at the rising crossing holds that crossing at the sampling instant, so a few picoseconds either way moved it into the period before or after, and a locked loop read 15 or 17 cycles. Runs A and B of the loop bench at typical (preset range 2, band 22, v_ctrl 0.898 V; B with the PD path open) read 17 where their error passed through zero (+0.008 UI and +0.001 UI). The count now opens each window a quarter cycle after the sampling instant, where no crossing sits in either lock state. Recounted, runs A and B hold 16 in every period, and the slow run C still shows its one real slip.

## The ring runs faster in the loop than in its tuning run

This section describes the former front end, whose injector left its nodes floating between windows. The bench now tunes in the loop itself (above).

In the loop the ring runs faster than in the tuning run, where the reference is held (about 0.75 MHz at typical in an earlier loop run whose folder is not kept). What part of this comes from the injector's charge at zero held I and what part from the switching of the sample-and-holds has not been separated. The realignment holds this as a static error: in run A (typical, rising crossing of I) the master's held I settled at +0.81 V and the PD path then brought it to +0.35 V over 20 periods by pumping v_ctrl down 3.2 mV. The error against the loop's own sampling instant was -0.024 UI at the end of run A (lock 1, 53,486 time points, 1,256 CPU s).

The realignment can only hold a small offset, because the ring's differential I is close to linear only about 0.05 UI either side of its crossing (the ring waveform of run B at typical) and the held I saturates beyond, so the largest correction is about beta times 0.05 UI a period. At slow the loop settled at the falling crossing of I, where beta is lowest (run C: range 3, band 6, v_ctrl 0.941 V, 1.71 V, 100 C). The error came in from -0.14 to -0.02 UI in six periods, then walked off by 0.006 to 0.011 UI a period and slipped one cycle at period 37. The PD path pumped the right way (down, for an early ring) on each of its fast periods, but its 26 steps of about 16 kHz at slow (0.24 mV at 65 MHz/V) moved the ring only 0.4 MHz. Lock at slow and fast stays in signoff/pending; the fixes to try are an injector and sample-and-holds that leave the ring's frequency unchanged, a wider linear range of the held I, or a preset that the FD path leaves closer to the loop's own frequency.

## PD mode during the phase pull-in (superseded)

The figures of this section come from the former 99-period bench, judged by its former rule (M cycles and the error within ±0.05 UI over the last 10 periods only). That bench is now `make loop-long`, and its figures are superseded by the short run above. The lock reported here at typical does not hold under the present rule.

The loop bench first enabled the PD filter with the pump's release at 100 ns, five periods into the run. At typical (run T: `signoff sim signoff/joniq.toml loop --corner typical` on commit 782b4e8, preset range 2, band 22, v_ctrl 0.8985 V) the phase started +0.23 UI late and took about 15 periods to pull in, and for those periods the PD path pumped up, away from the ring's in-loop offset, so most of its 25 fast periods were spent the wrong way. The held I then rested at about +1.2 V, near saturation; the +0.03 UI step pushed it to +1.5 V, and from there the error walked from -0.09 to -0.17 UI over 45 periods while the PD path at N = 16 pumped down once every 16 periods. The bench printed lock 0, settle_ns 131.9, spur_dbc -30.53 (at typical), analog_power_mw 5.62, with 105,556 time points and 2,789 CPU s.

The start-up sequence enters PD mode only after 16 periods with no quadrant change, when the phase has pulled in. The bench now does the same: the run starts where FD mode leaves the loop, the PD filter is enabled 16 periods in, and the ±0.03 UI steps come after its 25 periods at N = 1.

With PD mode 16 periods in, the loop bench in the local `.ci/run` of commit 52f9d41 (`signoff run`, tuned at typical to range 2, band 22, v_ctrl 0.8985 V, 99 periods) locked at typical: 16 cycles in each of its 98 periods, the error pulled in from +0.24 UI, in its fast periods the PD path first pumped v_ctrl up to 0.8996 V while the phase finished pulling in and then down to 0.8947 V, and over the last 10 periods the error stayed within -0.0052 to -0.0023 UI. It printed lock 1, settle_ns 117.76, spur_dbc -32.95 (at typical), analog_power_mw 5.633, 117,385 time points and 2,855 CPU s. At slow the same bench did not hold lock: the error ran through half a cycle about every 11 periods and 4 of its 98 periods held 17 cycles.
At fast (tuned to range 1, band 8, v_ctrl 0.892 V, 228 MHz/V) the error ran through half a cycle about every 11 periods from the start, 4 of 98 periods held 17 cycles, and the run took 126,521 time points and 3,225 s of analysis. Both corners stay on signoff/pending under lock_corners.
