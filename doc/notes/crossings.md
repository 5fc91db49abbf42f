# Blocks at the crossings of supply, temperature and passives

The three corners of the sign-off run pair the slow process with 100 C and the fast one with -40 C. `make crossings` runs each block's shortest bench once at five more points:

| Point | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow and cold | ss | 1.71 V | -40 C | high |
| slow and cold, high supply | ss | 1.89 V | -40 C | high |
| fast and hot, low supply | ff | 1.71 V | 100 C | low |
| slow, low passives | ss | 1.71 V | 100 C | low |
| fast, high passives | ff | 1.89 V | -40 C | high |

The passive points are corners of `benches/crossings.toml`, and the others are the sign-off corners moved with `--at`. Every figure below is from the schematic netlists. The runs were made in three parts, because the design changed while they ran:

- every bench except the injector and ring_iq: `python3 benches/crossings.py build/crossings --runs 2 --benches ...` on 1558d6d, whose circuit is that of 9cafe7d;
- the injector and ring_iq at the first three points: the same with `--benches injector,ring_iq` on 9cafe7d, which holds the code table with the range bits tried at band 27;
- the comparators again at every point with the bench's 20 ps step: the same with `--benches comparators` on c4928f5.

## Results

| Bench, figure | Slow and cold | Slow and cold, 1.89 V | Fast and hot, 1.71 V | Slow, low passives | Fast, high passives |
|---|---|---|---|---|---|
| bias_settle: vbn_ring settled to 1 % (ns) | 150.43 | 131.48 | 78.58 | 80.13 | 124.73 |
| bias_noise: starve current noise at 10 kHz (dB/Hz) | -136.69 | -136.81 | -139.70 | -139.77 | -136.45 |
| bias_noise: starve current (uA) | 216.4 | 217.3 | 241.2 | 241.4 | 213.4 |
| ring: slowest and fastest code (MHz) | 232.87, 881.61 | 225.41, 1045.70 | 508.92, 1358.30 | 436.62, 1023.80 | 261.80, 1352.20 |
| ring: least overlap, largest band step (%) | 8.99, 2.02 | 12.48, 2.14 | 6.89, 1.09 | 5.64, 0.97 | 24.12, 2.22 |
| ring: fine span, least and most (%) | 10.99, 34.24 | 14.47, 42.20 | 7.86, 26.79 | 6.50, 20.46 | 26.56, 44.19 |
| ring_iq: quadrature error (deg) | +0.13 | +0.04 (codes of 1.71 V) | -0.55 | not run | not run |
| ring_iq: frequency against the table (%) | +0.06 | +12.16, missed (codes of 1.71 V) | +0.13 | not run | not run |
| ring_start: all-low, all-high, 1,0,1,0 | yes | yes | yes | yes | yes |
| ring_start: 30 mismatch samples started | 30 of 30 | 30 of 30 | 30 of 30 | 30 of 30 | 30 of 30 |
| injector: beta at M = 16, rise and fall | 0.1593, 0.1657 | 0.2233, 0.2337 | 0.1002, 0.0874, missed | not run | not run |
| injector: beta at M = 12, rise and fall | 0.1744, 0.1721 | 0.2982, 0.3075 | 0.2295, 0.1480 | not run | not run |
| injector: window centre at M = 16 and 12 (cycle) | +0.0342, +0.0183, missed | +0.0135, +0.0006, missed | -0.0224, -0.0423 | not run | not run |
| injector: common-mode charge at M = 16 and 12 (fC) | 3.356, 3.502 | 3.011, 2.982 | 0.007, 0.257 | not run | not run |
| pump: PD and FD step up (mV) | 0.294, 3.88 | 0.293, 3.97 | 0.215, 3.18 | 0.230, 3.26 | 0.265, 3.75 |
| comparators: Schmitt trip up (mV), PD sign errors | 38.7, 0 | 41.7, 0 | 29.8, 0 | 29.6, 0 | 51.3, 0 |
| vctrl_flags: high and low set points (V), state errors | 1.280, 0.422, 0 | 1.419, 0.468, 0 | 1.284, 0.422, 0 | 1.285, 0.421, 0 | 1.417, 0.469, 0 |
| fd_sequence: errors | 0 | 0 | 0 | 0 | 0 |
| prescaler: divides, supply at 850 MHz (uW) | yes, 50.3 | yes, 61.9 | yes, 53.7 | yes, 53.2 | yes, 61.6 |
| out_buffer: rise and fall (ps) | 136, 104 | 114, 92 | 111, 103 | 131, 126 | 94, 79 |

## What fails there

- **Injector.** At ff, 1.71 V, 100 C beta at M = 16 falls to 0.087, below 0.118, where the 800 MHz code sits on range 1, band 22. At ss and -40 C the window centre lies 0.034 cycle after the p3/n3 crossing at M = 16, as the slow corner's does by 0.017 cycle, because the window's gate delays do not follow the ring's period (note on the window centre and the gate delays). Both are on `signoff/pending`.
- **Starve noise.** The reference's relative current noise at 10 kHz is -136.5 to -136.8 dB/Hz at the cold points with high resistors, 0.2 to 0.5 dB above the -137 dB/Hz line that the slow corner meets at -137.55 dB/Hz. The jitter estimate at slow is 3.776 ps, so this does not threaten the jitter row, and it is listed.
- **ring_iq at 1.89 V and -40 C.** The code table holds one row for each corner, temperature and target, searched at the corner's own supply. At ss, 1.89 V and -40 C the table's 1.71 V codes run the ring 9.5 and 12.2 % fast, beyond the ±300 mV trim, so ring_iq fails on its frequency row there. The quadrature error is +0.04 deg. The loop searches its own codes, so this is a limit of the bench's table, and it is listed.
- **Passive points.** The injector and ring_iq take their codes from `benches/ring_codes.csv`, which holds rows only for the sign-off corners and their supply and temperature crossings, so both stopped at once at the two passive points. The code search itself ran there (`signoff sim benches/crossings.toml ring_codes --corner C` on c4928f5): 600 MHz lies on range 0, band 0, at 0.912 V at ss with low passives and on range 1, band 6, at ff with high ones. The table's writer does not take those corners yet, so both benches are listed as not run.
- **Comparators at ff, 1.71 V, 100 C.** The first run gave 4 wrong PD decisions, which came from the bench's 100 ps step (note on PD decisions lost to the comparator bench's time step). With the 20 ps step the comparators gave no wrong decision at any of the five points, and the table gives those runs. Their PD delays are 733, 476, 370, 546 and 308 ps.

Every other block works at every point.
