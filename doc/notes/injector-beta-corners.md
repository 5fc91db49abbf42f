# Injector beta over the corners

The bandwidth row needs beta at the reset code between 0.118 and 0.311 at every M from 12 to 16, at both crossings of I and at every corner. The reset codes by M are 5 (M = 12), 4 (M = 13, 14) and 3 (M = 15, 16). At the start of this work beta spread about 3 to 1 over the corners at one M, so no table of codes by M could hold it.

All bench figures below are from the schematic, printed by the injector bench under `signoff sim signoff/joniq.toml injector --corner C --out build/beta/NAME` with `INJECTOR_MULTIPLIERS` and `INJECTOR_WORKERS` as given. The DC transfers are exploratory runs of the injector and the bias cell alone, outside the committed benches: the window held open, both outputs held at 0.9 V, the held I swept about a common mode of 1.44 V, at the range and code that the ring's table and the reset code give at that corner. They are indicative only.

## Where the spread came from

On 513bb2d the injector bench printed the following (cpu_s in brackets):

| Corner, M | Range | beta rise | beta fall | Run |
|---|---|---|---|---|
| slow, 15 | 3 | 0.1854 | 0.1191 | `INJECTOR_MULTIPLIERS=15 INJECTOR_WORKERS=1`, slow (437 s) |
| fast, 15 | 1 | 0.3332 | 0.3187 | the same, fast (504 s) |
| slow, 13 | 3 | 0.1736 | 0.1020 | `INJECTOR_MULTIPLIERS=13 INJECTOR_WORKERS=1`, slow (372 s) |
| fast, 13 | 1 | 0.3238 | 0.3161 | the same, fast (424 s) |

These replace the sweep of 27d3fb7 in the injector note, which ran on the ring before the band bank's keepers and on the code table before c184a46. At M = 13 the spread was 3.17 to 1.

Two things set it.

- At slow the falling crossing is weak. The bench places the falling kicks half a cycle after the rising zero, and at slow the held I at the window then sits at -0.03 and +0.38 V (M = 13) instead of about zero, because the window opens 1.9 ns after ck_s at that crossing against 2.7 ns at the rising one, before the slave has settled from the first period's value. The charge in the window against the held I falls from 13.7 fC/V at the rising pair to 8.6 fC/V at the falling pair, so the injector compresses beyond about 0.2 V of held I.
- The injector's transconductance was not set by its degeneration. The fold reference diode (pfet W=2 L=0.5) was too small for half a side's tail, so the fold sources (W=8) sat in triode with Vds of 0.31 to 0.40 V against a Vdsat of 0.46 to 0.59 V and gave only a little more than the pair's own current. Each cascode was left with the difference, and the cascodes' gm and the fold sources' low output resistance shared the signal. That difference moves strongly with the corner:

| DC transfer, base (513bb2d) | Slow, range 3, code 4 | Typical, range 2, code 3 | Fast, range 1, code 4 |
|---|---|---|---|
| Current in each cascode | 4.6 uA | 13.3 uA | 25.4 uA |
| Transconductance at zero held I | 54.7 uS | 71.2 uS | 100.1 uS |
| Slope at 0.3 V against zero | 0.16 | 0.86 | 0.91 |

The degeneration alone would give about 290 uS at slow with code 4. beta therefore followed the cascode current, which grows about 5 times from slow to fast, and the output saturated near 13 uA at slow.

## Attempt 1: degeneration weighted by range (not kept)

The search puts the ring on a lower range where it is fast (fast uses range 1 for M = 12 to 15, slow range 3 for M = 13 to 16), so we weighted the degeneration's range fingers to make the conductance rise faster with the range than the ring's starve current: 0.8, 0.88 and 1.10 of the former conductance at ranges 1, 2 and 3 (commit e9dcfff).

`INJECTOR_MULTIPLIERS=15,13 INJECTOR_WORKERS=2 signoff sim signoff/joniq.toml injector --corner slow` on e9dcfff (cpu_s 729) printed beta of 0.1883 and 0.1183 at M = 15 and 0.1744 and 0.1016 at M = 13, within 0.004 of the base. Since 10 % more conductance at range 3 moved nothing, the gain was not the resistors' (the DC transfer above came after this run and shows why). The worst margin did not improve, so the fast corner was not run, and fda7f70 reverts the change.

## Attempt 2: the fold in saturation (basis of the design)

We sized the fold for the two times the tail current it was meant to carry, in saturation at slow (commit fa13d9f):

- fold reference diode W=2 to W=16 and fold sources W=8 to W=64 (L=0.5), a Vdsat near 0.25 V at slow;
- cascodes W=3 to W=12, so their own Vsg stays near that of the former design at about 60 uA each;
- crossed mirrors W=1 to W=6 (L=1) for the same current;
- the cascode gate vc from 3 uA (res_high_po 360 um) into an lvt diode of W=40, about 0.43 V at slow, which leaves the fold sources 0.4 V and the cascodes 0.45 V;
- every degeneration resistor 3.3 times longer, because the full gain of the resistors is about 5 times what the fold had passed.

In the DC transfer the gain is then linear to 0.3 V at every corner (0.98 to 1.19 of its slope at zero) and 53 to 66 uS at the codes above. `INJECTOR_MULTIPLIERS=15,13 INJECTOR_WORKERS=1 signoff sim signoff/joniq.toml injector --corner slow` and the same at fast, on fa13d9f, printed:

| Corner, M | beta rise | beta fall | centre | cm charge (fC) | zero kick (cycle) | cpu_s |
|---|---|---|---|---|---|---|
| slow, 15 | 0.1419 | 0.1394 | +0.0092 | 0.865 | -0.0010 | slow run 747 |
| slow, 13 | 0.1759 | 0.1666 | +0.0015 | 0.763 | -0.0014 | |
| fast, 15 | 0.1917 | 0.1848 | -0.0327 | 1.777 | +0.0027 | fast run 865 |
| fast, 13 | 0.2061 | 0.2061 | -0.0392 | 1.436 | +0.0029 | |

The spread at M = 13 fell from 3.17 to 1.24 and the falling crossing at slow is within 6 % of the rising one. beta sat low in its bounds (0.1394 against 0.118), and the common-mode current of the outputs rose at fast.

## Attempt 3: centred and balanced (kept)

On top of attempt 2 (commit 7a03538):

- the degeneration 12 % shorter (220 um a half unit at range 0), to centre beta between 0.118 and 0.311;
- the crossed mirrors at W=4, where the diode's voltage is close to the output's. In the DC transfer the outputs' common-mode current at zero held I is +0.96, +1.52 and -1.92 uA at slow, typical and fast, against -1.05, -1.40 and -5.96 uA with W=6.

`INJECTOR_MULTIPLIERS=16,15,14,13,12 INJECTOR_WORKERS=1 signoff sim signoff/joniq.toml injector --corner slow` and the same at fast, side by side, then `INJECTOR_MULTIPLIERS=16,12 INJECTOR_WORKERS=1` at typical, all on 7a03538. The fast run was stopped after M = 14 to leave room for the typical run, so it printed nothing, and its figures come from the bench's own `kick`, `phase_difference` and `injection_beta` applied to the runs it left (the same post-processing gives 0.1918, 0.1849, 1.777 fC and 0.0027 for the fast M = 15 figures that attempt 2's bench printed as 0.1917, 0.1848, 1.777 and 0.0027). Fast M = 13 and 12 were not run on 7a03538.

| Corner, M | Range | beta rise | beta fall | centre | cm charge (fC) | static charge (fC) | zero kick (cycle) |
|---|---|---|---|---|---|---|---|
| typical, 16 | 3 | 0.1778 | 0.1769 | -0.0036 | 1.083 | -1.494 | -0.0015 |
| typical, 12 | 1 | 0.2104 | 0.2267 | -0.0204 | 0.285 | +0.545 | +0.0006 |
| slow, 16 | 3 | 0.1299 | 0.1359 | +0.0129 | 1.472 | -2.778 | -0.0027 |
| slow, 15 | 3 | 0.1460 | 0.1471 | +0.0091 | 1.288 | -1.184 | -0.0011 |
| slow, 14 | 3 | 0.1663 | 0.1747 | +0.0052 | 1.456 | -2.249 | -0.0020 |
| slow, 13 | 3 | 0.1798 | 0.1773 | +0.0014 | 1.306 | -1.842 | -0.0016 |
| slow, 12 | 2 | 0.2006 | 0.2152 | -0.0033 | 1.146 | -1.163 | -0.0010 |
| fast, 16 | 2 | 0.1936 | 0.1962 | -0.0252 | 0.361 | +1.015 | +0.0015 |
| fast, 15 | 1 | 0.1983 | 0.1908 | -0.0328 | 1.103 | +1.553 | +0.0029 |
| fast, 14 | 1 | 0.1581 | 0.1611 | -0.0362 | 0.884 | +2.569 | +0.0033 |

The slow run took cpu_s 4215 for its five multipliers. The fast run printed no cpu_s because it was stopped. The analysis times in its 32 run logs for M = 16 to 14 add up to 2903 s. The typical run printed cpu_s 1701.

Every beta measured lies between 0.1299 (slow, M = 16, rising crossing) and 0.2267 (typical, M = 12, falling crossing), inside 0.118 to 0.311 with 10 % to spare at the bottom and 37 % at the top. At one M the corners now spread by at most 1.51 to 1 (M = 16), and the two crossings agree within 8 % at every corner. The reset codes by M are unchanged (5, 4, 4, 3, 3), so neither the logic nor benches/injector.py needs another table. beta sits low in its bounds, and a degeneration about 15 % shorter would centre it. That was not tried.

The other rows of the injector moved as follows:

- The window centre is where it was (the window is cut from the ring, not by the injector), so slow M = 16 still misses at +0.0129 cycle.
- The common-mode charge a window is 0.29 to 1.47 fC, below 5 fC, against 0.25 to 0.79 fC before.
- The differential charge at zero held I is 0.5 to 2.8 fC in magnitude, and its phase kick reaches 0.0033 cycle at fast with M = 14, against 0.0008 to 0.0021 cycle on the base. The wider cascodes and mirrors put more capacitance on the outputs, which share charge with p3 and n3 when the window opens. No spec row holds this kick. It belongs with the open item on the injector's zero kick.
- In the DC transfer at typical (range 3, code 3) the bias cell and the injector draw 1.059 mA against 0.827 mA, so the injector adds about 0.42 mW at 1.8 V. The loop's power was not run.
- The planted fault (the base slice's degeneration shorted) still moves the gain: in the DC transfer at typical its transconductance at zero held I is 436 uS at range 3, code 3, and 373 uS at range 1, code 5, against 63 and 60 uS unpatched, about 7 times, which puts beta far above 0.311. The model bench with the fault was not run.
- The model bench, the loop bench and the logic bench were not run on this injector, so the bandwidth row itself, the model's agreement and lock time are not re-measured here. The model bench measures M = 16 and 12 and interpolates between them.

## What is left

- The bench's falling pair is placed half a cycle after the rising zero, and its first period leaves the slave far from the held value of the kick (about 0.4 to 0.7 V at slow), so the falling kicks sit at a mean held I of about +0.17 V at slow. With the fold in saturation the injector is linear enough that this no longer matters, but the falling pair is still not measured about its own zero.
- Fast M = 13 and 12 were not run on 7a03538. Attempt 2 gave 0.2061 at fast M = 13, and attempt 3 raised beta by 2 to 7 % where both were run.
