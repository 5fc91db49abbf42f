# Ring

The ring is four current-starved pseudo-differential stages (cell `ring_stage`) in a loop, with stage 0 crossed, so p0 follows n3 and n0 follows p3. Stage 2 gives Q and stage 0 gives I. Each output carries a 5-bit MIM bank (cell `band_bank`) and a `cw_*` wire load of 2 fF. The injector drives stage 3, whose nodes p3 and n3 are also the ports inj_p and inj_n.

## Stage

Each half of a stage is an inverter (pfet W=18 L=0.15, nfet W=9 L=0.15) and a latch inverter at a third of that width, which reads the other half's output through the ports latch_in_p and latch_in_n. The ring level ties them to the stage's own outputs. The pfets sit on a head switch and the nfets on a tail switch, one of each for every half. Both tails meet at one foot node, which the starve devices pull down:

| Device | Size | Gate | Current at typical |
|---|---|---|---|
| base starve | nfet W=10 L=0.5 | vbn_ring | 250 uA |
| range bit 0 | nfet W=5 L=0.5, switch W=5 L=0.15 | vbn_ring | 125 uA |
| range bit 1 | nfet W=15 L=0.5, switch W=12 L=0.15 | vbn_ring | 375 uA |
| fine | nfet W=1.2 L=1, and W=1 and W=4 on the two range fingers | vctrl | 0 at 0.4 V, rising with vctrl |

The currents in the table are those of the mirrors in saturation. The rising edges are fast, so the falling edge through the starved tail sets the delay, and frequency rises with the tail current. The fine devices sit in parallel with the base and range devices and scale with the range, so vctrl keeps a similar share of the tail current in every range. The pfets and nfets of the switching devices use the minimum length, because at L=0.3 um the drivers limited the current before the tail did and the range had little effect (see the note on the slow corner). The current-setting devices use L=0.5 um and L=1 um.

## Band bank

A unit is two 1 um x 1 um cap_mim_m3_1 in series (about 1 fF). Bit k holds 2^k units, an nfet switch of W=0.5·2^k um and an always-off nfet keeper of W=0.42·2^k um on the node between the two capacitors, which gives that node a DC path. Band 0 switches in nothing and is the fastest.

## Enable

While en is low, the head and tail switches of stage 0 are off and two small devices hold p0 high and n0 low. The other stages follow, so the ring leaves the hold in the differential mode. Every output carries one hold-sized pfet and nfet, on or off, to keep the loads equal.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| en | in | high runs the ring, low holds stage 0 at p0 = 1, n0 = 0 |
| vbn_ring | in | gate of the 200 uA, W=8 L=0.5 reference diode in `bias` |
| vctrl | in | fine control, 0.4 to 1.4 V, frequency rises with vctrl |
| range[1:0] | in | starve current steps |
| band[4:0] | in | MIM units per output, 0 is the fastest band |
| p0..p3, n0..n3 | out | stage outputs, I = p0 - n0, Q = p2 - n2 |
| inj_p, inj_n | inout | p3 and n3, joined inside by zero-volt net ties |

## Results

Schematic netlists with the real loads of every output (one `sample_hold` input with ck_s held low, one sky130_fd_sc_hd__inv_2) and one `bias` cell per ring. Ring bench runs `work/ring/rbC_tt`, `rbC_ss` and `rbC_ff`, made with `benches/ring.py` and a header like sign-off's (the slow and fast corners with their resistor and capacitor corners). Their netlist predates the latch ports of `ring_stage`, which join the same nodes. A rerun at typical on the netlist of the committed schematics (`work/ring/rbD_tt`) printed the same five figures.

| Figure | Typical | Slow | Fast | Limit | Design target |
|---|---|---|---|---|---|
| f_low_mhz (range 0, band 31, 0.4 V) | 424.3 | 344.9 | 507.9 | at most 600 | at most 564 |
| f_high_mhz (range 3, band 0, 1.4 V) | 1142.5 | 909.3 | 1517.1 | at least 800 | at least 848 |
| centre_low_mhz (range 0, band 31, 0.9 V) | 440.2 | 356.4 | 531.7 | | at most 600 |
| centre_high_mhz (range 3, band 0, 0.9 V) | 1083.4 | 881.1 | 1368.5 | | at least 800 |
| overlap_min_pct | 7.92 | 4.53 | 10.94 | at least 3 | |
| band step, mean over range 0 at 0.9 V (%) | 0.96 | 1.25 | 0.70 | | 1.5 |
| band step, largest over range 0 at 0.9 V (%) | 1.17 | 1.54 | 0.88 | | at most 2.5 |
| fine span at band 0, range 0 (%) | 16.8 | 11.9 | 26.3 | | 12 |
| fine span at band 0, range 3 (%) | 9.0 | 5.9 | 15.9 | | 12 |

The band steps come from the tables `ring_table.csv` that the same runs wrote. The mean step is below the planned 1.5%. A larger unit would bring the mean to 1.5% at typical but would put the largest step near 2.5% at the slow corner, so we kept the smaller unit. The fine span is the change from 0.4 V to 1.4 V as a share of the frequency at 0.4 V. It spreads by a factor of about 4 over ranges and corners, and the fine control is strongly non-linear, because the fine devices follow a square law above their threshold. The loop model should take its gain from the ring tables rather than from one number. At typical, range 0, band 0 gives 572, 593 and 668 MHz at 0.4, 0.9 and 1.4 V, and range 3, band 0 gives 1048, 1083 and 1143 MHz.

The quadrature deck `benches/ring_iq.sp` searches the band codes for 600 and 800 MHz in the run and prints the larger error of the two. At typical the search ends at range 1, band 26 (601 MHz) and range 2, band 26 (800 MHz), and the gain over 0.4 to 1.4 V at the 800 MHz code is 102 MHz/V (ring bench table, typical).

| Figure | Value | Corner | Run |
|---|---|---|---|
| quad_error_deg | 0.06 | typical | `work/ring/run_ring_iq_dbg_tt` |
| quad_error_deg | 0.24 | slow | `work/ring/run_ring_iq_ss` |
| quad_error_deg | 0.13 | fast | `work/ring/run_ring_iq_ff` |
| quad_error_deg, mismatch seeds 1 to 4 | -0.51, -0.33, -0.27, 0.35 | typical | `work/ring/run_ring_iq_ttmm_s*` |
| quad_error_deg with the `latch_wrong_stage` fault | -6.03 | typical | `work/ring/run_ring_iq_dbg_tt_fault` |
| start_low, start_high, start_alternate | 1, 1, 1 | typical | `work/ring/run_ring_start_tt` |
| ring supply at 784 MHz (range 1, band 0, vctrl 1.0 V) | 2.43 mW | typical | `work/ring/power_r1.sp` |
| ring supply at 796 MHz (range 2, band 26, vctrl 0.9 V) | 3.14 mW | typical | `work/ring/power.sp` |

The typical and fault runs used the deck with three progress echoes added, which print the search steps. Four mismatch samples are too few for a 3 sigma figure. They only show that the spread is well inside ±4 degrees. The ring supply includes the charging of the loads. At the code that the search picks for 800 MHz the ring misses its 2.5 mW budget, because the high band adds 26 fF to every node, while band 0 of a lower range stays within it. The drivers were widened for the slow corner (see the note on the slow corner), and that is where the power went.
