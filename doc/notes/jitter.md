# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter of JONIQ is an estimate from simulated sensitivities and device noise. `benches/jitter.py` builds it at one corner on the 800 MHz code of `benches/ring_codes.csv`. It runs one transient with charge kicks, then a set of `.noise` decks at the bias points that the transient found, and shapes each source by the sampled loop in Python. Every figure below is from the schematic netlists (front end not extracted), and none of it is the jitter of a noiseless run.

The model bench calls `estimate(corner, library, workdir, parameters)`, which takes beta, the PD step, the PD latency and the held-I slope from the model's parameters. Run alone (`signoff sim signoff/joniq.toml jitter --corner slow`) it takes them from recorded figures instead: beta at the reset code for M = 16 from the injector note (the lower of the two crossings of I, because the loop may hold either), the PD pump step times the ring gain from the pump and loop benches, and the held slope and window centre from the injector note. `--beta` overrides beta.

## Kick run

The deck holds the bias cell and `ring_core` from the top level, so the ring carries the front end, the dummy sample-and-holds, the window-gate loads and the tap buffers. ck_s is held low through 50 ohm and pulse is low, so no realignment acts. The pulse generator runs beside it on tap_p1, from its own supply, with the reference through 50 ohm and the loads of its outputs: four kit inv_1 clock inputs of the sample-and-holds (the first driving a copy of its ck inverter), and an inverter on pulse and on strobe.

- 40 kicks of 1.5 fC, each a 20 ps triangle of current into p3 and out of n3, three cycles apart and a golden-ratio step further round the cycle each time. The run uses 200 steps a cycle.
- Every crossing of the four stages' differential outputs, both directions, goes into one least-squares fit: one period with a slow drift, an offset for each series, and one delay for each kick. Crossings within one cycle after a kick are left out. The shift of a kick over its charge is the sensitivity s(x), in cycles per fC, at the kick's phase x after the rising p3/n3 crossing.
- After the kicks vbn_ring is raised by 3 mV through a series source, and the change of frequency gives the ring's gain from the starve line.
- The same run gives the bias points of stage 3 at 32 phases of one cycle before the first kick, the supply power of the bias, ring core and pulse generator, and the edge time and input voltage of each gate of the sampling clock at its output's half-supply crossing.

The fit's rms residual was 5.1e-5 cycle at slow, against kicks that move the ring by up to 0.002 cycle. The bench fails when the residual exceeds a tenth of the kicks' rms shift.

A trial run outside the bench, at slow on the same netlists with kicks of 0.75 fC at the same times, gave an rms of s(x) of 7.15e-4 cycle/fC against 6.94e-4 with 1.5 fC. Single points differed by up to 3.6e-4 cycle/fC in both directions with no trend over the cycle, which is the scatter of one kick's shift at 200 steps a cycle, so the 1.5 fC kicks are taken as linear. With the 1.5 fC kicks that scatter is about 5e-5 cycle/fC rms and adds about 0.2% to the rms of s(x).

## Noise run

Each circuit sits on its own ideal sources at the bias points of the kick run, and each analysis is one `.noise` with the default solver, because KLU breaks `.noise`. Current noise is read through zero-volt holds and noiseless 1 ohm transresistances. Each ring state is a deck of its own, which also keeps every device's share of the noise, and one more deck holds the other circuits. Two ngspice processes run at a time.

| Analysis | Circuit and bias point | Output |
|---|---|---|
| state0 to state31 | one ring_stage with in, latch inputs and outputs held at stage 3's voltages at 32 phases | (i_p - i_n)/2 into the held outputs, and each device's share |
| starve | one ring_stage with both inputs high and outputs at half supply, vbn_ring ideal | foot current |
| bias | the bias cell with 2 pF on vbn_ring (about the gates it drives) | v(vbn_ring) |
| sh_master, sh_slave | sample_hold on its own bias cell, input at the I crossing voltage, ck_s low and high | master node, held output |
| injector | injector with its window open (n2 high, p3 low), outputs at the p3/n3 crossing voltage, inputs at the held common mode | (i_p - i_n)/2 |
| four clock gates | each kit inverter of the sampling clock path, input as in the kick run, output held at half supply | output current |

## Shaping

The loop is taken at the sampling instants, z = exp(j 2 pi f / f_ref), with beta at the reset code for M = 16. Phase densities are single-sided in cycles squared per hertz, and L(f) is (2 pi)^2 times that over 2. Each source is integrated from 10 kHz to 25 MHz.

- Ring. The white level of each state at 800 MHz, weighted by s(x)^2 at that state and averaged over the 32 states, times four stages, over (2 pi f)^2. A device's flicker is one slow current whose share in the outputs changes over the cycle, so for each device of the stage's inverters, latches and holds the flicker excess of its share is square-rooted, weighted by s(x) and averaged over the states before it is squared. This is the mean of the sensitivity over the cycle, taken for each device with its own weight. The plain mean of s(x) is near zero for differential kicks. Each stage's own starve units, whose share moves between the two halves, add their flicker as frequency noise instead: their relative current noise, over the stage's relative current change per volt of vbn_ring, times the ring's gain from vbn_ring, over four independent stages. The sum goes through the realignment's high pass |(z - 1)/(z - (1 - beta))|^2.
- Starve bias. The ring's gain from vbn_ring times the noise of v(vbn_ring), as frequency noise common to all stages, through the same high pass.
- Front end. The held I's noise, master (times the buffer's gain from the `.ac` at 1 MHz) and slave, sampled once a period: the part below 25 MHz as it is and the rest folded in evenly. It is referred to phase through the held slope and goes through beta/(z - (1 - beta)). The injector's current noise, averaged over the window (stage-2 to stage-3 crossing) and taken to phase by the rms of s(x) over the window, is a kick each period and goes through 1/(z - (1 - beta)). The sample-and-hold's two clock inverters are counted here, as the pulse generator's gates are below.
- Pulse generator. The reference inverter and the ck_s driver. A gate's timing error is its current noise averaged over its edge, times the edge time over its drive current at the bias point. It is a sampling error of f0 times that, through beta/(z - (1 - beta)).
- PD wander. The bang-bang path alone in Python: the error decays by (1 - beta) a period, its sign is read one period late and accumulated, and each time the sum reaches 16 the ring moves one PD step. The ring starts 0.37 of a step fast. The spectrum of the error over 32,000 periods is carried onto the offset grid bin by bin, so a tone keeps its power. This is a deterministic limit cycle with no noise in it.
- Reference. A flat 1 ps over the band at the output, an assumption about the crystal and not a simulation.

The total is the root sum of squares. `power_mw` is the supply power of the bias, ring core and pulse generator in the kick run, plus the budgets of the detector (0.2 mW), prescaler (0.4 mW) and output buffer (1.3 mW), which these runs do not simulate. `fom_db` is 10 log10((sigma / 1 s)^2 (P / 1 mW)).

## Results

`make phase-noise` on f2d887b (`signoff sim signoff/joniq.toml jitter --corner slow`, then `doc/plots/phase_noise_slow.png` from its curves), and `signoff sim signoff/joniq.toml jitter --corner typical` and `--corner fast` on the same commit. `make phase-noise` on fce15dd, whose deck differs only in names, printed the same figures at slow. Every figure is a model estimate from the noise and sensitivities of the schematic, with the front end not extracted.

| Source (ps rms, 10 kHz to 25 MHz) | Budget at slow | Slow | Typical | Fast |
|---|---|---|---|---|
| Ring, thermal and flicker, shaped by the loop | 9 | 2.809 | 2.088 | 3.588 |
| Starve bias current noise | 5 | 4.457 | 8.814 | 17.412 |
| Front end, S/H and injector noise | 4 | 0.093 | 0.086 | 0.101 |
| Pulse generator and reference buffer | 3 | 0.030 | 0.027 | 0.022 |
| PD path wander (limit cycle) | 2 | 1.763 | 1.826 | 2.577 |
| Crystal reference (assumed) | 1 | 1.000 | 1.000 | 1.000 |
| Root sum of squares (limit 15 at slow) | 11.7 | 5.646 | 9.295 | 17.992 |

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| beta used (lower crossing, injector note) | 0.1372 | 0.2318 | 0.2556 |
| PD step (kHz) | 26.4 | 41.0 | 62.3 |
| Peak of s(x) (cycle/fC) and its phase after the p3/n3 rise (cycle) | -1.349e-3 at 0.4475 | -1.338e-3 at 0.4675 | -2.244e-3 at 0.4525 |
| rms and mean of s(x) (cycle/fC) | 6.91e-4, -5.2e-5 | 6.59e-4, -2.2e-5 | 1.031e-3, -1.56e-4 |
| rms of s(x) over the injection window (cycle/fC) | 1.006e-3 | 1.065e-3 | 1.582e-3 |
| Ring gain from vbn_ring (MHz/V) | 261.2 | 795.7 | 2051.9 |
| Starve line noise as relative current at 10 kHz and 1 MHz (dB/Hz) | -128.5, -136.6 | -126.6, -135.7 | -124.7, -134.7 |
| Own starve units, relative current at 10 kHz and 1 MHz (dB/Hz) | -135.6, -151.1 | -134.2, -150.1 | -131.1, -147.5 |
| Free-running ring at 1 MHz, ring devices and starve line (dBc/Hz) | -96.8 | -89.2 | -83.0 |
| Power: bias and ring core, ring alone, pulse generator (mW) | 3.997, 2.057, 0.042 | 4.729, 2.548, 0.047 | 4.927, 2.616, 0.052 |
| power_mw with the budgets of the other blocks | 5.939 | 6.676 | 6.879 |
| fom_db (stretch row -212) | -217.23 | -212.39 | -206.52 |
| CPU s: kick run, noise runs, whole bench | 235, 12, 248 (fce15dd: 290, 13, 304) | 290, 10, 301 | 241, 16, 257 |

At slow the estimate is 5.6 ps against the 15 ps row, and each source is within its budget line. The starve line is the largest source: the bias cell's flicker on vbn_ring times the ring's gain from vbn_ring. That gain is three times larger at typical than at slow and eight times larger at fast, so typical (9.3 ps) and fast (18.0 ps) come out worse than slow, although the row is stated at slow alone. The ring's own devices give about a third of their budget. Most of it is the flicker of the inverters and latches, each weighted by the sensitivity in its own part of the cycle: the bench of ffe4379, which took that flicker through the plain mean of s(x), printed 1.721 ps for the ring line at slow. The front end and pulse generator give a few hundredths of a picosecond, because the loop passes only beta/(2 - beta) of a white sampled noise. The peak of s(x) lies 0.05 cycle before the p3/n3 crossing at slow, against 0.035 cycle and 1.05e-3 cycle/fC in the 2 fC sweep at typical of the architecture's Loop section.

The whole bench took 4.1 and 5.1 CPU minutes in the two slow runs on a machine shared with other runs, within the 8 minutes that the model bench allows it, with at most two ngspice processes at a time.

The starve line's relative current noise above depends on the stage's current change per volt of vbn_ring, which the noise run takes with the outputs at half supply. It reads 6 dB above the -134.5 dB/Hz of the bias bench, whose starve units sit near triode with 0.1 V across them. The jitter figure does not use this number. It takes the ring's own gain from vbn_ring, measured in the kick run.

## Every corner in the model bench

The model bench now estimates jitter at every corner with its own fitted beta and PD step, and own rows hold 15 ps at typical and fast (`jitter_typical`, `jitter_fast`), because a part must meet the row wherever it runs. `signoff run` in `.ci/run` on a clean clone of c0d8adf printed the figures below (model estimate, schematic, front end not extracted). The plots of typical and fast were drawn from that run's curves with `python3 benches/jitter.py --plot`.

| Source (ps rms, 10 kHz to 25 MHz) | Typical | Slow | Fast |
|---|---|---|---|
| Ring, thermal and flicker | 2.541 | 2.920 | 4.407 |
| Starve bias current noise | 10.356 | 4.605 | 20.451 |
| PD path wander | 2.211 | 1.680 | 3.371 |
| Root sum of squares, with the front end, pulse generator and reference | 10.936 | 5.793 | 21.214 |
| fom_db (stretch row -212) | -210.72 | -216.74 | -204.91 |

Fast misses its 15 ps, and the starve line makes almost all of it. The bias cell's flicker on vbn_ring is multiplied there by a ring gain from vbn_ring eight times that of slow. A starve reference that holds over temperature and cuts the line's noise below -137 dB/Hz at 10 kHz is the fix (review V1, V15 and W3). That cell is now in the design. With it, `signoff run` in `.ci/run` on a clean clone of e3f382f printed the figures below (model estimate, schematic, front end not extracted). The plots of the three corners were drawn from the curves of the model bench in `signoff sim` on 9cafe7d, which printed the same figures.

| Source (ps rms, 10 kHz to 25 MHz) | Typical | Slow | Fast |
|---|---|---|---|
| Ring, thermal and flicker | 1.812 | 1.727 | 3.949 |
| Starve bias current noise | 4.927 | 2.583 | 10.548 |
| PD path wander | 2.273 | 1.894 | 3.954 |
| Root sum of squares, with the front end, pulse generator and reference | 5.808 | 3.776 | 11.980 |
| fom_db (stretch row -212) | -215.98 | -220.22 | -209.44 |

Every corner now meets 15 ps. The starve line still makes most of the fast figure.

## Assumptions and what is left out

- The crystal reference is an assumed 1 ps line.
- Only differential kicks are made, so the ring's response to common-mode charge on a stage is not measured and common-mode noise currents are left out.
- Noise currents that reach the ring nodes from the band banks' keepers, the sample-and-hold inputs, the window-gate loads and the tap buffers are left out. Only the stage's own devices are in the ring line.
- The ring's white noise is taken at 800 MHz for every offset, and ring noise above 25 MHz is not folded into the band.
- A device's share of the noise is taken to keep its sign into (i_p - i_n)/2 over the cycle. The bias points are 1/32 cycle apart, and trial runs outside the bench on one kick run at slow gave a ring line of 2.59, 2.79 and 2.77 ps with 16, 32 and 64 states.
- Timing noise of the window edges is left out. At zero held I the window moves only the static charge of about 2 fC a window, which gives a phase kick of about 0.002 cycle (injector note), and a shift of the window by a picosecond changes that by about 1% at the slope of s(x).
- Noise on v_ctrl (10 pF, pump idle), on the reference's 50 ohm source and in the detector's PD comparator is left out.
- The sample-and-holds' clocking power is not in the kick run, where ck_s is held low, and the detector, prescaler and output buffer are at their budgets.
- The PD wander is a noiseless limit cycle. With noise the bang-bang path linearises (design review D4), and this bench runs no case with a noisy PD sign.

## Failures met

- The first noise deck aborted with "Noise input source has no AC value". Every source that a `.noise` names as its input now has `ac 1`, and the sample-and-holds have their own supply and bias cell, so the `.ac` for the buffer's gain sees only its own input.
- The spectrum plot of the first `.noise` was not named noise1, as a count of the analyses had predicted, and the deck wrote nothing. The deck now writes each spectrum after `setplot previous`, which steps back from the integrated plot that `.noise` leaves current.
- The limit cycle's tones lost most of their power when the periodogram was interpolated in log-log between grid points (0.66 ps against 1.76 ps at slow). The spectrum is now carried onto the grid as bin sums and integrated bin by bin.
- With all 32 states in one deck and each device's share kept, ngspice held 11.5 GB, and with 64 states it neared its data limit and lost analyses, because it keeps the share of every device in the deck for every analysis. Each state now has a deck of its own, and the noise runs took about 16 CPU s with no process above 240 MB.
- A trial kick run that started kicking 5 ns after enable had a fit residual of 2e-3 cycle, as large as the shifts, because the ring was still settling. Kicks now start after 20 ns.
