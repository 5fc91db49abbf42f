# Logic bench

The logic bench closes `joniq_ctrl` around the sampled model. The RTL runs in Icarus under cocotb, and the ring, front end and detector are `model.Loop`, advanced one reference period at every rising edge of clk. The same harness, `joniq/cosim.py`, gives `cold_start()` to the model bench and `make demo`. `benches/logic.py` is the signoff bench `logic`, with no corners, and `benches/logic_cases.py` holds its cases, their pass rules and the writer of the measured dicts.

## Harness

One cocotb test in `joniq/cosim.py` runs a list of cases one after another in one Icarus simulation, with a reset of four periods before each. clk runs at 20 ns. rst_n is released at a falling edge of clk, and MULTIPLIER is written 3 periods later, while the sequence waits for the bias. Every reference period then goes as follows.

| Time after the clk edge | Action |
|---|---|
| 0, read-only phase | the outputs that `joniq_ctrl` registered at the edge are read, with reg_rdata |
| 0 | `Loop.sample()`, FD and PD pump steps, `Loop.advance()` for the period |
| 1 ps | register port: at most one write a period, otherwise reg_addr alternates between STATUS and COUNT |
| 1.5 ns | pd_sign of this edge's sample |
| 10.5 ns | i_sign and q_sign of this edge's sample, vctrl_high and vctrl_low after the period's pump step |
| as returned by `advance()` | clk_div rising edges, each falling 4 ring cycles later |

The FD pulse of a period is the model's single-quadrant step between the last two samples, allowed by mode_fd and the gate of its direction, or a forced pulse on fd_force_up or fd_force_dn. It moves v_ctrl by the corner's fd_up_v or fd_dn_v. pd_up and pd_dn move it by pd_up_v or pd_dn_v, and pump_rst holds it at vrst_v for the period. The signs are those of the detector note. With I = cos and Q = sin of the ring's phase, a fast ring steps 11, 01, 00, 10 and is pumped down.

The loop is made when en_bias rises, with the bias settling of the model running from that edge. Its clk_div edges are dropped until en_ring first rises, 15 periods later. A later fall of en_ring calls `Loop.enable(False)`, and the next rise calls `enable(True)`, so the bias settling restarts at a ring restart. A dead ring is `ring_alive = False` for the first starts that a case names.

Each case can move the ring's frequency through a wrapper of the corner's `Parameters.frequency`:

- a scale on every code, standing for a reference that is too slow (2, a 25 MHz reference) or too fast (0.5, a 100 MHz reference);
- a placed search end: in each range, the slowest band at or above M·50 MHz at vrst and every faster band are shifted so that this band sits at the case's offset, and every slower band is lowered so that the next one sits 20 MHz below M·50 MHz. The model's own `shift_hz` moves every code alike, so it cannot leave the search beyond one band step from M·50 MHz;
- a constant offset that puts a preset code at M·50 MHz plus 0.5 MHz;
- a drift, the same for every code, updated every period.

Every period gives one row of a CSV trace: time from the last reset release, STATUS state bits, STATUS, COUNT, en_ring, range, band, beta, mode_fd, the FD and PD pulses, pump_rst, v_ctrl, the ring against M·50 MHz, the sampled error, the quadrant, lock, lol, cal_fail, ring_fault, the ring cycles of the period (`Loop.last_cycles`) and M. STATUS and COUNT are read on alternate periods, so each lags by up to two periods.

`rtl/tb/joniq_sync_random.sv` replaces `rtl/joniq_sync.sv` where a case asks for it. Its first flop takes a random value (seeded by `+sync_seed`) when d moves within 0.1 ns before or after a clock edge, and it counts those edges. The bench prints that count for the count window's synchroniser. In lock the clk_div edges sit at a fixed offset from clk, and few starts put that offset inside the aperture. The noise cases therefore move every clk_div edge later by 1.5 ps a period from lock on, as a prescaler delay that drifts with temperature would. Over 200 windows that is 9.6 ns, about one clk_div period at 800 MHz, so an edge crosses the aperture once, and the count is changed by less than 0.01 a window.

`make demo` runs `cold_start` at typical for M = 16 from `tests/cases/measured_typical.json` and draws `doc/plots/lock_model_typical.png`: the ring against M·50 MHz, v_ctrl and the codes against time, with the search, FD mode, PD mode and lock shaded. On 9ce942d it locked at 7.57 us (model) and took 8.2 s.

## Measured dicts

`tests/cases/measured_{typical,slow,fast}.json` are written by `python3 benches/logic_cases.py write-measured` from figures typed into that file, and each file's `run` field names the runs. They stand until the model bench writes its own.

- Ring points are not measured at the codes that the fit needs. A fit of range scales, one band capacitance and a shared quadratic fine curve to the code table in `benches/ring_codes.csv`, f_low and f_high and the mean band step of the ring bench, and the loop bench's tuning gain gives every range at bands 0, 8, 16, 24 and 31 and v_ctrl 0.4, 0.9 and 1.4 V. The slow table has no code on range 1, so its range 1 keeps the typical ratio to range 0. The fit holds the code table within 0.5% and the gain within 0.1%. The fine span it gives at range 3 (24% at typical) is wider than the ring bench's 11.6 to 17.1%, because the loop's gain near 0.89 V and the span cannot both be met by one quadratic, and the gain was kept.
- The injector figures are those of `make injector-sweep` on 27d3fb7 and the three multipliers rerun on 463022f. No bench prints the held I's limit, so it is the held slope over 0.05 cycle, the linear span in the loop note. The shifts at both signs are absent, so the model takes g as symmetric.
- Pump steps, Schmitt trips and flags come from the detector note (6bdafab), and the bias settling from `bias_settle` (5e25392, the time to 1%, which the model takes as a time constant).

## Cases

Run lengths are in reference periods. A cold start runs to 40 periods after lock, so that a window is counted in lock, or to 560 periods (10 us with those 40).

| Case | Setup | Pass rule |
|---|---|---|
| `CORNER_mM` (15) | every M at each corner | lock within 10 us of reset release, held to the end, M cycles in the last period, last count within 4M ± 1 |
| `CORNER_mM_search_end_±XMHz` (36) | M = 12 and 16, search end placed at −12, +5, +15, +24, +30 and +36 MHz | as above |
| `reference_too_slow` | typical, M = 12, every code doubled | cal_fail and STATUS bit 2 at the end, never lock, no ring_fault |
| `reference_too_fast` | typical, M = 16, every code halved | the same; the line names the state and code it ends on |
| `dead_first_window` | typical, M = 16, ring dead at its first start | exactly one restart, then lock at M, no ring_fault or cal_fail (no time bound) |
| `dead_ring` | typical, M = 16, ring never alive | ring_fault and STATUS bit 3 at the end, no cal_fail |
| `noise_seedN` (3) | typical, M = 16, 0.004 cycle rms on the sampled error, seeds 1 to 3, random synchroniser, clk_div drifting 1.5 ps a period in lock | lock within 10 us, then 200 windows (6,400 periods) with no rise of lol, and at least one window edge resolved at random |
| `crossing_rise`, `crossing_fall` | typical, M = 13, BAND override to the model's code for 650 MHz, ring 0.5 MHz fast, started at the crossing | lock within 10 us, then 200 periods with no rise of lol |
| `multiplier_change` | typical, M = 16 to 15, written 20 periods after lock | lock lost, then lock at 15 with count 60 ± 1 held to the end and no cal_fail, within 1,500 periods |
| `temperature_ramp` | typical, M = 16, every code falling at the rate that takes v_ctrl from 0.9 V to the high flag in 50 us, for 50 us from lock | at least one band step, no two within 32 periods, no cal_fail, lock at M at the end |
| `reset_while_locked` | typical, M = 16, rst_n low for one period 20 periods after lock | lock within 10 us of the second release, no cal_fail, ring_fault or unknown output |

The noise sigma is 0.004 cycle rms until the jitter estimate gives one. A case with any unknown output after reset release fails.

Each period the harness also checks the model's clk_div edges against its divider count (`Loop.divider_cycles` before the sample and after the free run). A case line names any edge that the model lost or repeated.

`calibration_failure_reported` is 1 when `reference_too_slow` passes. `unknown_outputs` is what `rtl/tb/joniq_ctrl_reset_tb.sv` prints, and the bench checks that its exit status agrees. The bench exits non-zero when an input file is missing, the RTL or the reset test does not compile, a simulation ends without results, or a line it reads cannot be parsed. A failed case only counts in `failures`.

## Results

`signoff sim signoff/joniq.toml logic --corner typical` on 9ce942d (model of d74e816, joniq_ctrl of 4a988e8): failures 4 of 63, unknown_outputs 0, calibration_failure_reported 1, 51,809 reference periods, cpu_s 52.1, 32.6 s of wall time with two Icarus runs side by side. All figures are from the model.

Cold starts, lock time from reset release (us):

| M | typical | slow | fast |
|---|---|---|---|
| 12 | 7.71 | 6.37 | miss: lock at 6.99, lost 28 periods later on a count of 46 |
| 13 | 7.71 | 8.13 | 7.19 |
| 14 | 6.35 | 8.47 | 6.55 |
| 15 | 6.73 | 7.41 | 6.77 |
| 16 | 7.57 | 8.73 | miss: no lock within 10 us |

Placed search ends, lock time (us) and, in brackets, the offset where the search ended (MHz):

| Corner, M | −12 MHz | +5 MHz | +15 MHz | +24 MHz | +30 MHz | +36 MHz |
|---|---|---|---|---|---|---|
| typical, 12 | 7.33 (−4.6) | 7.41 (+5.0) | 6.93 (+14.6) | 8.19 (+23.6) | 8.23 (+29.6) | 9.39 (+35.6) |
| typical, 16 | 7.03 (−2.3) | 6.95 (+5.0) | 7.65 (+14.4) | 7.57 (+23.4) | 7.75 (+29.4) | 7.91 (+35.4) |
| slow, 12 | 8.39 (−3.8) | 9.01 (+5.0) | 9.33 (+14.8) | 9.73 (+23.8) | 9.45 (+29.8) | miss: lock at 10.93 (+35.8) |
| slow, 16 | 8.29 (+2.9) | 7.59 (+4.7) | 8.67 (+14.7) | 8.99 (+23.7) | 9.29 (+29.7) | 9.67 (+35.7) |
| fast, 12 | 6.43 (−1.1) | 6.89 (+5.0) | 7.69 (+14.3) | miss: lock at 10.59 (+23.3) | 8.07 (+29.3) | 7.71 (+35.3) |
| fast, 16 | 6.67 (−3.6) | 6.79 (+4.1) | 6.97 (+14.1) | 7.39 (+23.1) | 7.09 (+29.1) | 7.63 (+35.1) |

The band placed at −12 MHz read 4M − 1 in every run, so the search kept the next faster band and the −12 MHz start was not reached.

| Case | Result |
|---|---|
| `reference_too_slow` | pass: cal_fail in state 5 (FAIL) on range 0, band 31, STATUS 0xb4, no lock |
| `reference_too_fast` | pass: cal_fail in state 5 on range 3, band 0, STATUS 0xb4, no lock |
| `dead_first_window` | pass: one restart, lock at 7.95 us |
| `dead_ring` | pass: ring_fault after two starts, STATUS 0xd8, no cal_fail |
| `noise_seed1` to `3` | pass: lock at 7.57 us, 6,400 periods with no lol, the window synchroniser resolved 8 edges at random in each |
| `crossing_rise`, `crossing_fall` | pass: lock at 1.73 us, 200 periods with no lol |
| `multiplier_change` | pass: lock at M = 15, 4.02 us after the write, no band step |
| `temperature_ramp` | pass: 4 band steps, 344 periods apart at least, lock at 16 at the end, v_ctrl 1.249 V |
| `reset_while_locked` | pass: lock 7.58 us after the second release |

The four misses:

- `fast_m16` stays in FD mode. The FD step at fast is 3.40 mV, 0.95 MHz at the fitted gain of 278 MHz/V, and near lock each flip of i_sign gives a pulse that throws the ring past the realignment's hold, so i_sign flips back within 3 periods (87 FD pulses in the last 260 periods, the ring between −0.58 and +0.70 MHz). PD mode is never reached.
- `fast_m12` locked at 6.99 us and read a count of 46 in lock, which raised lol and forced 32 FD pulses. The model lost 2 clk_div edges in that window: its kick at the reference edge carried the divider across a multiple of 8, and `advance` then returned no edge for it. In the same run the clk_div edges sat within 10 ps of the clk edges.
- `slow_m12_search_end_+36mhz` and `fast_m12_search_end_+24mhz` locked, at 10.93 and 10.59 us, after the 10 us limit.

The same run shows the model repeating an edge where the kick moves the divider back across a multiple of 8 (13 in `typical_m16_search_end_+30mhz`, 23 in `slow_m16_search_end_+24mhz`, 1 each in `slow_m12_search_end_+15mhz` and `temperature_ramp`). In `typical_m16_search_end_+30mhz` the repeated edges fell within 2 ps of the edge before, so `joniq_ctrl` saw one rising edge each time, and the cases with repeated edges passed.

## Failures met

- The first cold starts at M = 12 to 15 all ended on counts of 64. The harness never wrote MULTIPLIER, so `joniq_ctrl` searched for its reset value of 16. M is now written 3 periods after every reset release.
- The crossing cases wrote BAND and MULTIPLIER in the same period, and the second write replaced the first, so the count was held against 64 and the FD pumped a 650 MHz ring to the rail. The register port now takes one write a period from a queue.
- An event timed from lock fired again at every later lock, so `reset_while_locked` reset the loop every 8 us. Each event now acts once.
- On the joniq_ctrl of 61f6a0c, 49 of the 63 cases missed. Near lock the PD path's bang-bang steps (0.0034 cycle of static error each at typical) carried the error across the Schmitt trip of i_sign (±0.0024 cycle), and every flip ended PD mode or lock. joniq_ctrl of 4a988e8 counts only a change of q_sign as a quadrant change in PD mode and in lock, and runs N = 1 once an acquisition, which left the 4 misses above.
