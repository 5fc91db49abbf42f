Design review
=============

The plan was read against the specification by reviewers who had no part in it, working concrete
cases through it. Each finding below was shown with a failing case, and the plan carries its fix.
A second reading of the plan added R1 to R4. The last column names the test or run that covers the
finding today, or the part that will cover it and when it lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The search keeps the slowest band at or above 4M, so FD can start up to one band step fast.
       With a 4.5 % step at slow and M = 16 the FD starts at +31 MHz, reads backwards and locks
       at 17 times the reference.
     - breaks lock
     - Two current-range bits ahead of the five MIM bits hold the MIM step at or below 2.5 %.
       The counter keeps running, a count 2 or more from 4M sets the FD direction, lock needs
       4M ± 1, a railed v_ctrl steps one band, and ``cal_fail`` only when no band reaches.
     - Ring bench at three corners holds the range rows. The logic bench with shifted band tables
       comes with ``joniq_ctrl`` (pending).
   * - D2
     - The ring realigns at both zero crossings of I. A PD that takes the sign of I alone pumps the
       wrong way at the falling crossing and loses lock in about half of all acquisitions.
     - breaks lock
     - The PD direction is pd_sign XOR q_sign, phase is measured from the nearest stable crossing.
     - ``benches/loop.py --crossing rising|falling --offset-mhz 0.5 --hold-periods 200`` on
       transistors at typical (see the loop note). The model run comes with the model (pending).
   * - D3
     - With sampled noise or comparator hysteresis "16 periods with I alternating" never happens,
       and a window edge in the synchroniser's aperture raises ``lol`` every 1.3 us.
     - breaks lock
     - ``lock`` after 32 periods with no quadrant change and a count within 4M ± 1, ``lol`` keeps
       band and v_ctrl.
     - Logic bench with sampled noise and a random synchroniser (pending, with ``joniq_ctrl``).
   * - D4
     - A PD sign registered one period late with a 100 kHz step sets up a 12-period limit cycle
       near -30 dBc, and the linearised bang-bang loop peaks.
     - misses spur, jitter and bandwidth
     - Clocked PD comparator without hysteresis strobed after the slave settles, 25 kHz step,
       accumulator at ±N in the logic, 10 pF loop capacitor with the pump's idle node at v_ctrl.
     - Detector as built (``pd_comparator``, ``pump``, 10 pF MIM), ``benches/pump.sp`` for the step,
       ``spur_dbc`` of the transistor loop at typical and slow. The model cases come with the model
       (pending).
   * - D5
     - A 0.25 UI start saturates the injector, so a model with beta wrong by two still agrees
       within 20 %.
     - agreement row cannot fail
     - Model and transistors are compared on ±0.03 UI reference steps from lock over 3/beta periods.
     - The transistor loop applies the ±0.03 UI steps. ``tests/test_measure.py`` shows that
       ``model_error_pct`` reports over 20 % for a beta-halved response in both orders.
   * - D6
     - Four pseudo-differential stages form one loop of eight inverters, and 1,0,1,0 is a stable
       state, so the ring may never start.
     - breaks lock
     - Stage 0 is held differentially while en is low. A zero count restarts the ring once, then
       ``ring_fault``.
     - ``benches/ring_start.sp`` at typical from all-low, all-high and 1,0,1,0. The crossings and
       mismatch seeds, and the logic case with a dead ring, are pending.
   * - D7
     - The beta-multiplier starve current spans 0.63 to 1.76 of typical over the corner crossings,
       more than one band bank covers.
     - misses range rows at the crossings
     - Two current-range bits, span taken from the product of the corners.
     - Ring bench at typical, slow and fast in CI. The crossings run is pending.
   * - D8
     - A 20 uA bias core at gm/I = 10 adds 12.9 ps of held jitter, 17.3 ps in all.
     - misses jitter
     - The starve bias comes from a 200 uA branch at gm/I near 5, with no slow filter.
     - ``benches/bias_noise.sp`` at slow prints the relative current noise. Carrying it into
       ``model.jitter_ps`` comes with the model (pending).
   * - D9
     - The loop bandwidth row needs beta within 0.118 to 0.311, and beta moves with M, corner and
       the injector's gm.
     - misses bandwidth at fast or slow
     - Reset code chosen by M, degenerated pair, pulse starved from the tail's bias.
     - ``benches/injector.py`` prints beta at the reset code for M = 12 and 16. The bandwidth for
       every M and corner comes with the model (pending).
   * - D10
     - The transistor loop with block benches was estimated at 32 CPU minutes a corner.
     - CI cannot finish
     - Stop at settled plus 32 periods, 50 steps a cycle while settling and 200 over the spur window,
       the logic in ``d_cosim``.
     - The loop bench prints ``sim_points`` and ``sim_cpu_s``, recorded in the loop note.
   * - D11
     - The FD budget assumed 3.0 us and the search six windows.
     - misses lock time
     - Seven windows, FD in the count's direction, 7.0 us budget.
     - ``model.lock_time_us`` for every M and corner (pending, with the model).
   * - R1
     - A pulse at a fixed delay after the sample lands at a ring phase that moves with M and corner.
       At M = 12 a 1.25 ns delay is 0.75 cycle and beta nearly vanishes, and a longer delay at
       slow can change its sign.
     - breaks lock at M = 12 or slow
     - The pulse opens on the first rising edge of a ring tap after the slave settles and closes on
       the tap's next falling edge, so it covers half a ring cycle at a fixed ring phase at every M
       and corner. The pulse generator gains a ``tap`` port. Because that window sits at the same
       ring phase in both lock states, the held Q selects the injector's polarity, so beta keeps
       its sign at both crossings of I (loop note).
     - ``benches/injector.py`` prints beta for M = 12 and 16. At the rising crossing of I it gave
       0.246 and 0.188 at typical, 0.399 and 0.359 at slow, and 0.212 and -0.166 at fast (injector
       note), so at fast with M = 12 the sign still changes and the case stays open (review_D9 in
       ``signoff/pending``). Beta at every M and corner comes with the model (pending).
   * - R2
     - After a change of M, or inside the ±25 MHz pull-in, the realignment can hold the ring at a
       wrong multiple with static quadrants, so the count-gated FD makes no pulse.
     - breaks lock
     - After each window 2 or more counts off, ``joniq_ctrl`` forces about 16 FD pump pulses in the
       count's direction whatever the quadrants do, and bars PD mode.
     - Rule for ``joniq_ctrl``, with a logic case (pending).
   * - R3
     - After a temperature drift the loop sits at a v_ctrl rail beyond capture with the count still
       within 4M ± 1, so no band step follows and the clock slips without ``cal_fail``.
     - breaks lock
     - v_ctrl high and low flags from the detector to ``joniq_ctrl``, and one band step when a flag
       is set and lock is lost.
     - Rule for the detector and ``joniq_ctrl``, with a model case of a temperature ramp (pending).
   * - R4
     - A bias filtered below the loop bandwidth is still settling when the search decides the range
       bits 0.3 us after reset release.
     - breaks lock
     - The starve bias is not filtered. It comes from the 200 uA branch at low gm/I (D8), which
       settles well before the first window.
     - Bias settling from en measured at typical (bias note). Every corner and the model's cold start
       are pending.
