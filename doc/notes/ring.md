# Ring

The ring is four current-starved pseudo-differential stages (cell `ring_stage`) in a loop, with stage 0 crossed, so p0 follows n3 and n0 follows p3. Stage 0 gives I and stage 2 gives Q. Each output carries a 5-bit MIM bank (cell `band_bank`) and a wire load `cw_*` of 2 fF. The injector drives stage 3, whose nodes p3 and n3 are also the ports inj_p and inj_n through the zero-volt ties Vinj_p and Vinj_n. A third zero-volt tie, Vsupply, carries the ring's whole supply current, so benches read the ring's own power as `i(v.xcore.xring.vsupply)`.

## Stage

Each half of a stage is an inverter and a latch inverter, which reads the other half's output through the ports latch_in_p and latch_in_n. The pfets sit on head_p and head_n, which are ports of the stage, and the nfets of both halves meet at one foot node, which the starve units pull down. Only the falling edge is starved, so the delay follows the foot current.

| Device | Size | Gate | Role |
|---|---|---|---|
| MPP, MPN | pfet W=10 L=0.15 | in_p, in_n | pull-up, short against the starved fall |
| MNP, MNN | nfet_01v8_lvt W=6 L=0.15 | in_p, in_n | pull-down into the foot, lvt for the top at slow and cold |
| MLPP, MLPN | pfet W=4 L=0.15 | latch_in_p, latch_in_n | latch, 0.4 of the pfet driver |
| MLNP, MLNN | nfet W=2 L=0.15 | latch_in_p, latch_in_n | latch, a third of the nfet driver |
| MS, RS | 7 starve units | vbn_ring | 175 uA at range 0 |
| MW0, MR0, RR0 | switch nfet W=3 L=0.15, 3 starve units | range[0], vbn_ring | adds 75 uA |
| MW1, MR1, RR1 | switch nfet W=7 L=0.15, 7 starve units | range[1], vbn_ring | adds 175 uA |
| MF, RF and MF0, RF0, MF1, RF1 | 7, 2 and 5 fine units | vctrl | fine control on the base and on each finger |
| MHOLDP, MDUMP | pfet W=8 L=0.15 | en, vdd | hold of p0 in stage 0, its dummy on out_n |
| MHOLDN, MDUMN | nfet W=1 L=0.15 | en_b, vss | hold of n0 in stage 0, its dummy on out_p |

A starve unit is an nfet W=2.5 L=1 over 24 squares of res_high_po, which drops 0.2 V at its 25 uA. The bias cell's vbn_ring diode is eight of these units, so every stage mirrors it unit for unit. The ranges carry 7, 10, 14 and 17 units, steps of 1.43, 1.4 and 1.21 (note on the ring's ranges on the flat starve reference). A fine unit is an nfet W=0.5 L=1 over 80 squares, off at 0.4 V and near 10 uA at 1.4 V. The base carries one fine unit for each starve unit, more than the fingers, so that range 0 at 1.4 V reaches range 1 at band 20, where the range search tries it.

## Enable

Only stage 0 has enable switches. In `ring.sch` two pfets (MHEADP, MHEADN, W=100 in four fingers) feed its head_p and head_n, and they open while en is low. Stages 1 to 3 take head_p and head_n from the supply. With the heads open, MHOLDP holds p0 high against the starve current that still flows through MNP into the shared foot, and the latch nfet on n0 and MHOLDN hold n0 low. The other stages follow, so the ring leaves the hold in the differential mode. MHOLDP and MHOLDN are off in stages 1 to 3, where they serve, with MDUMP and MDUMN, to load every output alike.

## Band bank

A unit is two 1.2 um x 1.2 um cap_mim_m3_1 in series (about 1.4 fF), switched to vss at its bottom plate. Bit k is 2^k copies of the whole unit (MIMs, switch and keepers), so the junctions scale exactly with the bit. Band 0 switches in nothing and is the fastest. Even at band 0 the open bits' series chains and junctions add capacitance to every node.

The middle node of every unit and the bottom node of an open bit have no DC path through the MIMs. Each carries a keeper nfet (MK on the middle, MKB on the bottom, W=0.42 L=0.15) whose gate sits at vkeep, so it sinks about 0.4 uA and its node settles slightly below vss at the bottom of the swing, where the keeper conducts backwards. The ring makes vkeep once, from 25 uA in RKD (res_high_po, 150 squares) into MKD, 62 copies of the keeper. With keepers tied off, these nodes crept up for microseconds after en and the ring sped up with them (note on the ring's creep after en).

## Code search

The code table `benches/ring_codes.csv` is written by `make ring-codes`, which runs `benches/ring_codes.py` at each corner through `signoff sim` and merges the corners. For each target it searches as the logic will:

1. the two range bits from the most significant down, each tried with the band bits at 11011 (band 27) and kept when the ring runs at or below the target;
2. the five band bits from the most significant down at vctrl 0.9 V, each kept when the ring runs at or above the target, so the slowest band at or above the target remains;
3. vctrl for the target, by secant steps within 0.4 to 1.4 V, to 0.1% in at most six runs.

On the ring-v1 circuit, band 20 for the range trials kept the 800 MHz code at typical on range 2 in the middle of the bands (a search with band 24 put it on range 3, band 21, with 13% more starve current). The ring with window-gate loads and keepers is slower, and the code is now range 3, band 16. It also leaves no range whose fastest band misses the target at mid vctrl at fast. With band 16, a search on an earlier cut of the stage ended at fast on range 1, band 0 with vctrl at 1.10 and 1.30 V for 750 and 800 MHz, close to the detector's upper flag. The ring with lvt drivers and 7, 10, 14 and 17 starve units spaces its ranges further apart, so the trial band is now 27 (note on the range bits tried at band 27). The same file holds the reader `codes(corner, target_mhz, temp_c)`.

A row of the table is keyed by its corner, its temperature and its target. `make ring-codes` searches the three corners side by side, each at its own temperature, and `POINTS` adds crossings as corner:temp or corner:temp:vdd (for example `POINTS="slow:-40 fast:100:1.71"`), whose rows follow the corners'. A crossing's codes are searched at its own supply, but the supply is not part of the key, so the table holds one row a corner, temperature and target. The benches that read the table take the row of the temperature they run at, so a crossing with no row of its own fails and never runs on another temperature's codes.

## Results

The figures of this section are of the stage with 10 base units, standard nfet drivers and the old bias cell. The note on the ring's ranges on the flat starve reference gives those of the present stage, its code table and its quadrature.

Schematic netlists of commit c184a46 (the band bank with keepers, the front end's window-gate loads and the code table searched on both), simulated by `signoff sim signoff/joniq.toml BENCH --corner C` at each corner on ring_core with its bias cell, ck_s held low through 50 ohm and pulse low. These figures replace those of the tagged commit ring-v1 (532c078), which had neither the window-gate loads nor the keepers and whose figures are given in brackets.

### Tuning range

| Figure | Typical | Slow | Fast | Limit or target |
|---|---|---|---|---|
| f_low_mhz (range 0, band 31, 0.4 V) | 391.1 (406.3) | 344.0 (355.8) | 425.3 (442.5) | at most 600, target 564 |
| f_high_mhz (range 3, band 0, 1.4 V) | 1048.6 (1187.6) | 844.6 (958.1) | 1250.6 (1425.5) | at least 800, target 848 |
| overlap_min_pct | 10.15 (8.13) | 5.09 (3.61) | 20.52 (20.11) | at least 3 |
| band step, mean (%) | 1.22 (1.55) | 1.49 (1.83) | 0.92 (1.22) | about 1.5 |
| band step, largest (%) | 1.53 (1.97) | 1.96 (2.46) | 1.25 (1.81) | at most 2.5 |
| fine span over 0.4 to 1.4 V, least and most (%) | 11.6 to 17.1 | 6.9 to 10.4 | 21.4 to 28.9 | about 12 |
| CPU time of the ring bench (s) | 416 | 402 | not recorded | about 420 |

The band steps and fine spans come from the same runs, over every range and band at 0.4 V and 1.4 V. The fine span is the change from 0.4 V to 1.4 V as a share of the frequency at 0.4 V. It spreads by a factor of about 3 over corners, from 7% at range 3 at slow to 29% at fast, because the fine units follow their own threshold and the latch pfets fight the starved pull-down harder at fast. The loop model should take its gain from the table at each corner rather than from one number. The fast run's CPU time was lost with its timing record, and its two workers ran for 212 s of wall time.

The keepers' junctions on the open bits and the window-gate loads together took about a fifth off the mean band step (1.22% at typical against the plan's 1.5%) and slowed the fastest code at slow to 844.6 MHz, 3.4 MHz short of the 848 MHz design target beside the locked 800 MHz row. The overlap and the largest step gained margin at every corner.

### Corner crossings

The locked rows `range_high_cold` and `band_overlap_cold` hold the ring bench at ss, 1.71 V, -40 C, and `range_low_hot` and `band_overlap_hot` hold it at ff, 1.71 V, 100 C. The beta multiplier's starve current falls as the ring cools (review V1), so at slow and -40 C range 0 runs below 170 MHz. The probe's 6 ns window then saw one rising crossing of I and the bench stopped. A range whose probe sees too few crossings is now probed again with segments of 18 and then 36 ns, which measure down to 83 and 42 MHz, and fails below that. At slow and -40 C range 0 took all three probes, and the other ranges there and every range at the hot crossing took one.

| Figure | Slow, -40 C | Fast, 100 C, 1.71 V | Limit |
|---|---|---|---|
| f_low_mhz (range 0, band 31, 0.4 V) | 162.87 | 678.00 | at most 600 |
| f_high_mhz (range 3, band 0, 1.4 V) | 646.90 | 1220.25 | at least 800 |
| overlap_min_pct | 28.18 | 4.33 | at least 3 |
| band step, mean, least and largest (%) | 1.63, 1.14, 2.32 | 0.86, 0.73, 1.02 | about 1.5, at most 2.5 |
| fine span over 0.4 to 1.4 V, least and most (%) | 30.63 to 36.72 | 5.30 to 7.00 | about 12 |
| CPU time of the ring bench (s) | 994 for two points | 357 | |

Runs: `signoff sim signoff/joniq.toml ring --corner slow --at temp=-40` and `signoff sim signoff/joniq.toml ring --corner fast --at temp=100 --at vdd=1.71` on commit fb34aa2, side by side, schematic. At slow, `--at temp=-40` also runs the hot rows' point with vdd = 1.71 V, the slow corner's own supply, so that run held two identical points and printed the same figures for both. signoff reads `--at temp=100,vdd=1.71` as a sweep of temperatures and stops, so the fast run gives the two settings separately.

Both range rows miss and stay on `signoff/pending`. The fastest code at slow and -40 C is 153 MHz short, and the slowest code at fast, 100 C and 1.71 V is 78 MHz above 600 MHz. Both overlap rows are met. The fine span grows about fivefold from the hot, fast crossing to the cold, slow one. The starve reference that holds the ring within 5 % over temperature is the fix that review V1 plans.

### Code table

The table in `benches/ring_codes.csv` (commit 6618530) was searched by `make ring-codes` on commit 4ba985a, the three corners side by side at their own temperatures (27, 100 and -40 C). The three corners took 954 CPU s together, 8 to 11 runs a target. Every range and band equals the table of c184a46, searched on 5e25392, and every vctrl is within 0.2 mV of it:

| Corner | Temperature (C) | Target (MHz) | Range | Band | vctrl (V) |
|---|---|---|---|---|---|
| typical | 27 | 600 | 1 | 14 | 0.8906 |
| typical | 27 | 650 | 1 | 7 | 0.8361 |
| typical | 27 | 700 | 2 | 18 | 0.8449 |
| typical | 27 | 750 | 2 | 13 | 0.8830 |
| typical | 27 | 800 | 3 | 16 | 0.8866 |
| slow | 100 | 600 | 2 | 15 | 0.8563 |
| slow | 100 | 650 | 3 | 14 | 0.8275 |
| slow | 100 | 700 | 3 | 9 | 0.8259 |
| slow | 100 | 750 | 3 | 5 | 0.8728 |
| slow | 100 | 800 | 3 | 1 | 0.8598 |
| fast | -40 | 600 | 1 | 19 | 0.8762 |
| fast | -40 | 650 | 1 | 11 | 0.8974 |
| fast | -40 | 700 | 1 | 3 | 0.8816 |
| fast | -40 | 750 | 1 | 0 | 0.9965 |
| fast | -40 | 800 | 2 | 14 | 0.8860 |

The table holds no crossing rows. At ss, 1.71 V, -40 C the fastest code runs at 646.90 MHz and at ff, 1.71 V, 100 C the slowest at 678.00 MHz (section Corner crossings), so neither crossing reaches every target and `make ring-codes POINTS=...` was not run there.

Every vctrl lies between the detector's flags (0.45 and 1.35 V). At slow the 800 MHz code is one band from the fastest (band 1), and at typical it moved from range 2 to range 3 against the table of ring-v1 (range 2, band 14, 0.8281 V), because the front end's window-gate loads and then the keepers' junctions slowed the ring. On the old code ring_drift at typical read 761.4 MHz on commit 61b5e16 (window-gate loads, no keepers) and 730.7 MHz on d5d0816 (keepers).

### Quadrature and power

`benches/ring_iq.sp` takes each ring's code from the table, trims vctrl by one secant step from two short runs 0.1 V apart (25 ps steps, bounded to 0.3 V), because mismatch moves a ring by about 1.5%, and then measures five cycles at 10 ps after 16 ns. It prints the trim (vctrl_trim_600_mv, vctrl_trim_800_mv) and the frequency of each trimmed ring against its target with the other figures. The larger of the two frequency errors is `frequency_error_pct`, whose row `ring_iq_frequency` fails beyond 3%, so a table that does not fit the netlist, or a fault that moves the ring, fails a row of its own while the quadrature error of the same run is still printed. Runs: `signoff sim signoff/joniq.toml ring_iq --corner C --samples 0` at each corner on commit c184a46.

The deck once chose its codes by comparing vdd with 1.75 and 1.85 V, so a crossing at fast and 1.71 V would have run on the slow codes. `benches/ring_deck.py` now runs it as a command bench. It writes the deck from the same body with each ring's code as parameters (a_r1 to a_vctrl and b_r1 to b_vctrl), taken from the table's row for the run's corner and temperature, and relays the figures that ngspice prints. Where the table has no row it fails with one line, for example `ring_iq: no code for slow at -40 C in benches/ring_codes.csv`. `ring_drift` runs the same way at the 800 MHz code. signoff's header carries each mismatch sample's seed, and the trim's reruns stay in one ngspice session, so each sample keeps its mismatch through the trim. `signoff sim signoff/joniq.toml ring_iq --corner typical`, with its 30 mismatch samples, printed the same nine figures to every digit in the nominal run and in each sample as a deck bench on commit 1cec76e and as a command bench on 4ba985a (the table of c184a46 in both). The command bench took 1836 CPU s for the 31 runs, three at a time.

On the table of 6618530, `signoff sim signoff/joniq.toml ring_iq ring_drift --corner typical,slow,fast --samples 0` gave quad_error_deg of -2.51, -1.92 and -2.96 deg, frequency_error_pct of +0.16, +0.21 and +0.22 % and ring_drift's drift_mhz of -0.024, -0.014 and +0.004 MHz, 357 CPU s for the six runs. `signoff sim signoff/joniq.toml ring_iq --corner slow --at temp=-40` stopped with `ring_iq: no code for slow at -40 C in benches/ring_codes.csv`, and both rows read no value there.

| Figure (ring_iq) | Typical | Slow | Fast |
|---|---|---|---|
| quad_error_deg (the larger of 600 and 800 MHz) | -2.50 | -1.91 | -2.96 |
| quad error at 600 / 800 MHz (deg) | -2.50 / -1.80 | -1.70 / -1.91 | -2.96 / -2.77 |
| frequency_error_pct, 600 / 800 MHz (%) | +0.11 / +0.16 | +0.10 / +0.21 | +0.10 / +0.22 |
| vctrl trim, 600 / 800 MHz (mV) | 0.4 / 4.6 | 0.6 / 17.6 | 1.5 / 4.3 |
| ring supply at 800 MHz (mW) | 2.55 | 2.06 | 2.62 |
| CPU time (s) | 63 | 55 | 55 |

On ring-v1 (commit 6b96195) the same bench gave quad_error_deg of -2.43, -1.64 and -3.52 deg and a ring supply of 2.24, 1.97 and 2.06 mW. Those figures are superseded.

With 30 mismatch samples at typical (`signoff sim signoff/joniq.toml ring_iq --corner typical --samples 30` on commit c184a46), quad_error_deg ranges from -3.75 to -1.87 deg with a standard deviation of 0.48 deg. signoff puts mean - 3 sigma at -3.99 deg and mean + 3 sigma at -1.08 deg, so the row `iq_error_mismatch` holds by 0.01 deg only (-3.72 deg on ring-v1, superseded). The samples needed trims of -141 to +118 mV, and every trimmed ring came within 0.6% of its target. The run took 1954 CPU s for the nominal run and the 30 samples, about a minute each.

The ring's supply at 800 MHz is read over the last 11 ns of the ring_iq run at the table's 800 MHz code, and includes the charging of every load on the outputs and the 25 uA of the keepers' reference. It is 2.55 mW at typical against the 2.5 mW target, because the 800 MHz code moved from range 2 to range 3, whose two more starve units draw about 13% more current.

The quadrature error above is negative at every corner, near -2 to -3 deg, and about 0.3 deg of it comes from stage 0's heads. The rest came from unequal loads in ring_core, because p3 and n3 carried the injector's output drains and 6 fF of wire that p1 and n1 did not (note on the quadrature error of the loads). Stage 1 now carries a dummy of both, and ring_iq gives -0.28, -0.13 and -0.46 deg and a ring supply of 2.60, 2.10 and 2.70 mW at 800 MHz, with the code table of c184a46 trimmed by up to 197 mV (ring_iq in signoff sim on bf04049, schematic, quadrature balance note).

## Start-up

`benches/ring_start.sp` releases three ring cores, each with its bias, from all-low, all-high and 1,0,1,0 outputs at range 0, band 31, vctrl 0.4 V, and counts the rising crossings of I from 20 to 50 ns.

| Initial outputs | Typical | Slow | Fast |
|---|---|---|---|
| all low (start_low) | 1 | 1 | 1 |
| all high (start_high) | 1 | 1 | 1 |
| 1,0,1,0 (start_alternate) | 1 | 1 | 1 |

Run: `signoff sim signoff/joniq.toml ring_start --corner C` at each corner on commit 5e25392 (the circuit of c184a46, with the keepers and the window-gate loads), 46, 48 and 52 CPU s. The earlier run on commit 52472bb, before both, gave the same. The hold was also checked by an operating point with en low (note on stage 0's hold). The runs at slow-cold and fast-hot-low-supply with 30 mismatch seeds, which review D6 asks for, were not made.

## Searched quadrature

`make ring-iq-search` runs `benches/ring_iq_search.sp`, which searches the codes for 600 and 800 MHz in its own run as the logic does and then measures ten cycles at 5 ps. It is the check that the table and the search agree and is not part of sign-off.

The figures below are of the ring-v1 circuit and its table, and are superseded. The target was not run again on the band bank with keepers.

| Figure (ring_iq_search) | Typical | Slow | Fast |
|---|---|---|---|
| code found for 600 MHz (range, band) | 1, 19 | 2, 19 | 0, 8 |
| code found for 800 MHz (range, band) | 2, 14 | 3, 7 | 1, 3 |
| quad error at 600 / 800 MHz (deg) | -2.41 / -1.87 | -1.55 / -1.64 | -3.52 / -3.50 |
| CPU time (s) | 166 | 166 | 166 |

Run: `make ring-iq-search` on commit 15edfe7 (circuit as tagged), 8.3 CPU minutes for the three corners. The searched codes equal the table's at every corner, and the quadrature errors agree with ring_iq's within 0.03 deg. A first run of this target found range 3, band 21 for 800 MHz at typical: the deck started its band bits at ones, so its range trials ran at band 31 (the old rule) rather than band 20. The bits now start at zero.

## Warm-up after the ring starts

When the ring starts, its foot nodes rise from 0 to about 0.4 V, and the starve units' gate charge kicks vbn_ring by about 0.1 V. vbn_ring recovers in 10 to 15 ns, and the frequency reads low by up to 4% until it has. Every ring bench therefore measures after a warm-up of 16 ns.
