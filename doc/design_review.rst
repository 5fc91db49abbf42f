Design review
=============

The plan was read against the specification by working concrete cases through it at the worst
corner, with real loads and parasitics, the logic's sequences and the CPU time of the longest run.
Each finding below is a fault that its failing case shows, and the plan carries its fix. No limit
of the specification was eased.

- D1 to D11 and R1 to R4 are findings on the first plan.
- L1 to L10 and L16 are findings on the first closed transistor loop, its netlists, benches and
  notes.
- L11 to L15 are findings on the plan as revised after that loop.
- V1 to V15 and W1 to W5 are findings on the corners, the model and the logic, read after the
  loop had locked at the three corners. Those not yet taken up are rows of ``signoff/pending``.

The last column names the bench or test that covers each finding, with its present figure and the
run that made it, or says "not run". Every simulated figure is from the schematic netlists, because
no block is drawn yet. Bandwidth, lock time and the jitter estimate are model figures, from the
sampled model ``joniq/model.py`` fitted by the model bench to its own schematic runs (typical on
c4ab55b, slow and fast on 1adb549). The logic bench runs ``joniq_ctrl`` in Icarus around that model,
so its figures are model figures too. A check that waits for a part not yet built names that part,
most often the front end's layout. Notes are cited by their titles. Typical, slow and fast are given
in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 24 9 24 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The search keeps the slowest band at or above 4M, so the FD can start up to one band step
       fast. With a 4.5 % step at slow and M = 16 it starts at +31 MHz, reads backwards and PD
       holds 17 times the reference, so ``lol`` repeats the search or ``cal_fail`` is raised on a
       good part.
     - breaks lock
     - Two range bits are searched ahead of the five MIM bits, so the MIM step stays at or below
       2.5 %. The counter keeps running, a count 2 or more from 4M sets the FD direction, lock
       needs 4M ± 1, a railed v_ctrl steps one band, and ``cal_fail`` is raised only when no band
       reaches.
     - - Largest band step 1.97, 2.46 and 1.81 % (``signoff sim signoff/joniq.toml ring --corner
         C`` on ring-v1, 532c078, note *Ring*).
       - Logic bench with the search placed at −12, +5, +15, +24, +30 and +36 MHz for M = 12 and
         16 at each corner (``signoff sim signoff/joniq.toml logic`` on 6ed086a, model, note
         *Logic bench*). 26 of 36 lock within 10 µs. The 10 misses all start 15 MHz or more fast
         (slow M = 12 from +15 MHz, slow M = 16 from +24 MHz, typical M = 12 from +30 MHz, typical
         M = 16 at +36 MHz) and are on ``signoff/pending``.
       - A band placed at −12 MHz reads 4M − 1, so the search keeps the next faster band, except
         at fast with M = 12.
       - Every M locks at every corner from its own search (D11). A reference too slow and one too
         fast both end in ``cal_fail``, and ``calibration_failure_reported`` is 1 (same run).
   * - D2
     - The ring realigns at both zero crossings of I. A PD that takes the sign of I alone pumps
       the wrong way at the falling crossing and loses lock in about half of all acquisitions.
     - breaks lock
     - The PD direction is pd_sign XOR q_sign, and phase is measured from the nearest stable
       crossing.
     - - ``pd_filter`` pumps up when pd_sign equals q_sign, and its testbench in ``make test``
         checks all four pairs of signs. The note *PD filter* records 57 passed, 0 failed with
         Icarus 13, without naming the commit.
       - The 200-period holds at each crossing with the ring 0.5 MHz fast (``make loop-hold
         CROSSING=rising`` and ``falling``): not run. ``signoff/pending`` puts them at about 1.5
         CPU hours each.
       - The same holds on the model at typical with M = 13: cases ``crossing_rise`` and
         ``crossing_fall`` of the logic bench on 6ed086a lock at 1.73 µs and hold 200 periods with
         no ``lol`` (model).
   * - D3
     - With sampled noise or comparator hysteresis "16 periods with I alternating" never happens,
       and a window edge in the synchroniser's aperture raises ``lol`` every 1.3 µs.
     - breaks lock
     - ``lock`` after 32 periods with no quadrant change and a count within 4M ± 1. ``lol`` on a
       quadrant change or a count 2 or more off, keeping band and v_ctrl.
     - - Logic bench with sampled noise of 0.004 cycle rms (about the jitter estimate's 5.8 ps at
         800 MHz) and a synchroniser that resolves at random: 6,400 locked periods (200 windows)
         with no ``lol`` at each of 3 seeds (``signoff sim signoff/joniq.toml logic`` on 6ed086a,
         model, note *Logic bench*).
       - Only a change of q_sign counts as a quadrant change in PD and in lock, because i_sign
         dithers at the crossing there. FD hands over to PD on an FD step against the one before,
         because at fast one FD step of about 1 MHz swings the ring about lock (note
         *joniq_ctrl*).
   * - D4
     - A PD sign registered one period late with a 100 kHz step sets up a 12-period limit cycle
       near −30 dBc, and the linearised bang-bang loop peaks.
     - misses spur, jitter and bandwidth
     - Clocked PD comparator without hysteresis, strobed after the slave settles. 25 kHz step,
       an accumulator at ±N in the logic (N = 1 for 0.5 µs, then 16), and a 10 pF loop capacitor
       with the pump's idle node held at v_ctrl.
     - - PD comparator: 0 wrong decisions of 9 at ±0.25 mV on each input, at each corner
         (``signoff sim signoff/joniq.toml comparators --corner C`` on 6bdafab, note *Detector*).
       - PD step up 0.249, 0.271 and 0.221 mV (``signoff sim signoff/joniq.toml pump --corner
         C`` on 6bdafab, same note).
       - Accumulator: ``pd_filter`` and its testbench (D2).
       - The PD wander of the jitter estimate, a noiseless limit cycle at the measured latency of
         one period: 1.536 ps at slow (model bench on 1adb549, model, L3).
       - Model with a noisy PD sign at 0.5, 1 and 2 σ for the peaking, and the limit-cycle tone for
         β codes 0 to 7: not run (on ``signoff/pending``).
       - ``spur_dbc`` at slow: the loop bench in sign-off runs at 50 steps a cycle and prints no
         spur (L14). The slow run at 200 steps a cycle is ``make loop-spur``: lock 1 and −47.72 dBc
         from its last 8 periods, 177,481 points and 2,258 CPU s (c5cec8a).
         The −32.95 dBc at typical of the former 99-period bench (52f9d41, 50 steps a cycle) is
         superseded.
   * - D5
     - A 0.25 UI start saturates the injector, so a model with β wrong by a factor of 2 still
       agrees within 20 %.
     - agreement row cannot fail
     - Model and transistors are compared on reference steps of +0.03 and −0.03 UI from lock over
       3/β periods. A 0.4 UI start stays only as a capture check.
     - - The loop bench applies both steps, measures β at M = 16 and the pump beside the loop and
         fits the model. ``model_error_pct`` 37.32, 57.38 and 11.03 % on 187eeb1 with the full fit,
         42.85 % at typical on 5dea90b with the lean fit (``signoff sim signoff/joniq.toml loop
         --corner C``, schematic against model, note *Model agreement of the loop bench*).
       - The +0.03 UI step agrees within 6 to 11 %. After the −0.03 UI step the transistor loop
         shows β of 0.077 and 0.035 at typical and slow against the model's 0.168 and 0.145, so
         the row is missed there (on ``signoff/pending``).
       - ``test_model_error_catches_beta_halved`` reads over 20 % for a β-halved response in both
         orders at β of 0.126, 0.234 and 0.377 (synthetic responses). ``python3 -m pytest`` on
         cfbcc2e gave 214 passed (note *Measurement package*).
       - The 0.4 UI capture check: not built.
   * - D6
     - Four pseudo-differential stages form one loop of eight inverters, and 1,0,1,0 is a stable
       state, so the ring may never start and every count is 0.
     - breaks lock
     - Stage 0 is held differentially while en is low. A zero count restarts the ring once, and a
       second raises ``ring_fault``.
     - - ``ring_start``: the ring starts from all-low, all-high and 1,0,1,0 outputs at the three
         corners (``signoff sim signoff/joniq.toml ring_start --corner typical,slow,fast`` on
         52472bb, note *Ring*).
       - Start-up at slow-cold and fast-hot-low-supply, matched and with 30 mismatch seeds: not
         run (on ``signoff/pending``).
       - Logic bench on 6ed086a (model): a ring dead for the first window restarts once and locks
         at 7.69 µs, and a ring dead for good raises ``ring_fault`` with no ``cal_fail``.
   * - D7
     - The beta-multiplier starve current spans 0.63 to 1.76 of typical over the corner
       crossings, more than one band bank covers.
     - misses range rows at the crossings
     - Two range bits (D1). The span is taken from the product of the bias, R, C and supply
       corners, crossings included, and the band centres at mid v_ctrl reach 600 and 800 MHz at
       every corner.
     - - ``f_low_mhz`` 406.3, 355.8 and 442.5, ``f_high_mhz`` 1187.6, 958.1 and 1425.5 (ring
         bench, runs of D1).
       - The code table reaches 600 and 800 MHz at every corner with v_ctrl from 0.756 to 0.889 V
         (``make ring-codes`` on ring-v1, note *Ring*).
       - Ring bench at the crossings (``signoff sim signoff/joniq.toml ring`` at slow with
         ``--at temp=-40`` and at fast with ``--at temp=100 --at vdd=1.71`` on fb34aa2, note
         *Ring*): ``f_high_mhz`` 646.90 at ss, 1.71 V, -40 C and ``f_low_mhz`` 678.00 at ff,
         1.71 V, 100 C, so ``range_high_cold`` and ``range_low_hot`` miss (on
         ``signoff/pending``); ``overlap_min_pct`` 28.18 and 4.33 meets both overlap rows.
       - Bias benches at the crossings: not run (``crossings`` in ``signoff/pending``).
   * - D8
     - A 20 µA bias core at gm/I = 10 adds 12.9 ps of held jitter, 17.3 ps in all.
     - misses jitter
     - The starve bias comes from a 200 µA branch at low gm/I, without a slow filter.
     - - ``bias_noise`` at slow: −134.5 dB/Hz at 10 kHz and −143.0 dB/Hz at 1 MHz
         (``signoff sim signoff/joniq.toml bias_noise --corner slow`` on ring-v1, note *Bias*).
       - In the jitter estimate the starve bias gives 4.634 ps of 5.789 ps at slow (model bench on
         1adb549, model, L3).
   * - D9
     - The bandwidth row needs β within 0.118 to 0.311, and β moves with M, corner and the
       injector's gm.
     - misses bandwidth at fast or slow
     - ``bandwidth_mhz`` is the exact −3 dB point. The reset code is chosen by M, the pair is
       degenerated with res_high_po, and the tail follows the ring's starve line.
     - - The spread over the corners came from the injector's fold, whose sources ran in triode, so
         the gain followed the cascode current left over by the pair (about 5 to 1 from slow to fast)
         and not the degeneration. With the fold in saturation and the resistors setting the gain,
         β at the reset codes from the model bench (``signoff run`` in ``.ci/run`` on a clean clone
         of 4ca5623, note *Injector beta over the corners*) is at M = 16 rising 0.1778, 0.1299 and
         0.1935, falling 0.1769, 0.1359 and 0.1962, and at M = 12 rising 0.2104, 0.2006 and 0.1719,
         falling 0.2267, 0.2152 and 0.1751. The injector bench gives 0.1460 to 0.1798 at slow for
         M = 15 to 13 on 7a03538. The model bench still interpolates M = 13 to 15 (on
         ``signoff/pending``).
       - ``bandwidth_mhz`` at the reset code, every M and both crossings: 1.554 to 2.057, 1.109 to
         1.938 and 1.505 to 1.945 MHz (same run, model).
       - Planted fault with the injector's degeneration resistor bypassed: β at typical rises to 0.70
         to 0.95 and the bandwidth to 11.1 MHz and beyond, printed as at least 25 MHz where the
         response stays above -3 dB up to half the reference (``signoff sim signoff/joniq.toml model
         --corner typical`` on a patched clone of 43f6b2b). Not run at slow or fast.
   * - D10
     - The transistor loop with its block benches was estimated at 32 CPU minutes a corner.
     - CI cannot finish
     - A short run with 50 steps a cycle while settling and 200 over the spur window, the logic in
       ``d_cosim``, its cost recorded. L13 later set the run to 3·⌈3/β⌉ periods.
     - - 51, 72 and 48 periods at β of 0.1778, 0.1299 and 0.1935, 66,776, 81,489 and 69,627 time
         points, 4,357, 4,685 and 4,982 CPU s and 3,102, 3,355 and 3,559 s of wall time for the bench
         with its tuning and block runs, in a whole sign-off run (``signoff run`` in ``.ci/run`` on a
         clean clone of 4ca5623, note *Sign-off run time*). That run took 71 minutes, over the 45
         planned (on ``signoff/pending``).
       - The slow run with the spur at 200 steps a cycle passed the bench's 45-minute limit at
         period 41 of 51 (6633f7c), so it is ``make loop-spur`` (L14) and the sign-off run stays
         at 50 steps a cycle. The two-run form is not built.
   * - D11
     - The FD budget assumed 3.0 µs and the search six windows.
     - misses lock time
     - Seven search windows, FD started in the count's direction, a 7.0 µs budget.
     - - Lock time for every M: 6.35 to 8.01, 6.37 to 7.53 and 6.35 to 7.49 µs, with
         ``joniq_ctrl`` in Icarus against the model and the bias settling included (model bench in
         ``signoff run`` in ``.ci/run`` on a clean clone of 4ca5623, model).
       - The seven search windows end 5.37 µs after reset release, 0.57 µs over the 4.5 µs
         budgeted for them (``make rtl``, then ``vvp -n build/rtl/joniq_ctrl_tb.vvp`` on a779f6f,
         the testbench's behavioural ring, note *joniq_ctrl*).
       - The note *Detector* estimates the FD pull-in from 12.5 MHz at about 1.4, 2.8 and 0.8 µs
         from a continuous approximation, not a run, against 1.5 µs in the budget.
   * - R1
     - A pulse at a fixed delay after the sample lands at a ring phase that moves with M and
       corner. At M = 12 a 1.25 ns delay is 0.75 cycle and β nearly vanishes, and a longer delay
       at slow can change its sign.
     - breaks lock at M = 12 or slow
     - First a pulse on the high half of ring tap p1, with the held Q choosing the injector's
       polarity. That window failed (L1) and is replaced by the window of L1, L11 and L12.
     - - As L1 and L11. The β of the tap pulse (fast, M = 12, −0.166 by ``signoff sim
         signoff/joniq.toml injector --corner fast`` on 52f9d41) belongs to the former front end.
   * - R2
     - After a change of M, or inside the ±25 MHz pull-in, the realignment can hold the ring at a
       wrong multiple with static quadrants, so the FD makes no pulse.
     - breaks lock
     - After each window 2 or more counts off, ``joniq_ctrl`` forces FD pulses worth about one
       count in the count's direction and bars PD mode.
     - - The note *Detector* gives 26, 53 and 16 pulses for one count, from the FD step of the
         ``pump`` runs on 6bdafab and the ring gain of the former ring (52f9d41).
       - ``joniq_ctrl`` forces FD_PULSES pulses after each window 2 or more counts off and bars PD
         (note *joniq_ctrl*). In the logic bench on 6ed086a a change of M from 16 to 15 relocks
         (model).
       - The transistor detector has no input for forced pulses, so the transistor loop cannot
         make them (on ``signoff/pending``).
       - The logic-bench figures here and in D1 and L15 hold only with these pulses. Without them
         ``lock_time`` and ``calibration_failure`` fail (fast M = 14 never locks, and a reference
         out of every band raises no ``cal_fail``; ``make logic-as-built`` on ed37c64, model).
   * - R3
     - After a temperature drift the loop sits at a v_ctrl rail beyond capture with the count
       still within 4M ± 1, so no band step follows and the clock slips without ``cal_fail``.
     - breaks lock
     - v_ctrl high and low flags from the detector, and one band step on a flag with the count
       still off or with ``lol`` raised (L15).
     - - Flags: L9.
       - The band step and the logic bench's temperature ramp: L15.
   * - R4
     - A bias filtered below the loop bandwidth is still settling when the search decides the
       range bits 0.3 µs after reset release.
     - breaks lock
     - The starve bias is not filtered. It comes from the 200 µA branch of D8.
     - - ``bias_settle``: vbn_ring within 1 % 88.2, 111.0 and 72.2 ns after en, against 200 ns
         (``signoff sim signoff/joniq.toml bias_settle --corner C`` on 5e25392, note *Bias*).
       - The model's cold starts include the measured settling (D11).
       - The crossings: not run.
   * - L1
     - The window was the high half of tap p1 after fixed gate delays. At fast it opened 0.015
       cycle before the p3/n3 crossing at M = 16 and 0.098 cycle before it at M = 12. The charge
       changed sign within one window, so β read 0.212 and −0.166 at fast and 0.399 and 0.359 at
       slow.
     - breaks lock at slow, fast and M = 12
     - A window of about T/8 timed by the ring. It is cut inside the front end, opened by n2
       rising and closed by p3 rising, in the one ring cycle that pulse_gen arms (231a339). A
       window delayed from the buffered taps in pulse_gen was tried first and did not track the
       cycle (note *A window delayed from the taps did not track the cycle*).
     - - Window centre at M = 16: −0.0036, +0.0129 and −0.0257 cycle. At M = 12: −0.0209, −0.0031
         and −0.0440 (``signoff sim signoff/joniq.toml injector --corner typical,slow,fast`` on 9ea9e30). Slow at M = 16 misses −0.06 to 0 (on ``signoff/pending``, three
         attempts in the note *The window cut from stage 2 and stage 3 sits at the crossing, not
         before it*).
       - β at the reset codes: D9.
       - ``make injector-sweep`` over M = 12 to 16 on 27d3fb7, with slow M = 15 and 13 and fast
         M = 14 rerun on 463022f: every figure in the note *Injector bench*. The centre is late at
         slow for M = 13 to 16.
   * - L2
     - Each injector side put 54 to 140 fC of common-mode charge on p3 and n3 every window,
       whatever the held I, because its nodes floated between windows.
     - breaks lock at slow and fast, raises the spur
     - The tails run all the time. The pair is folded into pfet cascodes, so each output carries
       only the differential current, which reaches p3 and n3 in the window and circulates through
       the dump outside it (note *A steered pair put its tail current on the ring*).
     - - Rows ``injector_cm_charge_m16`` and ``injector_cm_charge_m12``, at most 5 fC: 0.443,
         0.878 and 0.110 fC at M = 16, 0.372, 0.095 and 0.482 fC at M = 12 (``signoff sim signoff/joniq.toml injector --corner typical,slow,fast`` on 9ea9e30).
       - The same runs print the held-I dependent charge outside the window, −0.6 to −1.1 fC at
         every corner, and the phase kick of a window at zero held I, up to 0.0020 cycle at slow
         M = 16. Both are on ``signoff/pending``.
   * - L3
     - The starve bias noise at slow was −112.8 dB/Hz at 10 kHz, mostly flicker of one mirror
       device common to all stages, worth 26 to 55 ps rms alone.
     - misses jitter
     - A strong-inversion beta-multiplier core, degenerated mirrors and a vbn_ring diode of the
       ring's own degenerated starve units (4c058bf, f235a14), below −130 dB/Hz at 10 kHz at slow.
     - - ``bias_noise``: −131.5, −134.5 and −127.8 dB/Hz at 10 kHz (``signoff sim
         signoff/joniq.toml bias_noise --corner C`` on ring-v1, note *Bias*). The target is set
         at slow.
       - vbn_ring settling: R4.
       - Jitter estimate at slow: 5.789 ps (ring 2.945, starve bias 4.634, front end 0.091, pulse
         generator 0.029, PD wander 1.536, reference 1.000 assumed) and ``fom_db`` −217.01 dB
         (``signoff sim signoff/joniq.toml model --corner slow`` on 1adb549, model, note *Model
         bench*). Not run with the model at typical and fast. The jitter bench alone, with
         recorded β, gave 9.3 and 18.0 ps there (f2d887b, note *Jitter estimate*), where the row
         is not stated.
   * - L4
     - ``loop.lock`` read the last 10 periods only, so a slip 11 periods before the end, or an
       error walking 0.01 UI a period through the ±0.05 UI band, read as lock. Spur, settle and
       power were printed without lock.
     - lock rows can pass a slipping loop
     - M cycles in every period after the first settling, and over the 10 periods before each
       step and at the end an error within ±0.05 UI and a drift below 0.005 UI a period, in
       ``joniq.measure`` (ef1b85f). Other figures only in lock.
     - - ``test_lock_lost_on_a_slip_eleven_periods_before_the_end`` and
         ``test_lock_lost_on_an_error_walking_a_hundredth_a_period`` (−0.045 to +0.045 UI, both
         directions) read lock 0 on synthetic records. ``python3 -m pytest`` on cfbcc2e gave 214
         passed (note *Measurement package*).
       - The loop bench prints ``settle_ns``, ``spur_dbc`` and ``analog_power_mw`` in lock only
         (note *Closing the loop*).
   * - L5
     - ``settle_ns`` took its final value from the last 4 samples of a 12-period window, shorter
       than 3/β at the falling crossing's β of 0.141, and returned 0 when the step never moved the
       error.
     - settle figure cannot fail
     - The final value is the error before the step, the window is ⌈3/β⌉ periods, and the
       figure fails unless the first error after the step moves by half the step with its sign.
     - - ``test_settle_time_fails_on_a_missing_step``,
         ``test_settle_time_fails_on_a_small_or_reversed_step`` and
         ``test_settle_time_fails_on_a_drifting_end`` (run of L4).
       - ``test_settle_time_tells_a_slow_response_from_a_missing_step``: a response that has not
         settled by the end of its record is told apart from a step that did not move the error.
         The loop bench then prints no ``settle_ns`` and says so, and fails only on the latter.
       - The loop bench measures β at M = 16 beside the loop (rising 0.2452, 0.1837 and 0.3112 on
         187eeb1) and runs 39, 51 and 30 periods.
   * - L6
     - Sign-off took 6,644 s, 115 minutes (local ``.ci/run`` of 52f9d41). ring_iq repeated its
       search runs (533 CPU s each, 36 runs) and the loop queued behind them.
     - nothing more can land
     - ring_iq from a code table, one short transistor loop a corner, ring bench loads as in the
       top level, the front end's configuration beside ``joniq``, and the locked rows ordered
       longest bench first.
     - - ``.ci/run`` prints each configuration's wall time and each bench's CPU time (86541ca).
       - CI run of 4f00db5: sign-off took 1,055 s of wall time on 8 cores and 4,644 CPU s over
         all benches, ring 388 to 394 CPU s a corner, ring_iq 44 to 45 CPU s a corner, and 30
         mismatch samples of ring_iq 44 to 66 s each, about 1,600 s in all. The typical loop
         stopped early there.
       - ``.ci/run`` on a clean clone of 7335539 with an empty HOME: sign-off took 1,849 s of wall
         time and 11,741 CPU s (loop 1,311 to 1,368 CPU s a corner, injector 1,063 to 1,237, ring
         532 to 560, ring_iq 81 to 85), the whole run 31 minutes, SIGNOFF OPEN.
       - The front end's configuration does not exist yet. It waits for the layout.
   * - L7
     - Every schematic was written by a Python script, as a grid of devices joined by labels
       without wires.
     - a designer cannot read or edit the cells
     - The ``.sch`` files are the source, drawn with wires in xschem, and the scripts are removed.
     - - Both scripts were deleted in a5a974c, whose message records the sorted netlists of every
         cell unchanged. No script in the project writes a ``.sch``.
       - Drawn with wires since: ring, ring_stage and band_bank (f235a14), bias (4c058bf),
         frontend, injector, pulse_gen and window_load (231a339), vctrl_flags (fba1441), detector
         and pump (9e1a74d). These redraws changed the circuits, so no before-and-after netlist
         comparison applies.
       - Still without wires: clocked_latch, out_buffer, pd_comparator, prescaler, sample_hold,
         schmitt and tspc_div2.
   * - L8
     - The review table named runs that were never made (the 200-period holds of D2, 200 steps a
       cycle for D10, a spur at slow for D4), and the injector's fast M = 12 figure came from
       guessed codes.
     - a reader trusts cover that is not there
     - Each cell says what was run with its figure, or that it was not run.
     - - This table. Every cell names its run or says not run, from the notes, commit messages,
         ``signoff/pending`` and the runs named in it, up to commit 857e687.
       - The injector bench takes its codes from the table of ``make ring-codes`` and tunes
         v_ctrl itself (ad88178).
   * - L9
     - The detector had no v_ctrl flags, so the band step of R3 had nothing to act on.
     - breaks lock after a temperature drift
     - Two comparators with hysteresis flag v_ctrl above about 1.35 V (clear 1.25 V) and below
       about 0.45 V (clear 0.55 V), at fixed fractions of vdd (fba1441, 9e1a74d).
     - - High flag set at 1.3514, 1.2845 and 1.4174 V, cleared at 1.2501, 1.1876 and 1.3128 V.
         Low flag set at 0.4447, 0.4219 and 0.4678 V, cleared at 0.5519, 0.5244 and 0.5790 V
         (``signoff sim signoff/joniq.toml vctrl_flags --corner C`` on 6bdafab, note
         *Detector*).
       - Slow and cold, fast and hot at 1.71 V, and 30 mismatch samples (9af327a) are in the same
         note. Passives against transistors: not run.
       - Logic case with a temperature ramp: L15.
   * - L10
     - The ring drew 3.14 mW at 800 MHz on band 26, against 2.5 mW, with series enable switches
       in every stage.
     - eats the power margin
     - 800 MHz on a lower band code, and enable switches in stage 0 alone (f235a14).
     - - Ring supply at 800 MHz: 2.55, 2.06 and 2.62 mW at the table's code, range 3, band 16 at
         typical (``signoff sim signoff/joniq.toml ring_iq --corner C`` on c184a46, note *Ring*).
         Typical is over 2.5 mW since the band banks' keepers and the window loads moved the code
         to range 3 (on ``signoff/pending``). 2.24 mW on 6b96195 is superseded.
       - ``analog_power_mw`` of the loop in lock: 6.088, 5.236 and 6.413 mW (``signoff sim signoff/joniq.toml loop --corner typical,slow,fast`` on c5cec8a).
       - ``power_mw`` 6.506 mW at typical, analog 6.088 mW and logic 0.418 mW from Yosys and
         OpenSTA at a locked activity (loop bench on 187eeb1, schematic and synthesised netlist,
         note *Model agreement of the loop bench*).
   * - L11
     - A delay-and-XOR of a tap pulses on both its edges, so the loop repels at one crossing of
       I. Without the polarity flip, the arming delay crosses a window boundary at some M and
       corner.
     - breaks lock
     - One window a ring cycle. pulse_gen arms one ring cycle with two flip-flops on tap_p1, half
       a cycle before the stage-2 crossing, and the held Q still chooses the polarity (231a339,
       note *Front end and pulse generator*).
     - - Rows ``injector_beta_m16_fall`` and ``injector_beta_m12_fall`` beside the rising ones: β
         has the same sign at both crossings at every corner (D9).
   * - L12
     - Unstarved gates in the window path (0.22, 0.27 and 0.36 ns at fast, typical and slow)
       moved the centre by 0.13 to 0.29 cycle, and a replica without a band bank was ±14 % off
       T/8 over the bands.
     - β out of range
     - Edges from two ring stages one stage apart, and every gate starved or matched on both
       edges, below 40 ps unstarved. The window gates sit on starve devices mirrored from the
       ring's foot, and their delays still do not follow the ring's period (note *The window cut
       from stage 2 and stage 3 sits at the crossing, not before it*).
     - - Window centre: L1. At M = 16 it moves 0.039 cycle between fast and slow.
       - A replica ring stage that would close the window earlier: not built.
   * - L13
     - The loop's own figures needed 51 to 77 periods, 24.5 to 30 CPU minutes a corner.
     - lock and agreement rows cannot be measured
     - The run starts in PD mode with N = 16, its first settling is the first response, and it
       lasts 3·⌈3/β⌉ periods (ef1b85f). Fast PD, cold start and search go to the model and logic
       benches.
     - - Lock: 1 at every corner, 16 cycles in every period, from first errors of −0.032, −0.035
         and −0.024 UI (``signoff sim signoff/joniq.toml loop --corner typical,slow,fast`` on c5cec8a). The error rests 0.011 to 0.019 UI late, and after the −0.03 UI step
         it had not settled by the end of the run at typical and slow, so ``settle_ns`` is printed
         at fast alone (90.8 ns). Both are on ``signoff/pending``.
       - Periods, points and CPU time: D10.
       - Cold start and search run in the model and logic benches (D1, D11).
   * - L14
     - A separate spur run at slow costs about 10 minutes and a second set of block benches, so
       slow passes 30 minutes.
     - CI over its budget
     - The spur comes from the last 8 periods of the same slow run, forced to 200 steps a cycle
       by the breakpoints of a dummy PWL source (91aaa8f).
     - - The ring in the loop deck runs 1.27 MHz faster at typical and 1.48 MHz faster at slow
         with a breakpoint every T/120 than at T/50 (``make loop-steps`` on 563b075, note *Closing
         the loop*), more than the realignment holds, so a stretch at the finer step breaks lock.
       - A run that reads the spur stays at T/200 from its tuning to its end. At slow it takes
         about 38 CPU minutes, so it is ``make loop-spur`` and the sign-off run prints no spur
         (``spur`` stays on ``signoff/pending``). Its run on c5cec8a held lock and
         gave −47.72 dBc against −32 dBc, at 201 points a cycle, 2,258 CPU s.
   * - L15
     - A level-true band step on a flag walks the band 6 to 32 steps before the FD can clear the
       flag, and ends in ``cal_fail`` on a good part.
     - breaks lock after a drift
     - One band step a count window, acting on a window counted after the step, v_ctrl to vrst
       for one period, and flags with hysteresis.
     - - Flag hysteresis 97.0 to 111.1 mV over the corners (runs of L9).
       - Logic bench case ``temperature_ramp`` on 6ed086a (model): the band steps twice, 417
         periods apart, and the loop relocks with no ``cal_fail``.
       - Planted fault, a band step that needs the count off and ``lol`` together:
         ``calibration_failure_reported`` 0 (``python3 benches/logic.py`` on a patched copy of
         1581699, note *joniq_ctrl*).
   * - L16
     - 2 fC kicks on stage 3 of the landed ring at typical put the sensitivity's peak 0.035 cycle
       before each p3/n3 crossing. A T/8 window centred on the crossing sees 0.47 to 0.94 of the
       peak, and ±30 fC moves the ring 0.026 and 0.030 cycle.
     - β drifts with the window's position and is 15 % asymmetric
     - The window is centred about 0.03 cycle before the crossing, where a T/8 window sees 0.64 to
       1.0 of the peak, and the model takes g of both signs.
     - - Window centre: L1. At typical it sits 0.004 (M = 16) and 0.021 cycle (M = 12) before
         the crossing, not 0.03.
       - Impulse sensitivity at slow: its peak lies 0.05 cycle before the p3/n3 crossing
         (``make phase-noise`` on f2d887b, note *Jitter estimate*).
       - g of both signs is fitted from the phase moved ahead and behind at M = 16 and 12 (model
         bench, runs of D9). At typical and M = 16 that is −0.0049 and +0.0023 cycle at an error of
         0.0145 cycle.
   * - V1
     - The beta multiplier's starve current goes as 1/(µR²) and rises about 50 % from −40 to
       100 °C. At ss, 1.71 V and −40 °C the fastest code ran at 646.90 MHz, and at ff, 1.71 V and
       100 °C the slowest ran at 678.00 MHz.
     - misses the range rows at the crossings of supply and temperature
     - A pfet's gate-source voltage over res_high_po, biased by the core, sets the vbn_ring diode's current flat
       over temperature (bias cell, note *Starve reference over temperature*). lvt drivers and 7,
       10, 14 and 17 starve units a range set the ranges on it (note *Ring ranges*). The injector
       is scaled by 1.15 and its window stack widened to keep its rows on the new ring (note *The
       injector on the ring that holds over temperature*), and the range bits are tried at band
       27 (note *Range bits tried at band 27*).
     - - Ring at its 800 MHz code from −40 to 100 °C within −4.25 to +2.47 % of its 27 °C
         frequency at the three corners (``signoff sim signoff/joniq.toml ring_temperature
         --corner typical,slow,fast --at temp=-40,27,100`` on 5f8ec9a, ``doc/plots/ring_temperature.png``).
       - Ring bench at ss, 1.71 V, −40 °C: 881.61 MHz fastest, 8.99 % least overlap; at ff,
         1.71 V, 100 °C: 508.92 MHz slowest, 6.89 % least overlap (``make crossings``,
         ring bench, on 1558d6d).
       - Relative starve current noise at 10 kHz −137.89, −137.55 and −138.35 dB/Hz, vbn_ring
         settled to 1 % in 114.7, 130.1 and 94.7 ns (``bias_noise``, ``bias_settle`` on 106c827).
   * - V9
     - The mismatch row runs at typical, where 3 sigma spans −3.94 to −1.01°. The fast corner's
       nominal −2.96° with the same spread would reach about −4.4°. Stage 3 carries the
       injector's drains and their route, and stage 1 does not.
     - misses the quadrature row at fast under mismatch
     - Stage 1 carries a held-off copy of the injector's output and its 6 fF route, beside its
       dummy sample-and-hold (note *Quadrature balance of the ring's loads*). The loop bench takes
       the ring's gain from a line through every free tuning run.
     - - Each load's share of the error from the ring load bench (``signoff sim
         signoff/joniq.toml ring_loads --corner typical,slow,fast`` on 56e4e4b, note *Quadrature
         balance of the ring's loads* in that commit): the injector's route and switches on
         stage 3 make 77 to 90 % of it.
       - With the copy on stage 1, the nominal error was −0.28, −0.13 and −0.46° (``signoff sim
         signoff/joniq.toml ring_iq --samples 0`` on bf04049), and 30 mismatch samples at fast
         gave −2.05 to +0.95° (``make iq-mismatch`` on 4bd03a7).
       - The copy slows the ring by 2.1, 2.0 and 3.5 % at the 800 MHz code. With it and the code
         table searched again, the loop bench at fast printed ``model_error_pct`` 31.3 % against
         20 % (``signoff run`` in ``.ci/run`` on a clean clone of 3f4219f): its tuning took a ring
         gain of 741 MHz/V from two runs 0.2 mV apart. The copy was taken out again until the
         loop bench took its gain from every free run.
       - With the copy back and the new ring, the loop bench gave ``model_error_pct`` 7.39, 5.85
         and 8.46 % and ring gains of 175.5, 124.4 and 262.5 MHz/V (``signoff sim
         signoff/joniq.toml loop`` on d9e7af1). 30 mismatch samples at fast gave −2.26 to
         +0.54° (mean ± 3 sigma) and −0.60° nominal (``make iq-mismatch`` on 9cafe7d).
   * - V15
     - The starve line's gain from vbn_ring is 3 and 8 times larger at typical and fast than at
       slow, so the jitter estimate is 9.3 ps at typical and 18.0 ps at fast against 5.6 ps at
       slow. The row is stated at slow alone.
     - misses jitter at fast
     - The model bench estimates jitter at every corner, and own rows ``jitter_typical`` and
       ``jitter_fast`` hold 15 ps there. The starve reference of V1 is to hold the gain.
     - - ``jitter_ps`` 10.936, 5.793 and 21.214 ps at typical, slow and fast, 20.451 ps of the
         last from the starve line, with the earlier bias cell (model bench in ``signoff run`` in
         ``.ci/run`` on a clean clone of c0d8adf, note *Jitter estimate*).
       - With the starve reference of V1: 5.808, 3.776 and 11.980 ps, of which the starve line
         gives 4.927, 2.583 and 10.548 ps (model bench in ``signoff sim signoff/joniq.toml model``
         on 9cafe7d, ``doc/plots/phase_noise_*.png``).
   * - W3
     - −130 dB/Hz of relative starve current noise at 10 kHz would alone give 10.6 ps of jitter at
       β = 0.13. The earlier cell gave −134.5 dB/Hz at slow.
     - erodes the jitter row
     - The starve reference of V1 holds the whole reference below −137 dB/Hz at slow.
     - - −137.89, −137.55 and −138.35 dB/Hz at 10 kHz at typical, slow and fast (``bias_noise``
         on 106c827, note *Starve reference over temperature*).
       - −136.69, −136.81 and −136.45 dB/Hz at ss and −40 °C with 1.71 and 1.89 V and at ff with
         high passives (``make crossings`` on 1558d6d, note *Blocks at the crossings*), listed on
         ``signoff/pending``.

