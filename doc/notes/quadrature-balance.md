# Quadrature balance of the ring's loads

In ring_core, stage 1 carries the same load as stage 3. Q is read at stage 2 and I at stage 0, so Q follows I by the delays of stages 1 and 2, and the next I follows Q by those of stages 3 and 0. A load on one output slows its own stage and the input edge of the next one. On stage 1 both delays fall between I and Q, and on stage 3 both fall between Q and the next I, so equal loads on stages 1 and 3 cancel. A load on stage 0 or 2 slows one delay on each side and hardly moves the error.

Stage 3 carries the injector's output, so stage 1 carries `injector_dummy` and 6 fF of wire beside the dummy sample-and-hold. The dummy holds a copy of the injector's four steering switches (nfet and pfet, W=0.84 L=0.15 on each output) with their gates off and their far ends on the rails, because the far side of a real switch is behind an off channel between windows. The wire is the injector's estimated route, 2 fF in the front end and 4 fF in ring_core. The injector, the sample-and-holds and the ring stages are unchanged.

## Loads on each output

Every output carries its stage's drivers and latch, the next stage's inputs, a band bank, 2 fF of ring wire, a kit inv_2 tap, one sample-and-hold input and one window-gate input. Before the change they differed as follows.

| Output | Sample-and-hold input | Window-gate input | Front-end wire | ring_core wire | Other |
|---|---|---|---|---|---|
| p0, n0 | the front end's I | window_load | 2 fF | | stage 0's enable heads, inside the ring |
| p1, n1 | dummy | window_load | | | tap_p1 into pulse_gen |
| p2 | the front end's Q | window_load | 2 fF | | |
| n2 | the front end's Q | the window's opening gate | 2 fF | | |
| p3 | dummy | the window's closing inverter (p3 into p3b) | 2 fF | 4 fF | injector switches (off between windows), tap_p3 into out_buffer |
| n3 | dummy | window_load | 2 fF | 4 fF | injector switches (off between windows), tap_n3 into the prescaler |

The top level hangs nothing on the ring outputs themselves, only the three blocks on their taps.

## Share of each load

The ring load bench (`benches/ring_loads.py`) runs ring_core with its bias at the code table's 600 and 800 MHz codes, untrimmed, and adds one load in each run. It prints the change of the quadrature error and of the frequency against the bare core. A second copy of a load on its own outputs gives that load's share, and the route's share is taken as three times that of 2 fF. For the window's closing inverter, p3b is held at vdd, so that p3 sees its gates without the swinging output, and the share is that change with its sign reversed.

With 2 fF on both outputs of one stage, the bench shows the mechanism above. Each figure is at the code that sets the corner's quad_error_deg (600 MHz at typical and fast, 800 MHz at slow), from `signoff sim signoff/joniq.toml ring_loads --corner typical,slow,fast` on 56e4e4b (schematic).

| 2 fF on both outputs of | Typical (deg) | Slow (deg) | Fast (deg) | Frequency (%) |
|---|---|---|---|---|
| stage 0 | -0.09 | -0.06 | -0.09 | -0.48, -0.57, -0.48 |
| stage 1 | +0.64 | +0.52 | +0.74 | -0.67, -0.58, -0.68 |
| stage 2 | +0.05 | +0.04 | +0.06 | -0.49, -0.55, -0.49 |
| stage 3 | -0.57 | -0.48 | -0.66 | -0.69, -0.58, -0.70 |

The shares in the same run add up to the error as follows.

| Load | Typical (deg) | Slow (deg) | Fast (deg) |
|---|---|---|---|
| Injector's route, 6 fF on p3 and n3 | -1.72 | -1.44 | -1.97 |
| Injector's switches on p3 and n3 | -0.30 | -0.28 | -0.31 |
| Closing inverter on p3 in place of bare gates | -0.16 | -0.13 | -0.20 |
| Front end's 2 fF on stages 0 and 2 | -0.04 | -0.02 | -0.02 |
| Rest, by difference | -0.29 | -0.06 | -0.44 |
| Error of the bare core | -2.51 | -1.92 | -2.96 |
| Top-level blocks on the taps (not in ring_iq) | -0.01 | +0.01 | -0.01 |

The rest holds stage 0's heads, which the note on stage 0's hold puts at about -0.3 deg, and what the linear sum leaves out. The injector's route and switches on stage 3, with nothing like them on stage 1, make 77 to 90 % of the error.

## Fix and results

The dummy and its wire on stage 1 moved the error by +2.22, +1.84 and +2.50 deg in the same run (the bench's `injector_dummy_stage1`), a little more than the route and switches take on stage 3, because stage 1 is slightly more sensitive. We kept stages 0 and 2 as they are. Giving them the dummy and 4 fF as well would make every output alike. By the 2 fF figures above it would hardly move the error, and by the same run's figures it would cost about 3 % more frequency.

| Corner | Before (deg) | After (deg) |
|---|---|---|
| typical | -2.51 | -0.28 |
| slow | -1.92 | -0.13 |
| fast | -2.96 | -0.46 |
| fast, 100 C, 1.71 V, the fast corner's codes | -1.93 | -0.21 |
| slow, -40 C, the slow corner's codes | about -2.5 | -0.27 |

The corner rows are quad_error_deg of ring_iq, the larger of its 600 and 800 MHz rings, from `signoff sim signoff/joniq.toml ring_iq --corner typical,slow,fast --samples 0` on 1cec76e before (the circuit of 4ca5623, whose CI run gave the same figures) and on bf04049 after (schematic). After the change the two rings read -0.28 and -0.08 deg at typical, -0.13 and -0.08 at slow and -0.46 and -0.33 at fast.

ring_iq cannot serve either crossing. At slow and -40 C the slow codes run at 348 and 500 MHz, 42 and 38 % under their targets, and ring_iq's trim runs miss their crossings and stop with ngspice errors. At fast, 100 C and 1.71 V ring_iq takes the slow corner's codes, because it tells the corners apart by their supply, and its rings ran 58 % fast (61 % before the change). Those runs were `signoff sim signoff/joniq.toml ring_iq --samples 0` with `--corner slow --at temp=-40` on bf04049 and with `--corner fast --at temp=100 --at vdd=1.71` on 56e4e4b and bf04049.

The crossing rows therefore come from the base runs of the ring load bench at each corner's own codes, untrimmed, with the larger of its two rings. The runs were `signoff sim signoff/joniq.toml ring_loads --corner fast --at temp=100 --at vdd=1.71` on 56e4e4b (before, rings at 857 and 998 MHz) and bf04049 (after, rings at 841 and 979 MHz), and `signoff sim signoff/joniq.toml ring_loads --corner slow --at temp=-40` on 4bd03a7 (after, schematic). The bench needed 36 ns for the slow rings at -40 C, so there is no run before the change at that crossing. In the same run a second dummy on stage 1 moved the error by +2.17 and +2.49 deg, so before the change it was about -2.5 deg there. ring_iq_search, which searches its own codes at a vctrl of 0.9 V, gave -2.13 deg on 56e4e4b and -0.27 deg on bf04049 at fast, 100 C and 1.71 V, and stopped with ngspice errors at slow and -40 C on bf04049.

## Frequency and power

The dummy slows the ring at every code, mostly through its 6 fF of wire, and we could not keep the frequency at a code within 1 % of what it was. The first four rows below come from the base runs of the ring load bench on 56e4e4b and bf04049 at the table's codes, untrimmed, and the last three from the ring_iq runs of the results table (schematic).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| 800 MHz code, before and after (MHz) | 800.53, 784.01 | 800.00, 783.63 | 800.46, 772.80 |
| Shift at the 800 MHz code (%) | -2.06 | -2.05 | -3.46 |
| Shift at the 600 MHz code (%) | -2.41 | -1.77 | -2.43 |
| Ring supply at the 800 MHz code, before and after (mW) | 2.549, 2.545 | 2.058, 2.056 | 2.615, 2.613 |
| ring_iq's vctrl trim to 800 MHz, before and after (mV) | 4.6, 103.6 | 17.5, 196.9 | 4.4, 99.3 |
| ring_iq's frequency_error_pct, before and after (%) | +0.16, +0.16 | +0.21, +0.07 | +0.22, +0.23 |
| Ring supply at 800 MHz after the trim, before and after (mW) | 2.55, 2.60 | 2.06, 2.10 | 2.62, 2.70 |

At a code the ring draws the same power, and at 800 MHz it needs 1.8 to 3.1 % more, because the slower ring is trimmed up to its target. The code table of bf04049 predated the dummy, so there ring_iq's trim carried the shift, and at slow the 800 MHz ring needed 197 mV of its 300 mV bound, to which mismatch adds up to about 140 mV (ring note). The table of 1aeed3c was searched with the dummy in place.

Most of the cost is the route. By the 2 fF runs, every 2 fF of route taken off stages 1 and 3 together gives back 1.2 to 1.9 % of frequency and leaves the quadrature as it is, so a front end drawn with the injector beside stage 3 can shorten both routes together.

## Mismatch at fast

`make iq-mismatch` (CORNER=fast) on 4bd03a7 ran ring_iq's 30 mismatch samples and its nominal run at fast, three at a time (schematic). The circuit and ring_iq are those of bf04049.

| Figure | Value |
|---|---|
| quad_error_deg, mean of 30 samples | -0.55 deg |
| Standard deviation | 0.50 deg |
| Mean - 3 sigma, mean + 3 sigma (`iq_error_mismatch` at fast) | -2.05, +0.95 deg |
| Samples, least and greatest | -1.35, +0.63 deg |
| vctrl trim to 800 MHz, least and greatest | 24, 224 mV |
| frequency_error_pct, greatest | +0.68 % |

The row holds at fast with 1.95 deg of margin. The run took about 1,740 CPU s.
