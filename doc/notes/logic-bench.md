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
| `multiplier_change` | typical, M = 12 to 13, written 20 periods after lock | lock lost, then lock at 13 with count 52 ± 1 and no cal_fail, within 1,500 periods |
| `temperature_ramp` | typical, M = 12, every code falling at the rate that takes v_ctrl from 0.9 V to the high flag in 50 us, for 50 us from lock | at least one band step, no two within 32 periods, no cal_fail, lock at M at the end |
| `reset_while_locked` | typical, M = 12, rst_n low for one period 20 periods after lock | lock within 10 us of the second release, no cal_fail, ring_fault or unknown output |

The cases that act on a locked loop start from M = 12 at typical, because that is the typical cold start that locked with the RTL and model of this round, and an event on a loop that never locked tests nothing. The noise sigma is 0.004 cycle rms until the jitter estimate gives one. A case with any unknown output after reset release fails.

`calibration_failure_reported` is 1 when `reference_too_slow` passes. `unknown_outputs` is what `rtl/tb/joniq_ctrl_reset_tb.sv` prints, and the bench checks that its exit status agrees. The bench exits non-zero when an input file is missing, the RTL or the reset test does not compile, a simulation ends without results, or a line it reads cannot be parsed. A failed case only counts in `failures`.

## Results

`signoff sim signoff/joniq.toml logic --corner typical` on 5c64f18 (model, RTL of 61f6a0c): failures 49 of 63, unknown_outputs 0, calibration_failure_reported 1, 38,247 reference periods, cpu_s 33.5, 20.6 s of wall time with two Icarus runs side by side. Every case below is a listed miss unless it gives a lock time.

Cold starts:

| M | typical | slow | fast |
|---|---|---|---|
| 12 | 6.95 us | miss, lock at 9.75 us lost after 33 periods | miss, no lock |
| 13 | miss, no lock | miss, lock at 9.69 us lost after 38 periods | 8.73 us |
| 14 | miss, no lock | 9.11 us | miss, lock at 6.81 us lost after 40 periods |
| 15 | miss, no lock | miss, lock at 8.05 us lost after 7 periods | miss, no lock |
| 16 | miss, no lock | miss, lock at 9.01 us lost after 21 periods | miss, no lock |

Placed search ends, with the offset where the search actually ended:

| Corner, M | −12 MHz | +5 MHz | +15 MHz | +24 MHz | +30 MHz | +36 MHz |
|---|---|---|---|---|---|---|
| typical, 12 | 7.59 us (ended −4.1) | 7.45 us (+5.0) | miss (+14.6) | miss (+23.6) | miss (+29.6) | miss (+35.6) |
| typical, 16 | miss (−1.7) | miss (+4.4) | miss (+14.4) | miss (+23.4) | miss (+29.4) | miss (+35.4) |
| slow, 12 | 8.73 us (+4.7) | 8.57 us (+5.0) | miss, lock at 9.09 us lost after 26 periods (+15.0) | miss (+23.8) | miss (+29.8) | miss (+35.8) |
| slow, 16 | miss (+2.9) | 7.79 us (+4.7) | miss (+14.7) | miss (+23.7) | miss (+29.7) | miss (+35.7) |
| fast, 12 | miss (−1.1) | miss, lock at 10.49 us (+5.0) | miss (+14.3) | miss (+23.3) | miss (+29.3) | miss (+35.3) |
| fast, 16 | miss (+3.1) | miss (+5.0) | miss (+14.1) | miss (+23.1) | miss (+29.1) | miss (+35.1) |

The band placed at −12 MHz read 4M − 1 in every run, so the search kept the next faster band. The −12 MHz start was therefore not reached.

| Case | Result |
|---|---|
| `reference_too_slow` | pass: cal_fail in state 5 (FAIL) on range 0, band 31, STATUS 0xb4, no lock |
| `reference_too_fast` | pass: cal_fail in state 5 on range 3, band 0, STATUS 0xb4, no lock |
| `dead_first_window` | miss: one restart as required, then no lock in 900 periods |
| `dead_ring` | pass: ring_fault after two starts, STATUS 0xd8, no cal_fail |
| `noise_seed1` to `3` | miss: no lock within 10 us at 0.004 cycle rms |
| `crossing_rise`, `crossing_fall` | miss: lock at 1.13 us, lol 8 periods later |
| `multiplier_change` | pass: lock at M = 13, 14.28 us after the write, 2 band steps |
| `temperature_ramp` | pass: 3 band steps, 368 periods apart at least, lock at 12 at the end, v_ctrl 1.233 V |
| `reset_while_locked` | pass: lock 7.66 us after the second release |

Almost every miss is one limit cycle near lock. The traces show it at every corner:

- At lock the error rests near the crossing of I, where the held I is within the Schmitt trip (±37.6 mV at typical, ±0.0024 cycle at 15.57 V/cycle). One PD step (0.249 mV, 40 kHz at 162 MHz/V) moves the static error by about 0.0034 cycle at beta 0.24, more than that half-width. The fast PD periods (N = 1) overshoot zero by one to two steps with the PD path's period of latency, so i_sign flips and the quadrant change ends PD mode (crossing_rise: error from +0.0014 to −0.0039 cycle in 6 periods, lol at 1.29 us).
- In FD mode with the count within 4M ± 1 both gates are open, so each flip of i_sign is a single-quadrant step and gives an FD pulse (3.55 mV, 0.58 MHz), and the flip back gives the opposite one. With the zero kick of −0.0016 cycle and a residual offset, the error relaxes past the trip again after 11 to 13 periods (typical_m16), so 16 quiet periods never come.
- The filter of `joniq_ctrl` restarts its 25 periods at N = 1 at every entry to PD mode, so each entry overshoots again.

The noise cases miss for a related reason: 0.004 cycle rms on the error is 62 mV rms of held I against the 37.6 mV trip, so the quadrant changes within a few periods. The random synchroniser resolved none of the count window's edges at random in these runs, because the loop never locked and few windows were counted.

## Failures met

- The first cold starts at M = 12 to 15 all ended on counts of 64. The harness never wrote MULTIPLIER, so `joniq_ctrl` searched for its reset value of 16. M is now written 3 periods after every reset release.
- The crossing cases wrote BAND and MULTIPLIER in the same period, and the second write replaced the first, so the count was held against 64 and the FD pumped a 650 MHz ring to the rail. The register port now takes one write a period from a queue.
- An event timed from lock fired again at every later lock, so `reset_while_locked` reset the loop every 8 us. Each event now acts once.
