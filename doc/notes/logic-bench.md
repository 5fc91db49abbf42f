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

The FD pulse of a period is the model's single-quadrant step between the last two samples, allowed by mode_fd and the gate of its direction, or a forced pulse on fd_force_up or fd_force_dn. It moves v_ctrl by the corner's fd_up_v or fd_dn_v. pd_up and pd_dn move it by pd_up_v or pd_dn_v, and pump_rst holds it at vrst_v for the period. The signs are those of the detector note. With I = cos and Q = sin of the ring's phase, a fast ring steps 11, 01, 00, 10 and is pumped down. The transistor detector has no input for the forced pulses, so `benches/logic.py --detector-as-built` (the logic_as_built bench, `make logic-as-built`) runs every case with the step alone.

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

`tests/cases/measured_{typical,slow,fast}.json` are the model bench's own measured dicts, copied by `make model-parameters` (`benches/model.py --copy-measured`), each with a `generated` key and a `run` field naming its run: typical from the model bench on c4ab55b, slow and fast from `signoff sim signoff/joniq.toml model --corner slow|fast` on 1adb549, all on the schematic netlists. They replaced the dicts first typed in from recorded runs (`python3 benches/logic_cases.py write-measured`, kept for reference), which held a wider fine span and a steadier gain below v_ctrl 0.9 V than the ring measures.

The harness writes FD_PULSES in every case, after MULTIPLIER, as the pulses worth one count at the corner's FD step on the code for M (`cosim.forced_pulses`): 22, 38 and 13 at typical, slow and fast for M = 16 with the typed-in dicts. The reset value of 32 is 2.5 counts at fast.

## Results

`signoff sim signoff/joniq.toml logic --corner typical` on 76c871a (the model bench's dicts): failures 0 of 63, unknown_outputs 0, calibration_failure_reported 1, 50,597 reference periods, cpu_s 30.9, 19 s of wall time. All figures are from the model. The same run on fdb61c8, before the FD weight was kept through PD, missed 1 (cpu_s 27.5), slow M = 12 at +36 MHz, and gave every other lock time below. On a7b3272 it missed the same case (cpu_s 33.8). The same run on a29efcb, before the fine curve followed the measured points, missed 3 (cpu_s 28.5), with the figures of 19ea81a. On 6ed086a, before the slower band and the FD weight of `joniq_ctrl`, it missed 10 (joniq_ctrl note, section Placed search ends).

Cold starts, lock time from reset release (us), every one at exactly M:

| M | typical | slow | fast |
|---|---|---|---|
| 12 | 6.35 | 7.81 | 6.37 |
| 13 | 7.23 | 6.37 | 6.35 |
| 14 | 7.37 | 7.67 | 6.57 |
| 15 | 7.59 | 6.77 | 7.93 |
| 16 | 6.21 | 7.37 | 6.57 |

Placed search ends, lock time (us) and, in brackets, the ring's offset on the code that FD started from (MHz). An offset near −20 MHz is the next slower band, taken after a final count 2 or more above 4M.

| Corner, M | −12 MHz | +5 MHz | +15 MHz | +24 MHz | +30 MHz | +36 MHz |
|---|---|---|---|---|---|---|
| typical, 12 | 7.19 (−4.5) | 7.21 (+5.0) | 7.75 (−19.6) | 7.91 (−20.0) | 7.57 (−20.0) | 7.93 (−20.0) |
| typical, 16 | 7.07 (−2.3) | 7.25 (+4.4) | 7.57 (+15.0) | 7.71 (−19.4) | 7.71 (−19.4) | 8.01 (−19.4) |
| slow, 12 | 7.57 (+5.1) | 7.89 (+4.7) | 8.09 (+14.7) | 9.45 (−19.8) | 9.85 (−19.8) | 9.83 (−19.8) |
| slow, 16 | 7.11 (+2.6) | 7.35 (+4.7) | 7.65 (+14.7) | 8.69 (−19.7) | 8.71 (−19.7) | 8.73 (−19.7) |
| fast, 12 | 7.01 (−11.3) | 7.29 (+5.0) | 7.53 (+14.3) | 7.09 (−19.3) | 7.33 (−19.3) | 7.15 (−19.3) |
| fast, 16 | 6.69 (+2.1) | 6.77 (+5.0) | 7.11 (+14.0) | 7.37 (−19.0) | 7.33 (−19.0) | 7.03 (−19.0) |

A band placed at −12 MHz mostly read 4M − 1, so the search kept the next faster band and the −12 MHz start was reached only at fast, M = 12.

| Case | Result |
|---|---|
| `reference_too_slow` | pass: cal_fail in state 5 (FAIL) on range 0, band 31, STATUS 0xb4, no lock |
| `reference_too_fast` | pass: cal_fail in state 5 on range 3, band 0, STATUS 0xb4, no lock |
| `dead_first_window` | pass: one restart, lock at 7.53 us |
| `dead_ring` | pass: ring_fault after two starts, STATUS 0xd8, no cal_fail |
| `noise_seed1` to `3` | pass: lock at 6.57 to 6.61 us, 6,400 periods with no lol, the window synchroniser resolved 6 or 7 edges at random in each |
| `crossing_rise`, `crossing_fall` | pass: lock at 1.73 us, 200 periods with no lol |
| `multiplier_change` | pass: lock at M = 15, 15.78 us after the write, with 2 band steps |
| `temperature_ramp` | pass: 2 band steps, 336 periods apart, lock at 16 at the end, v_ctrl 1.289 V |
| `reset_while_locked` | pass: lock 6.54 us after the second release |

Slow M = 12 with the search placed 36 MHz fast was the last miss. The placement leaves the band 23.8 MHz or more fast and the next slower one 19.8 MHz slow, and the slower band reaches 600 MHz only at 1.346 V, above the slow vctrl_high set point, where an FD step moves it about 0.10 MHz. On fdb61c8 lock rose at 10.47 us, past the 10 us of the rule, and was lost three periods later. With the FD weight kept through PD, the one slip before lock is followed by an FD step with three extra pulses, and lock rises at 9.83 us (joniq_ctrl note, section Placed search ends). The case still enters PD with the ring 0.51 MHz slow, beyond the realignment's capture there, and its error in lock reaches -0.222 cycle within the 40 periods that it holds, so its margin is small. The cases at +24 and +30 MHz lock at 9.45 and 9.85 us on the same band. These offsets are beyond the largest band step of any corner (1.96 % at slow, 16 MHz at 800 MHz), since the cases place the search end as the design review's worst case did before the range bits, but the cases stay as written.

The earlier run on 9ce942d with the typed-in dicts missed 4 cases, whose causes were mended: a model that lost or repeated a clk_div edge when the kick carried its count across a multiple of 8 (the model now keeps the next edge as state), and an FD that swung about lock at fast (joniq_ctrl now hands over to PD on an FD step against the one before). With both mends and the typed-in dicts the bench missed none (`python3 benches/logic.py` on 1581699).

## Failures met

- The first cold starts at M = 12 to 15 all ended on counts of 64. The harness never wrote MULTIPLIER, so `joniq_ctrl` searched for its reset value of 16. M is now written 3 periods after every reset release.
- The crossing cases wrote BAND and MULTIPLIER in the same period, and the second write replaced the first, so the count was held against 64 and the FD pumped a 650 MHz ring to the rail. The register port now takes one write a period from a queue.
- An event timed from lock fired again at every later lock, so `reset_while_locked` reset the loop every 8 us. Each event now acts once.
- On the joniq_ctrl of 61f6a0c, 49 of the 63 cases missed. Near lock the PD path's bang-bang steps (0.0034 cycle of static error each at typical) carried the error across the Schmitt trip of i_sign (±0.0024 cycle), and every flip ended PD mode or lock. joniq_ctrl of 4a988e8 counts only a change of q_sign as a quadrant change in PD mode and in lock, and runs N = 1 once an acquisition, which left the 4 misses above.
