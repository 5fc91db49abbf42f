# joniq_ctrl

`joniq_ctrl` is the synthesizer's logic. It runs on the 50 MHz reference, starts the bias and the ring, searches the range and band codes against a count of `clk_div` edges, and then drives the detector through FD and PD modes until lock. It keeps counting in FD and PD, so a count that drifts off 4M brings FD back, and a v_ctrl rail flag can step the band. It has eight 8-bit registers. The PD accumulator is `pd_filter` (see the PD filter note), instanced inside.

The RTL is four files in `rtl/`: `joniq_ctrl.sv`, `joniq_count.sv` (the count window and its handshake), `joniq_sync.sv` (two flip-flops) and `pd_filter.sv`. Every output is a flip-flop in the clk domain and changes just after the rising edge, so the detector sees a stable value from ck_s falling onwards.

## Sequence

Reset is asserted asynchronously and released through two flip-flops on clk. The sequence then runs through these states, whose code is read in STATUS bits 7:5.

| Code | State | What happens |
|---|---|---|
| 0 | START | en_bias rises at once. After 15 periods (0.3 us) en_ring rises and the search begins. |
| 1 | RESTART | en_ring is held low for 32 periods after the first zero count, then the search begins again. |
| 2 | SEARCH | Seven count windows, range bits then band bits, with v_ctrl held at vrst. |
| 3 | FD | Quadrature FD with the count gate, forced FD pulses and band steps. |
| 4 | PD | pd_filter drives pd_up and pd_dn. Lock rises here. |
| 5 | FAIL | cal_fail. No band reaches the target. |
| 6 | FAULT | ring_fault. A second zero count, ring off. |

A band override (BAND bit 7) skips SEARCH and goes from START to FD with the register's code. A restart through CONTROL goes back to START from any state and clears every flag.

### Search

The first window opens one period after en_ring rises, so that the ring is running. Each later trial sets its code and opens its window at the same edge. The range bits are tried with the band bits at 11011 (band 27, note on the range bits tried at band 27), and a range bit is kept when the count is at or below 4M. The band bits are then tried from the most significant, starting from band 0, and a band bit is kept when the count is at or above 4M. The search therefore ends, in the range it chose, on the slowest band whose count reaches 4M, as `benches/ring_codes.py` searches for the code table.

The count of the last kept band trial is reused as the FD's first count, so no eighth window is spent. When no band bit was kept (band 0), the final code was never counted, and FD starts with the count unknown (both gates open, PD barred) until the next window.

A search that ends with a count 2 or more above 4M hands FD the next slower band instead. The fine curve flattens below vrst (in the model's fit to the model bench's ring points on a7b3272, 162 MHz/V at 0.9 V and about 18 MHz/V at 0.55 V at typical, M = 16), so a ring that must be pulled down by two counts or more spends most of its FD time where each pulse moves it least. The next slower band is always the last band trial that failed, because the search ends on the slowest band that reaches 4M. Its count at vrst is therefore known, and FD starts from it (gate up when that count is 2 or more below 4M, with forced pulses) with no extra window. After a search that kept every band bit (band 31) no slower band exists, and the rule does not act.

### FD and PD

FD entry holds v_ctrl at vrst for one more period (pump_rst), and the count of the search sets the FD gate:

- A count 2 or more below 4M opens fd_gate_up alone, 2 or more above opens fd_gate_dn alone. Either loads FD_PULSES forced pulses in that direction (fd_force_up or fd_force_dn, high for one period per pulse) and bars PD mode.
- A count within 4M ± 1 opens both gates, and the quadrature FD acts alone.

Windows then follow each other for as long as FD or PD lasts, and every count acts on the gate in the same way, with one exception. A window that saw forced pulses counts a frequency that was still moving, so when it is off in the same direction as those pulses it keeps the gate and bars PD but loads no more pulses. A count off in the other direction loads them.

The FD changes to PD after 16 periods with no quadrant change, with the last count within 4M ± 1, no forced pulse left and CONTROL bit 1 clear. A quadrant change in PD, or a count 2 or more off, returns to FD. The quadrant is the pair of signs at an edge compared with the pair at the edge before. In PD and in lock only a change of q_sign counts, because the held I rests at its zero crossing there and its sign is the PD dither: with the Schmitt trip points at 0.002 to 0.005 cycle of error (37.6 mV over a held-I slope of 15.6 V a cycle at typical), sampled noise of a few thousandths of a cycle flips i_sign and would otherwise raise lol. A slip or a frequency beyond the realignment's capture moves the phase through a quarter cycle and changes q_sign, and the count gate catches a ring off by 2 or more counts. The signs settle about 10 ns after the previous edge, so they need no synchroniser.

FD also changes to PD on the first single-quadrant step against the step before it, with the last count within 4M ± 1 and no forced pulse left. Such a reversal means that the realignment holds the ring at a crossing of I and the FD pulses only swing it about lock. At fast one FD step is about 1 MHz, whose static error of about 0.045 cycle is ten times the Schmitt trip, so every FD pulse flips i_sign and the next pulses the other way. The 16 quiet periods then never come, and the ring stays in FD (the logic bench's case fast_m16). A ring beyond the realignment's capture turns through the quadrants one way, so it makes no reversal. The step is taken by the detector's own rule from the quadrant at the last edge and the signs now.

Each FD step that the gates let through can carry up to three extra pulses in its own direction, on fd_force_up or fd_force_dn in the periods after it. The number follows the ring's gain. In FD with no forced pulse, the steps are counted over intervals of 16 periods. A ring Δf off makes about 64·Δf/f_ref steps in an interval, so the steps measure the offset, and their fall from one interval to the next shows what each pulse moved the ring. A pulse that moves the ring 0.58 MHz (typical at vrst, M = 16) leaves about 0.48 of the steps for the next interval, and one of 0.16 MHz (typical near 0.62 V, slow near 0.65 V) about 0.81. The weight rises by one when an interval keeps more than 3/5 of the steps of the one before, which held at least 3, and drops by one when it keeps less than 3/10. It therefore rises while a step moves the ring less than about 0.4 MHz and drops when it moves it more than about 0.94 MHz. The weight is cleared at FD entry from the search or a band override, at a band step, at a count 2 or more off in PD and at lock, an interval with forced pulses starts the count again, and PD is entered only after the last extra pulse. Before lock the weight is kept through PD and back into FD. PD moves v_ctrl by about 0.25 mV a pulse and leaves the gain as it was, and a ring that was handed over just beyond the realignment's capture slips back into FD, where its next step must carry it into the capture.

FD_PULSES must hold the pulses worth one count (12.5 MHz) at the part's FD step. The logic bench writes it for each corner's parameters (22, 38 and 13 at typical, slow and fast for M = 16, and 29, 50 and 18 for M = 12, from the committed measured dicts) because the reset value of 32 is 2.5 counts at fast.

PD runs at N = 1 for its first 25 periods after each acquisition and at PD_THRESHOLD after them. An acquisition is the entry into FD after the search or a band override, a band step and a count 2 or more off. The 25 periods are counted in `joniq_ctrl`, which drives pd_filter's threshold to 1 while they last, and pd_filter is instanced with its own N = 1 periods set to 0. A quadrant change in PD therefore does not bring N = 1 back.

`lock` rises after 32 periods in PD mode with no quadrant change and the last count within 4M ± 1. Since PD needs 16 quiet periods first, lock comes 48 quiet periods after the last quadrant change. With CONTROL bit 1 set (hold in FD) lock needs 32 quiet periods in FD, and without it lock never rises in FD. `lol` rises when, in lock, the quadrant changes, a count is 2 or more off or the ring stops. FD resumes with band and v_ctrl kept. `lol` stays high until lock rises again.

### Band step and cal_fail

A band step is taken when a synchronised v_ctrl flag is set and either the last count was 2 or more off or `lol` is high. vctrl_high steps one band faster (band − 1), vctrl_low one band slower. The step drives pump_rst for one period, clears the gate and the forced pulses, and marks the window in progress as stale. A stale window's count is ignored, so the next step can only follow a whole window counted after the step. A step is at most once a count window (36 periods).

A step past band 0 or band 31 raises `cal_fail` and stops the sequence in FAIL with v_ctrl at vrst. This is how a reference too slow for any band ends: the search ends on range 0 band 31 with a count far above 4M, FD and its forced pulses pump v_ctrl down until vctrl_low sets, and the step past band 31 fails. It needs those forced pulses, which the detector has no input for yet. Without them the sequence stays in FD on range 0, band 31 with v_ctrl at vrst and raises no cal_fail, and a reference too fast for every band ends on range 3, band 0 with no cal_fail either (`make logic-as-built` on ed37c64, review_R2 and review_V4 on `signoff/pending`). The band does not cross into another range. A BAND override holds the code, so no step is taken under it.

### Dead ring

A window whose handshake never answers counts 0. The first zero count in SEARCH, FD or PD restarts the ring once (RESTART). A second zero count before the next reset or restart raises `ring_fault`, which is separate from `cal_fail`, and turns the ring off.

## Count window and synchronisers

The window is a clk-domain level, high for exactly 32 periods (640 ns). It crosses into the clk_div domain through `joniq_sync`. There the counter is cleared on the first clk_div edge that sees the synchronised window high, and counts every later edge while the window's delayed copy is high. The count is therefore the number of clk_div rising edges between the two clk edges that open and close the window. A synchroniser that resolves either way in its aperture moves either end by one edge, so a count can be 4M ± 1 in lock, which the lock rule allows.

The delayed copy goes back into clk through another `joniq_sync` as the acknowledge. The count is taken once the acknowledge has risen during the window and fallen after it closed. The count stopped at the clk_div edge that lowered the delayed copy, so when the clk domain reads it, two synchroniser stages later, it has been still for about two reference periods and the 8-bit bus crosses without a synchroniser (a hold-stable transfer). A window whose acknowledge never rises counts 0 at once, and one whose acknowledge stays high 12 periods after closing counts 0. The clk_div flip-flops are reset asynchronously by rst_n and released without a synchroniser, because the window is low at every release and each of them already holds its reset value.

| Event | Reference periods after the window opens |
|---|---|
| Window closes | 32 |
| Acknowledge low in clk, count taken (clk_div at 100 MHz) | 36 |
| Next window opens (tracking) or next trial code and window (search) | 36 |
| Latest count before it reads 0 (acknowledge stuck high) | 45 |

The seven search windows take 7 × 36 periods at 100 MHz, and the search ends 5.37 us after reset release in the directed testbench (0.3 us start, one period for the ring, 5.04 us of windows). The lock-time budget of 7.0 us allowed 4.5 us for the seven windows alone, so we are 0.57 us over it before FD starts.

vctrl_high and vctrl_low each pass through a `joniq_sync` on clk. The logic bench can compile its own `joniq_sync` that resolves at random in its aperture.

For timing, clk and clk_div are asynchronous. The paths from the clk_div counter into the clk domain are a hold-stable transfer and can be set as false paths, and the first flip-flop of each `joniq_sync` takes asynchronous data.

## Registers

Writes take effect at the rising edge with reg_write high. reg_rdata is registered: it shows the register at the reg_addr of the previous edge.

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | MULTIPLIER | read, write | 16 | M, 12 to 16. Another value is held at the nearest end and reads back so. |
| 1 | BETA | read, write | 0x03 | bit 7 override, bits 2:0 code. Without override the code follows M (3 for 15 and 16, 4 for 13 and 14, 5 for 12). Reads bit 7 and the code in effect. |
| 2 | BAND | read, write | 0x00 | bit 7 override (skips the search, holds the code, no band steps), bits 6:5 range, bits 4:0 band. Reads bit 7 and the code in effect. |
| 3 | PD_THRESHOLD | read, write | 16 | N after the first 25 PD periods. Values above 31 are held at 31, and 0 acts as 1. |
| 4 | CONTROL | read, write | 0x00 | bit 0 restart the sequence (self-clearing, reads 0), bit 1 hold in FD (no PD mode). |
| 5 | STATUS | read | | bit 0 lock, 1 lol, 2 cal_fail, 3 ring_fault, 4 mode_fd, 7:5 sequence state |
| 6 | COUNT | read | 0 | the last window's count of clk_div rising edges (0 for a dead ring) |
| 7 | FD_PULSES | read, write | 32 | forced FD pulses after a window 2 or more counts off |

## Outputs by state

| Output | START | RESTART | SEARCH | FD | PD | FAIL | FAULT |
|---|---|---|---|---|---|---|---|
| en_bias | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| en_ring | 0 | 0 | 1 | 1 | 1 | 1 | 0 |
| ring_range, band | held | held | trial code | final code, band steps | final code | last code | last code |
| beta | by M or BETA | same | same | same | same | same | same |
| mode_fd | 1 | 1 | 1 | 1 | 0 | 1 | 1 |
| fd_gate_up, fd_gate_dn | 0 | 0 | 0 | count gate | count gate | 0 | 0 |
| fd_force_up, fd_force_dn | 0 | 0 | 0 | forced pulses | 0 | 0 | 0 |
| pd_up, pd_dn | 0 | 0 | 0 | 0 | pd_filter | 0 | 0 |
| pump_rst | 1 | 1 | 1 | one period at entry and at a step | 0 | 1 | 1 |
| lock | 0 | 0 | 0 | with hold in FD | after 32 quiet PD periods | 0 | 0 |

During reset every output is 0 except mode_fd and pump_rst (1) and beta (3).

## Testbenches

We hand-check the sequence with `rtl/tb/joniq_ctrl_tb.sv`, which closes the logic around a behavioural ring, detector and realignment written in the testbench. The ring runs at 953.07 MHz on range 3 band 0, ×1.2 a range step and 1.2% slower a band step, with 20% of its frequency per volt of v_ctrl. At that top frequency band 16 of range 3 runs at exactly 63 counts (787.5 MHz), one below 4M at M = 16. The model realigns by β = 0.23 at the nearer stable crossing of I (saturating at 0.08 cycle), makes an FD step of 3.55 mV for each single-quadrant step of Schmitt signs with a hysteresis of 0.04 of the held amplitude, a PD step of 0.25 mV, and sets the v_ctrl flags at 1.35/1.25 V and 0.45/0.55 V. The testbench counts the clk_div edges of each window itself and checks each count against it, checks every trial code and keep decision against the counts, and runs these cases:

- registers after reset, the M and PD_THRESHOLD limits, the β code by M and its override;
- M = 16: the search ends on range 3 band 15 or 14, within −12.5 MHz to one band step of 800 MHz, locks within 10 us and holds lock and PD mode for 400 periods;
- a temperature ramp to 0.9 of the ring's frequency after lock: the band steps faster on vctrl_high at most once a window, and the loop locks again;
- M = 12, locking within 10 us with β code 5;
- a ring dead at its first start (one restart, then lock), a ring that never starts (ring_fault, ring off), and a ring that stops in lock (lol, one restart, lock again);
- hold in FD (lock in FD mode, then PD once the hold is cleared) and a restart through CONTROL;
- a 20 MHz reference, too slow for any band, ending in cal_fail;
- a BAND override at band 12 (+30 MHz) with FD_PULSES at 26: forced pulses, then lock;
- a search that ends 30 MHz fast on band 15 of range 3, with every slower band 5% lower so that band 16 runs 20 MHz slow: FD starts on band 16 and locks within 10 us;
- a BAND override 10 MHz fast with a fine gain of 4% a volt, so that an FD step moves the ring about 0.11 MHz: the FD weight rises, extra pulses go out and the loop locks within 10 us.

Through every case the testbench also checks that fd_force_up and fd_force_dn are never high outside FD mode.

`rtl/tb/joniq_ctrl_reset_tb.sv` drives every input from one LFSR (clk_div at 101.3 MHz, signs, flags and register writes) and checks all 32 output bits, reg_rdata included, for X or Z at both edges of every clk period after the release of reset. It runs 400 periods after the first release, 400 after a second reset asserted between edges, and 400 after a restart through CONTROL, passing through START, SEARCH, FD, PD and lock. It prints `unknown_outputs = N` and calls `$fatal` when N is above 0. We checked that it fails: with the reset of `band` removed from a scratch copy it counted 95 unknown bits.

| Run | Result | Run time |
|---|---|---|
| `make rtl`, then `vvp -n build/rtl/joniq_ctrl_tb.vvp` on 76c871a | 57 passed, 0 failed | 0.51 s |
| same, search end and lock at M = 16 | search ends 5.37 us, lock 7.21 us after reset release | |
| same, at M = 12 | search ends 5.41 us, lock 6.13 us | |
| same, override at band 12 (+30 MHz) | 26 forced pulses, lock 3.45 us after reset release | |
| same, search ending 30 MHz fast | band 15 counts 67, FD from band 16 (count 63), 27 FD pulses, lock 7.29 us | |
| same, override on the flat fine curve | weight up to 3, 38 extra pulses, lock 3.71 us | |
| `vvp -n build/rtl/joniq_ctrl_reset_tb.vvp` on 76c871a | unknown_outputs = 0 over 2,403 edges | 0.09 s |

The first three cases gave the same figures on 513bb2d, before the slower band and the FD weight. On 19ea81a, before the FD weight was kept through PD, the search ending 30 MHz fast locked at 7.39 us after 30 FD pulses, and the flat fine curve took 35 extra pulses. On a scratch copy of 19ea81a whose FD weight never rises, the flat fine curve locked at 7.39 us and failed its check, and the search ending 30 MHz fast locked at 8.01 us. The lock times come from the behavioural ring of the testbench, not from the model. The model bench reports lock time against the specification's row.

## Synthesis and power

`make logic-power` runs `benches/logic_power.py`, which synthesises `joniq_ctrl` with Yosys (`rtl/power/synth.ys`, read_slang, then dfflibmap and abc to the kit's sky130_fd_sc_hd typical Liberty), simulates the gate netlist with the kit's cell models in Icarus (`rtl/power/activity_tb.sv`), and reads the netlist and the VCD into OpenSTA for `report_power` (`rtl/power/power.tcl`). The activity testbench runs the sequence with clk_div at exactly 100 MHz, so the search ends on range 3 band 31 with 64 counts, and holds the quadrant still with pd_sign from an LFSR. It writes the VCD over 125 periods (2.5 us) in lock and PD mode and fails if lock or PD mode is lost in them. Both clocks are ideal, so no clock tree is counted.

| Figure | Value |
|---|---|
| Cells after synthesis | 1,110 |
| Flip-flops (dfrtp_1 and dfstp_1) | 186 |
| Cell area (um²) | 9,990.8 |
| Power in lock, typical Liberty (mW) | 0.463 (sequential 0.433) |
| Run time of `make logic-power` | 2.7 s |

These figures come from `make logic-power` on 5c30917 (the logic of 76c871a), a synthesised netlist with no layout. On fdb61c8 the same target gave 1,087 cells, 9,958.3 um² and 0.465 mW, so keeping the FD weight through PD costs logic but no flip-flop. The same target gave 0.416 mW (167 flip-flops) on 513bb2d and 0.421 mW (169) on 06d3f19, with the slower band alone, so the FD weight's 17 flip-flops cost 0.044 mW. The budget for the logic is 0.5 mW. The flip-flops take 93% of the power, most of it in their clock pins, at about 2.2 uW each on clk and 4.2 uW on clk_div, so we cut flip-flops rather than logic when power is short.

## Placed search ends

The logic bench places the end of the search from −12 to +36 MHz off M·50 MHz on each corner's measured table (logic bench note), and the ends placed 15 MHz or more fast were its misses. We made nine attempts on them. Each was run with `signoff sim signoff/joniq.toml logic --corner typical` on the model bench's measured dicts, and every figure below is from the model.

1. Only a change of q_sign counted as a quadrant change in FD as well, once the count was within 4M ± 1. fast_m16 then reached PD, but at slow the loop entered PD at −1.07 MHz, beyond the realignment's capture of about 0.74 MHz, where the phase turned so slowly that q_sign held for 16 periods. Lock rose at 8.23 us and was lost 39 periods later (logic bench on dea3173 with that change). Rejected, and replaced by attempt 4.
2. Forced pulses in proportion to the count's error (FD_PULSES for each count beyond the first). Slow M = 12 with the search ending 36 MHz fast locked at 10.09 us instead of 9.89 us, because the larger bursts overshot and were corrected a window later. Rejected, and the burst stays at FD_PULSES.
3. FD_PULSES written for each corner's FD step (section FD and PD). Kept.
4. The hand-over from FD to PD on an FD step against the one before (section FD and PD). Kept. With attempts 3 and 4 the bench missed 10 of 63 on 6ed086a, and the same 10 with the same lock times on 513bb2d (cpu_s 32.3).
5. The next slower band after a search that ends 2 or more counts fast (section Search). On 06d3f19 the bench missed 6 of 63 (cpu_s 34.2). Typical M = 12 at +30 and +36 MHz, typical M = 16 at +36 MHz and slow M = 16 at +24 MHz started on the band 20 MHz slow and locked at 8.65, 8.51, 8.35 and 9.73 us. Typical M = 12 at +15 MHz read a final count of 4M + 2 and took the slower band too, locking at 8.33 us instead of 7.69 us. The misses left were slow M = 12 at +15 MHz (lock at 10.23 us, a count of 4M + 1, so the band was kept), slow M = 12 at +24, +30 and +36 MHz (no lock), and slow M = 16 at +30 and +36 MHz (10.07 and 10.39 us). Kept.
6. An FD step that follows the ring's gain (the FD weight, section FD and PD). The first form compared the FD steps of one count window with the next, over pairs of whole windows with no forced pulse. Run on 06d3f19 with that form in the working tree (it was not committed), the bench missed 5 of 63. Only slow M = 12 at +15 MHz was mended (9.39 us), because the first clean pair of windows after the forced pulses closed about 3 us after FD entry, too late to raise the weight. The committed form counts over its own intervals of 16 periods. On eb0aece the bench missed 3 of 63 (cpu_s 31.1). Slow M = 16 at +30 and +36 MHz locked at 9.09 and 8.77 us, slow M = 12 at +15 MHz at 8.23 us, and the slow cold starts at M = 12 and 13 at 8.17 and 7.73 us instead of 8.85 and 9.65 us. Kept. The directed testbench then found that the FD step which hands over to PD loaded extra pulses, one of which went out in PD mode. Extra pulses now fire only in FD (d732694), and the bench on 19ea81a gave the same 3 misses and the same lock times (cpu_s 26.6).
7. A fine curve that follows the measured points (model note, section Fine curve). The three misses left by attempt 6, slow M = 12 at +24, +30 and +36 MHz, ended in FD on band 20 with v_ctrl at 1.37 to 1.39 V, where the model's cubic fine curve turned back above about 1.3 V at slow (-22 MHz/V at 1.4 V), so FD pulses pushed the ring the wrong way. The fine curve is now a monotone PCHIP through the ring points, which at slow reaches 25.0 MHz below vrst and 28.7 MHz above it on the 800 MHz code, as the points do. The logic is unchanged. On a7b3272 the bench missed 1 of 63 (cpu_s 33.8), against 3 of 63 on a29efcb (cpu_s 28.5). Slow M = 12 at +24 and +30 MHz locked at 9.45 and 9.85 us, and every other case passed. Of the 56 lock times that both runs print, 49 moved by less than 0.6 us, and the most was multiplier_change, 17.96 us before and 15.78 us after (logic bench note, section Results). Kept.
8. The FD weight kept through PD until lock (section FD and PD). The weight was cleared at every PD entry, so a ring handed over just beyond the realignment's capture slipped back into FD with no weight, and on band 20 at slow its next step moved it only about 0.10 MHz. With the weight kept, the bench on 76c871a missed none of 63 (cpu_s 30.9, against 27.5 for the same run on fdb61c8). Slow M = 12 at +36 MHz still entered PD at 8.61 us with the ring 0.93 MHz slow and slipped at 8.69 us, but FD's next step at 8.85 us carried three extra pulses and took the ring to 0.51 MHz slow. PD followed at 9.19 us and lock rose at 9.83 us instead of 10.47 us, with v_ctrl at 1.333 V and the ring 0.36 MHz slow. Every other lock time was unchanged. The slow cold start at M = 12 locked at the same 7.81 us, but its largest error in lock fell from 0.142 to 0.002 cycle. Kept.
9. PD at N = 1 for longer on a flat fine curve. Each of the 25 periods at N = 1 after an acquisition was stretched to 1 + weight PD periods, because at weight 3 one PD pulse moves the ring on band 20 at slow by only about 0.008 MHz and 25 of them null less than the 0.5 MHz that attempt 8 leaves. On 3ce84b8 the bench missed none of 63 (cpu_s 28.9), with every lock time as on 76c871a. The +36 MHz case locked at 9.83 us with the ring 0.28 MHz slow instead of 0.36 MHz, and its largest error in lock fell from 0.222 to 0.185 cycle. No failure was lowered, so it was not kept and 5c30917 takes it back out. We also tried a final push on scratch copies of 76c871a, which were not committed. It sent the weight's pulses in the direction of the last FD step, either at the end of the 16 quiet periods or halfway through them. Both forms lowered the error in lock, but the first delayed PD by the pulses, and with the second PD was still entered beyond the capture and the ring slipped once more. Each moved the +36 MHz case past 10 us.

Slow M = 12 at +36 MHz now locks 0.17 us inside its limit. The search takes 5.4 us and ends on band 20 at -19.8 MHz, and the case needs v_ctrl at 1.346 V on that band, above the slow vctrl_high set point of 1.285 V. The band gains about 29 MHz/V at 1.31 V, where one FD pulse moves the ring about 0.10 MHz. In the model at slow, M = 12, the largest realignment kick less the zero kick holds a ring that runs slow by up to about 0.42 MHz at the rising crossing and 0.31 MHz at the falling one (`Parameters.injection` on the measured slow dict). PD is still entered with the ring beyond that, so the case leans on PD to pull the ring in after lock, and in the 40 periods that it holds lock the error reaches -0.222 cycle, 0.028 cycle from the quadrant's edge. A slip there would raise lol, and with vctrl_high set the band would step to band 19, 36 MHz fast, as before attempt 8. The +24 and +30 MHz cases lock at 9.45 and 9.85 us, also above the flag's set point (1.333 and 1.340 V). Note that the offsets of these cases exceed the largest band step of any corner (1.96 % at slow, about 12 MHz at 600 MHz), so a search on the measured ring ends at most about one count fast.

## Failures met

- Lock first rose 32 quiet periods after the last quadrant change, which is 16 periods into PD and still inside the first 25 periods at N = 1. In the directed testbench the N = 1 pulses carried the error from −0.053 through zero to +0.009 cycle, past the Schmitt hysteresis, and i_sign flipped 1 us after lock, raising lol. Lock now counts its 32 periods in PD mode, so it comes after the N = 1 periods.
- pd_filter arms its 25 periods at N = 1 again at every PD entry. When the N = 1 pulses flipped i_sign, FD took over, PD came back 16 periods later at N = 1 again, and the loop could cycle between FD and PD without reaching lock. N = 1 is now counted in `joniq_ctrl` once for each acquisition. After the hold in FD is cleared with the loop resting 0.019 cycle late, the N = 1 pulses still flip i_sign once (one lol) before the loop locks in PD.
- A count 2 or more off loaded a second set of forced pulses when the window after the first set was counted while those pulses were still moving the ring. In the override case at +30 MHz the testbench saw 52 forced pulses and lock at 5.91 us. A window that saw forced pulses now loads no more in the same direction, and the same case takes 26 pulses and locks at 4.29 us.
- Lock could rise in FD on 32 quiet periods when the count that allows PD came late, and PD's first pulses then flipped i_sign. Lock now rises in FD only under the hold in FD.
- The count is one of two values for a ring between two integers of counts, so a search expected from the frequencies alone can disagree with one from the counts. The testbench checks every decision against its counts and sets its ring so that the boundary band counts exactly 63.
- After dfflibmap and abc, `check -assert` reported every output undriven, because the kit cells were unknown to Yosys. The script reads the Liberty with `read_liberty -lib` first.
- A Yosys script does not expand environment variables, so `synth.ys` reads the RTL and the Liberty by relative names in the work folder, where `logic_power.py` links them.
- abc mapped 17 gates to `lpflow_isobufsrc_1`, an isolation cell for multiple power domains. The kit's OpenROAD platform does not use lpflow cells, so abc is told the same.

## Planted fault

`tests/faults/band_step_needs_lol.patch` asks for the count still off and lol together before a band step on a v_ctrl flag, where either should do. A ring that has never locked then never steps a band, and a reference that no band reaches never raises cal_fail. The logic bench (`python3 benches/logic.py` on a patched copy of 1581699 with the model bench's measured dicts) printed calibration_failure_reported = 0 and 14 failed cases, both references out of reach ending in FD with v_ctrl at a rail, so the calibration_failure row catches it. On a patched copy of 19ea81a it printed calibration_failure_reported = 0 and 7 failed cases (the 3 unpatched misses, both references, multiplier_change and temperature_ramp), in 22 s of wall time. On a patched copy of 76c871a, whose hunk sits one line lower, it printed calibration_failure_reported = 0 and 4 failed cases (both references, multiplier_change and temperature_ramp), in 21 s of wall time. An earlier fault, the search keeping a bit on a count of 4M - 1, moved the logic bench's failures from 0 to 6 with the typed-in dicts. With the model bench's dicts the unpatched bench already misses 10 shifted-table cases, so a fault on that row could not show, and the patch was dropped.
