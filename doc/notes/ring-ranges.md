# Ring ranges on the flat starve reference

The bias cell of 106c827 holds the vbn_ring current flat from -40 to 100 C (note on the starve reference over temperature). The ring's range edges then no longer move apart with temperature, but they sat at the wrong level for the two crossings. The fastest code could not reach its target at ss, 1.71 V, -40 C, and the slowest code ran too fast at ff, 1.71 V, 100 C and at the fast corner itself. We moved both edges in the ring stage and left the bias cell, the injector, the sample-and-hold and the front end as they were.

## Starting point

The ring stage of 106c827 with stage 1's quadrature dummy, run with `signoff sim signoff/joniq.toml ring_temperature --corner C --at ...` (schematic). The slow and the hot runs were made on the working tree just before commit 07184ff, which added only the bias cell's note to it, and the fast run on 07184ff itself.

| Point | Fastest code (MHz) | Slowest code (MHz) | 800 MHz code (MHz) |
|---|---|---|---|
| ss, 1.71 V, -40 C (`--corner slow --at temp=-40`) | 788.27 | 314.17 | 732.51 |
| ff, 1.71 V, 100 C (`--corner fast --at temp=100 --at vdd=1.71`) | 1186.5 | 641.91 | 964.87 |
| ff, 1.89 V, -40 C (`--corner fast`) | 1478.8 | 641.6 | 1115.2 |

The fastest code at slow and cold was 60 MHz short of the 848 MHz design target and 12 MHz short of the locked 800 MHz. The slowest code missed `range_low_hot` (600 MHz, target 564 MHz) at the hot crossing and `range_low` at the fast corner, which the old bias had met with 425.30 MHz.

## Cause

The two edges need opposite changes. At the top, the fall of a stage at ss and -40 C is held by the nfet drivers, whose threshold is highest there, and not by the foot current, so more starve units move that code very little. At the bottom, the new bias gives the starve units about a third more current at fast than the old one (note on the starve reference over temperature), and the slowest code follows the foot current closely.

## Change

- The drivers MNP and MNN are nfet_01v8_lvt, W=6 L=0.15. The lower threshold shortens the fall wherever the driver and not the foot sets it, which is the top of the range at slow and cold.
- The latch nfets MLNP and MLNN stay standard nfets. With lvt latch nfets as well the top at slow and cold came out lower and the bottom at the hot crossing higher.
- The base of the stage has 7 starve units (175 uA) in place of 10, which brings range 0 down by about the same share at the fast corner and at the hot crossing.
- Range bit 0 adds 3 units and bit 1 adds 7, so the ranges carry 7, 10, 14 and 17 units and range 3 keeps the 17 units it had. The switches MW0 and MW1 are W=3 and W=7 to keep about 20 mV at the finger's current. The base carries 7 fine units in place of 4 (attempt 2). The fingers' fine units, the starve unit and the bias diode of eight units are unchanged.

The steps between ranges grew from 1.2, 1.25 and 1.13 to 1.43, 1.4 and 1.21 in current. The overlap rows at the hot crossing, where the band span and the fine span are smallest, were the risk of this choice, and they hold with 5.22 %.

## Results

The table below is of d1b5498, the stage with 4 fine units on the base (attempt 1). Attempt 2 added three fine units to the base and was run again at fast only (attempts).

Schematic, ring_core with its bias, ring bench:

- `signoff sim signoff/joniq.toml ring --corner fast --at temp=100 --at vdd=1.71 -j 2` on d1b5498;
- `signoff sim signoff/joniq.toml ring --corner slow --at temp=-40 -j 2` on 6d2adf3, whose circuit is that of d1b5498;
- `signoff sim signoff/joniq.toml ring --corner typical,slow,fast -j 2` on 6d2adf3.

| Figure | Typical | Slow | Fast | ss, 1.71 V, -40 C | ff, 1.71 V, 100 C | Limit or target |
|---|---|---|---|---|---|---|
| f_low_mhz (range 0, band 31, 0.4 V) | 342.02 | 253.75 | 469.75 | 232.51 | 507.74 | at most 600, target 564 at the hot crossing |
| f_high_mhz (range 3, band 0, 1.4 V) | 1176.53 | 897.47 | 1584.79 | 862.93 | 1336.6 | at least 800, target 848 at the cold crossing |
| overlap_min_pct | 6.76 | 5.38 | 8.89 | 6.85 | 5.22 | at least 3 |
| band step, mean (%) | 1.19 | 1.48 | 0.92 | 1.55 | 0.86 | about 1.5 |
| band step, largest (%) | 1.51 | 2.02 | 1.22 | 2.00 | 1.08 | at most 2.5 |
| fine span, least and most (%) | 8.13 to 19.59 | 7.10 to 18.60 | 9.95 to 20.15 | 8.70 to 20.56 | 6.18 to 15.92 | about 12 |
| wall time (min), two lanes | | | | 7.5 for two identical points | 3.5 | |

Every ring row is met at every corner and at both crossings, with 15 MHz over the 848 MHz target at slow and cold and 56 MHz under the 564 MHz target at the hot crossing. The fine span no longer spreads by a factor of five between the crossings, because the bias holds the current.

The typical, slow and fast command also ran the crossings' `at` settings at every listed corner (slow and typical at -40 C first). We stopped it once the three corners had printed, because both crossings had been run on the same circuit by the two commands above, so that run printed no rows.

## Attempts

The sizes were found in scratch copies of the ring_temperature deck with the ring stage edited in the netlist, at ss, 1.71 V, -40 C and at ff, 1.71 V, 100 C. Those copies cannot be repeated from a commit, so they give no figures here. They showed the following:

- lvt drivers and latch nfets, with the 10 base units, lifted the fastest code at slow and cold just above the target.
- 8 base units alone brought the slowest code at the hot crossing under the target, and lvt drivers then lifted it above 564 MHz again. With 8 units (ranges 8, 11, 14 and 17) the slowest code stayed between 564 and 600 MHz.
- lvt latch nfets besides the lvt drivers made both edges slightly worse.
- 7 base units with lvt drivers put the slowest code at the hot crossing well under the target.

1. Commit d1b5498, lvt drivers, 7 base units and range bits of 3 and 7 units. Every ring row was met (results), but the code search failed at fast. `make ring-codes POINTS="slow:-40 fast:100:1.71"` on 6d2adf3 found every target at typical, slow and both crossings and stopped at fast with `vctrl does not reach 750 MHz at range 0, band 0: 0.900 V 649.3 MHz, 1.400 V 745.0 MHz`. The search tries each range bit at band 20 and mid vctrl, as the logic does, and range 1 at band 20 ran above 750 MHz while range 0 tops out at 744 MHz (ring bench at fast, above). The overlap rows do not see this, because they compare the ends of adjacent ranges. In the ring bench tables of that commit, the top of range r at 1.4 V stands at 0.919 and 0.971 of range r + 1 at band 20 (taken halfway between 0.4 and 1.4 V) for ranges 0 and 1 at fast, 0.985 for range 0 at typical and 0.954 for range 0 at the hot crossing. A target that falls in such a gap has no code.
2. Commit 65aebdc, 7 fine units on the base in place of 4. A fine unit carries little current at mid vctrl and most of its share at 1.4 V, so it lifts the top of each range more than its band 20 at mid vctrl. The range steps stay as they are, because smaller steps over 7 to 17 units do not fit in two range bits, and a range 3 of 14 or 15 units runs about 781 to 808 MHz at slow and cold (range 2 of 14 units gave 780.93 MHz at 1.4 V, band 0 there).
   `signoff sim signoff/joniq.toml ring --corner fast -j 2` on 65aebdc gave f_low_mhz 470.66, f_high_mhz 1618.47, overlap_min_pct 11.15, band steps of 0.92 % mean and 1.25 % largest and a fine span of 12.22 to 34.58 %. The top of ranges 0, 1 and 2 now stands at 0.991, 1.025 and 1.157 of the next range at band 20 halfway between 0.4 and 1.4 V, and range 0 reaches 835.97 MHz, so 750 and 800 MHz fall within range 0 when the search leaves range 1 above them. The fine span at range 0 grew from 20.15 to 34.58 % at fast, so the loop's gain there grows with it.

## Code table

`make ring-codes POINTS="slow:-40 fast:100:1.71"` on 6ce6385 (the circuit of 65aebdc) searched the three corners at their own temperatures and both crossings side by side, and the table was committed in 1aeed3c. Every target was found at every point.

| Point | 600 MHz | 650 MHz | 700 MHz | 750 MHz | 800 MHz |
|---|---|---|---|---|---|
| typical, 27 C | 1, 19, 0.8845 | 1, 12, 0.8665 | 1, 7, 0.8990 | 1, 1, 0.8583 | 2, 18, 0.8488 |
| slow, 100 C | 2, 17, 0.8514 | 3, 19, 0.8278 | 3, 14, 0.8595 | 3, 9, 0.8350 | 3, 5, 0.8548 |
| fast, -40 C | 0, 11, 0.8847 | 0, 3, 0.8915 | 0, 0, 0.9956 | 0, 0, 1.1505 | 1, 18, 0.8740 |
| slow, -40 C | 2, 11, 0.8435 | 3, 14, 0.8651 | 3, 9, 0.8447 | 3, 5, 0.8597 | 3, 1, 0.8348 |
| fast, 100 C, 1.71 V | 0, 20, 0.8800 | 0, 11, 0.8811 | 0, 3, 0.8730 | 0, 0, 0.9959 | 0, 0, 1.1903 |

Each cell gives the range, the band and vctrl in volts. At typical the 800 MHz code moved from range 3, band 16 to range 2, band 18, so it runs on 14 starve units in place of 17. At fast the search ends at range 0, band 0 for 700 and 750 MHz, and at the hot crossing for 750 and 800 MHz, with vctrl up to 1.19 V, because the search leaves range 1 above those targets at band 20. Those codes sit on the steep part of the fine curve, below the detector's high flag.

## Temperature

`signoff sim signoff/joniq.toml ring_temperature --corner typical,slow,fast --at temp=-40,27,100 -j 2` on 5f8ec9a (schematic) ran each corner's own 800 MHz code of the table at every temperature (`--own-temperature`), and `make plots` draws it in `doc/plots/ring_temperature.png`.

| Corner, code of | -40 C (MHz) | 27 C (MHz) | 100 C (MHz) | Change from 27 C | Fastest code at -40 C (MHz) | Slowest code at 100 C (MHz) |
|---|---|---|---|---|---|---|
| slow (ss, 1.71 V), 100 C | 748.65 | 781.87 | 799.25 | -4.25 %, +2.22 % | 881.63 | 254.38 |
| typical (tt, 1.8 V), 27 C | 770.74 | 799.11 | 812.72 | -3.55 %, +1.70 % | 1201.73 | 361.49 |
| fast (ff, 1.89 V), -40 C | 799.51 | 838.63 | 859.39 | -4.67 %, +2.47 % | 1618.74 | 523.46 |

The ring stays within ±5 % of its 27 C frequency at every corner. At fast it now rises with temperature, 7.5 % from its own -40 C to 100 C, where the old stage fell by 4.4 % (note on the starve reference over temperature), at its code then, so the new stage turned its slope. The fastest code at ss, 1.71 V, -40 C runs at 881.63 MHz on this circuit, above the 862.93 MHz of attempt 1, because the added fine units carry current at 1.4 V. At ff, 1.71 V, 100 C the slowest code runs at 509.21 MHz (`signoff sim signoff/joniq.toml ring_temperature --corner fast --at temp=100 --at vdd=1.71` on 008f9d0), against 507.74 MHz in attempt 1. The ring bench at the cold crossing on the final stage (`signoff sim signoff/joniq.toml ring --corner slow --at temp=-40 -j 2` on ac13b72, schematic) gave f_low_mhz 232.87, f_high_mhz 881.61, overlap_min_pct 8.99, band steps of 1.54 % mean and 2.02 % largest and a fine span of 10.99 to 34.24 %.

## Quadrature, power and start-up

Schematic, on the code table of 1aeed3c:

| Figure | Typical | Slow | Fast | ss, 1.71 V, -40 C | ff, 1.71 V, 100 C |
|---|---|---|---|---|---|
| quad_error_deg (the larger of 600 and 800 MHz) | -0.42 | -0.19 | -0.60 | +0.13 | -0.55 |
| quad error at 600 / 800 MHz (deg) | -0.42 / -0.18 | -0.19 / -0.12 | -0.60 / -0.53 | +0.02 / +0.13 | -0.55 / -0.51 |
| frequency_error_pct | +0.11 | +0.17 | +0.09 | +0.05 | +0.13 |
| vctrl trim, 600 / 800 MHz (mV) | 0.0 / 4.9 | 1.1 / 6.7 | 0.3 / 2.6 | -1.0 / 0.5 | 0.3 / 3.3 |
| ring supply at 800 MHz (mW) | 2.56 | 2.18 | 2.63 | 2.02 | 1.90 |
| start-up from all-low, all-high and 1,0,1,0 | yes | yes | yes | | |

Runs: `signoff sim signoff/joniq.toml ring_iq --corner typical,slow,fast --samples 0 -j 2` and `signoff sim signoff/joniq.toml ring_iq --corner slow --at temp=-40 --samples 0` on 1aeed3c, `signoff sim signoff/joniq.toml ring_iq --corner fast --at temp=100 --at vdd=1.71 --samples 0` on 008f9d0 (the same circuit and table), and `signoff sim signoff/joniq.toml ring_start --corner C`. The quadrature error stays within ±1.5 deg at every corner and at both crossings. The ring draws 2.56 mW at 800 MHz at typical, 0.06 mW over its 2.5 mW budget, although the 800 MHz code now runs on 14 starve units in place of 17. We did not measure how much of it the lvt drivers draw.

ring_start on 1aeed3c started every ring at typical and fast but printed 0 for the all-low and the 1,0,1,0 starts at slow. The bench counted 8 rising crossings of I from 20 to 50 ns, which asks for 267 MHz, and the slowest code now runs at 253.75 MHz at slow. The bench now counts over 40 ns, 8 cycles at 200 MHz, and on 5f8ec9a it started all three rings at slow. Typical and fast were not run again with the longer count, which can only add crossings.

On this ring the unchanged injector gave beta of 0.1176 at fast, M = 16, below 0.118, and a window centre past the p3/n3 crossing at typical M = 16 and slow M = 12. The injector was scaled and its window stack widened in d9e7af1 (note on the injector on the ring that holds over temperature).
