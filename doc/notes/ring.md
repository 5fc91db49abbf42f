# Ring

The ring is four current-starved pseudo-differential stages (cell `ring_stage`) in a loop, with stage 0 crossed, so p0 follows n3 and n0 follows p3. Stage 0 gives I and stage 2 gives Q. Each output carries a 5-bit MIM bank (cell `band_bank`) and a wire load `cw_*` of 2 fF. The injector drives stage 3, whose nodes p3 and n3 are also the ports inj_p and inj_n through the zero-volt ties Vinj_p and Vinj_n. A third zero-volt tie, Vsupply, carries the ring's whole supply current, so benches read the ring's own power as `i(v.xcore.xring.vsupply)`.

## Stage

Each half of a stage is an inverter and a latch inverter, which reads the other half's output through the ports latch_in_p and latch_in_n. The pfets sit on head_p and head_n, which are ports of the stage, and the nfets of both halves meet at one foot node, which the starve units pull down. Only the falling edge is starved, so the delay follows the foot current.

| Device | Size | Gate | Role |
|---|---|---|---|
| MPP, MPN | pfet W=10 L=0.15 | in_p, in_n | pull-up, short against the starved fall |
| MNP, MNN | nfet W=6 L=0.15 | in_p, in_n | pull-down into the foot |
| MLPP, MLPN | pfet W=4 L=0.15 | latch_in_p, latch_in_n | latch, 0.4 of the pfet driver |
| MLNP, MLNN | nfet W=2 L=0.15 | latch_in_p, latch_in_n | latch, a third of the nfet driver |
| MS, RS | 10 starve units | vbn_ring | 250 uA at range 0 |
| MW0, MR0, RR0 | switch nfet W=2 L=0.15, 2 starve units | range[0], vbn_ring | adds 50 uA |
| MW1, MR1, RR1 | switch nfet W=5 L=0.15, 5 starve units | range[1], vbn_ring | adds 125 uA |
| MF, RF and MF0, RF0, MF1, RF1 | 4, 2 and 5 fine units | vctrl | fine control on the base and on each finger |
| MHOLDP, MDUMP | pfet W=8 L=0.15 | en, vdd | hold of p0 in stage 0, its dummy on out_n |
| MHOLDN, MDUMN | nfet W=1 L=0.15 | en_b, vss | hold of n0 in stage 0, its dummy on out_p |

A starve unit is an nfet W=2.5 L=1 over 24 squares of res_high_po, which drops 0.2 V at its 25 uA. The bias cell's vbn_ring diode is eight of these units, so every stage mirrors it unit for unit. The ranges carry 10, 12, 15 and 17 units, steps of 1.2, 1.25 and 1.13. A fine unit is an nfet W=0.5 L=1 over 80 squares, off at 0.4 V and near 10 uA at 1.4 V. The fingers carry more fine units for each starve unit than the base, because the ring is less sensitive to current at the top ranges.

## Enable

Only stage 0 has enable switches. In `ring.sch` two pfets (MHEADP, MHEADN, W=100 in four fingers) feed its head_p and head_n, and they open while en is low. Stages 1 to 3 take head_p and head_n from the supply. With the heads open, MHOLDP holds p0 high against the starve current that still flows through MNP into the shared foot, and the latch nfet on n0 and MHOLDN hold n0 low. The other stages follow, so the ring leaves the hold in the differential mode. MHOLDP and MHOLDN are off in stages 1 to 3, where they serve, with MDUMP and MDUMN, to load every output alike.

## Band bank

A unit is two 1.2 um x 1.2 um cap_mim_m3_1 in series (about 1.4 fF), switched to vss at its bottom plate. An always-off nfet keeper gives the middle node a DC path. Bit k is 2^k copies of the whole unit (MIMs, switch and keeper), so the junctions scale exactly with the bit. Band 0 switches in nothing and is the fastest. The bank adds about 21 fF to a node even at band 0, from the open bits' series chains.

## Code search

The code table `benches/ring_codes.csv` is written by `make ring-codes`, which runs `benches/ring_codes.py` at each corner through `signoff sim` and merges the corners. For each target it searches as the logic will:

1. the two range bits from the most significant down, each tried with the band bits at 10100 (band 20) and kept when the ring runs at or below the target;
2. the five band bits from the most significant down at vctrl 0.9 V, each kept when the ring runs at or above the target, so the slowest band at or above the target remains;
3. vctrl for the target, by secant steps within 0.4 to 1.4 V, to 0.1% in at most six runs.

Band 20 for the range trials keeps the 800 MHz code at typical on range 2 in the middle of the bands (a search with band 24 put it on range 3, band 21, with 13% more starve current). It also leaves no range whose fastest band misses the target at mid vctrl at fast. With band 16, a search on an earlier cut of the stage ended at fast on range 1, band 0 with vctrl at 1.10 and 1.30 V for 750 and 800 MHz, close to the detector's upper flag. The same file holds the reader `codes(corner, target_mhz)`, and `benches/ring_codes.spice` carries the same rows as parameters for the decks.

## Results

Schematic netlists of the tagged commit ring-v1 (532c078), simulated by `signoff sim signoff/joniq.toml BENCH --corner C` on ring_core with its bias cell, ck_s held low through 50 ohm and pulse low. The ring_iq figures come from commit 6b96195, which adds the vctrl trim to the bench and leaves the circuit as tagged.

### Tuning range

| Figure | Typical | Slow | Fast | Limit or target |
|---|---|---|---|---|
| f_low_mhz (range 0, band 31, 0.4 V) | 406.3 | 355.8 | 442.5 | at most 600, target 564 |
| f_high_mhz (range 3, band 0, 1.4 V) | 1187.6 | 958.1 | 1425.5 | at least 800, target 848 |
| overlap_min_pct | 8.13 | 3.61 | 20.11 | at least 3 |
| band step, mean (%) | 1.55 | 1.83 | 1.22 | about 1.5 |
| band step, largest (%) | 1.97 | 2.46 | 1.81 | at most 2.5 |
| fine span over 0.4 to 1.4 V, least and most (%) | 10.0 to 17.0 | 5.8 to 10.5 | 21.8 to 28.7 | about 12 |
| CPU time of the ring bench (s) | 323 | 396 | 347 | about 420 |

The band steps and fine spans come from the same runs, over every range and band at 0.4 V and 1.4 V. The slow corner holds the overlap row by 0.6 points and the largest step by 0.04, both at range 3. The fine span is the change from 0.4 V to 1.4 V as a share of the frequency at 0.4 V. It spreads by a factor of about 3 over corners, from 6% at range 3 at slow to 29% at fast, because the fine units follow their own threshold and the latch pfets fight the starved pull-down harder at fast. The loop model should take its gain from the table at each corner rather than from one number.

### Code table

`make ring-codes` on the tagged commit took 19 CPU minutes for the three corners, 8 to 10 runs a target:

| Corner | Target (MHz) | Range | Band | vctrl (V) |
|---|---|---|---|---|
| typical | 600 | 1 | 19 | 0.8337 |
| typical | 650 | 1 | 14 | 0.8386 |
| typical | 700 | 1 | 10 | 0.8793 |
| typical | 750 | 2 | 19 | 0.8824 |
| typical | 800 | 2 | 14 | 0.8281 |
| slow | 600 | 2 | 19 | 0.8004 |
| slow | 650 | 3 | 19 | 0.8842 |
| slow | 700 | 3 | 14 | 0.7930 |
| slow | 750 | 3 | 10 | 0.7560 |
| slow | 800 | 3 | 7 | 0.8169 |
| fast | 600 | 0 | 8 | 0.8485 |
| fast | 650 | 1 | 19 | 0.8876 |
| fast | 700 | 1 | 13 | 0.8889 |
| fast | 750 | 1 | 7 | 0.8582 |
| fast | 800 | 1 | 3 | 0.8869 |

### Quadrature and power

`benches/ring_iq.sp` takes each ring's code from the table, trims vctrl by one secant step from two short runs 0.1 V apart (25 ps steps, bounded to 0.3 V), because mismatch moves a ring by about 1.5%, and then measures five cycles at 10 ps after 16 ns. The run is void when a trimmed ring is more than 3% off its target. It prints the trim (vctrl_trim_600_mv, vctrl_trim_800_mv) with the other figures. At the three corners below the trims were 0.7 to 11.7 mV.

| Figure (ring_iq) | Typical | Slow | Fast |
|---|---|---|---|
| quad_error_deg (the larger of 600 and 800 MHz) | -2.43 | -1.64 | -3.52 |
| quad error at 600 / 800 MHz (deg) | -2.43 / -1.89 | -1.56 / -1.64 | -3.52 / -3.49 |
| frequency against the table's target, 600 / 800 MHz (%) | +0.11 / +0.18 | +0.11 / +0.21 | +0.06 / +0.17 |
| ring supply at 800 MHz (mW) | 2.24 | 1.97 | 2.06 |
| CPU time (s), the three corners together 163 s | 54 | 54 | 54 |

With 30 mismatch samples at typical (`signoff sim signoff/joniq.toml ring_iq --corner typical --samples 30`), quad_error_deg has a mean of -2.46 deg and a standard deviation of 0.42 deg, so mean ± 3 sigma spans -3.70 to -1.21 deg (signoff's estimate of the lower end is -3.72), inside ±4 deg with 0.3 deg to spare. The samples needed trims of -165 to +85 mV, and every trimmed ring came within 1.1% of its target. The 30 samples took 29.4 CPU minutes, about a minute each.

The ring's supply at 800 MHz is read over the last 11 ns of the ring_iq run at the table's 800 MHz code, and includes the charging of every load on the outputs. The target is 2.5 mW at typical.

The quadrature error is negative at every corner, near -2 deg, and about 0.3 deg of it comes from stage 0's heads. The rest comes from unequal loads in ring_core: p3 and n3 carry the injector's output drains and 6 fF of wire that p1 and n1 do not (note on the quadrature error of the loads).

## Start-up

`benches/ring_start.sp` releases three ring cores, each with its bias, from all-low, all-high and 1,0,1,0 outputs at range 0, band 31, vctrl 0.4 V, and counts the rising crossings of I from 20 to 50 ns.

| Initial outputs | Typical | Slow | Fast |
|---|---|---|---|
| all low (start_low) | 1 | 1 | 1 |
| all high (start_high) | 1 | 1 | 1 |
| 1,0,1,0 (start_alternate) | 1 | 1 | 1 |

Run: `signoff sim signoff/joniq.toml ring_start --corner typical,slow,fast` on commit 52472bb (circuit as tagged), about 45 CPU seconds a corner. The hold was also checked by an operating point with en low (note on stage 0's hold). The runs at slow-cold and fast-hot-low-supply with 30 mismatch seeds, which review D6 asks for, were not made.

## Searched quadrature

`make ring-iq-search` runs `benches/ring_iq_search.sp`, which searches the codes for 600 and 800 MHz in its own run as the logic does and then measures ten cycles at 5 ps. It is the check that the table and the search agree and is not part of sign-off.

| Figure (ring_iq_search) | Typical | Slow | Fast |
|---|---|---|---|
| code found for 600 MHz (range, band) | 1, 19 | 2, 19 | 0, 8 |
| code found for 800 MHz (range, band) | 2, 14 | 3, 7 | 1, 3 |
| quad error at 600 / 800 MHz (deg) | -2.41 / -1.87 | -1.55 / -1.64 | -3.52 / -3.50 |
| CPU time (s) | 166 | 166 | 166 |

Run: `make ring-iq-search` on commit 15edfe7 (circuit as tagged), 8.3 CPU minutes for the three corners. The searched codes equal the table's at every corner, and the quadrature errors agree with ring_iq's within 0.03 deg. A first run of this target found range 3, band 21 for 800 MHz at typical: the deck started its band bits at ones, so its range trials ran at band 31 (the old rule) rather than band 20. The bits now start at zero.

## Warm-up after the ring starts

When the ring starts, its foot nodes rise from 0 to about 0.4 V, and the starve units' gate charge kicks vbn_ring by about 0.1 V. vbn_ring recovers in 10 to 15 ns, and the frequency reads low by up to 4% until it has. Every ring bench therefore measures after a warm-up of 16 ns.
