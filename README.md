# JONIQ

JONIQ is an 800 MHz fabric clock generator for the network-on-chip of a SKY130 packet-switch die. It multiplies a 50 MHz reference by M = 12 to 16 (600 to 800 MHz). It is a first-order realigned ring synthesizer: at every reference rising edge two sample-and-holds capture the ring's I and Q phases, and an injector steers a charge set by the held I into one ring stage in a short window timed by the ring. The ring's phase error then decays as (1 - beta) a reference period, and no jitter accumulates beyond one loop time constant. A band search, a quadrature frequency detector and a bang-bang phase path bring the ring close enough for the realignment to hold and then null its static error. The technique follows the first-order synthesizer of Saeedi and Emami (An 8 GHz first-order frequency synthesizer based on phase interpolation and quadrature frequency detection in 65 nm CMOS, sections II and III), applied to a ring oscillator.

```
 ref 50 MHz ──► pulse_gen ──► ck_s, strobe to the detector
 (50 ohm,           ▲    │
  100 ps edges)     │    │ ck_s, pulse (one armed ring cycle)
 ┌ ring_core ───────┼────▼────────────────────────────────────────────────┐
 │             tap_p1                                                     │
 │ ring: 4 pseudo-differential stages, latches, range[1:0], band[4:0] MIM │
 │ frontend: p0/n0 ─► sample_hold I ─► hi ─┐                              │
 │           p2/n2 ─► sample_hold Q ─► hq ─┴─► injector (beta tail DAC)   │
 │           window from n2 rising to p3 rising ─► injector onto p3/n3    │
 │ dummy sample-and-holds, window loads, an inv_2 tap on every output     │
 └──▲───────────▲─────────────┬─────────────────┬──────────────┬──────────┘
    │ vbn_ring  │ vctrl       │ hi, hq          │ tap_n3       │ tap_p3
  bias          │             ▼                 ▼              ▼
            detector (Schmitt x2, quadrant   prescaler /8    out_buffer
            latches, PD comparator, pump,    ─► clk_div      ─► out, 300 fF
            10 pF, v_ctrl flags)
             ▲ mode_fd, fd gates,  │ i_sign, q_sign, pd_sign,
             │ pd_up/pd_dn, rst    ▼ vctrl_high, vctrl_low
         joniq_ctrl (SystemVerilog): start-up, band search, count gate, FD and PD, lock, registers
```

The logic `joniq_ctrl` runs on the reference. After reset it enables the bias and the ring, searches the two range bits and then the five band bits with windows of 32 reference periods that count `clk_div` against 4M, and hands over to the quadrature FD with v_ctrl at vrst. A search that ends 2 or more counts fast hands FD the next slower band, because the fine curve flattens below vrst. The counter keeps running: a window 2 or more counts off sets the FD direction and forces FD pulses worth one count. Each FD step carries up to three extra pulses where the fall of the FD step rate from one 16-period interval to the next shows a flat fine curve, and this weight is kept through PD until lock, so a slip before lock is answered by a full step. FD hands over to the PD path after 16 quiet periods, or at the first FD step against the one before. `lock` rises after 32 PD periods with no change of the half-cycle and a count within 4M ± 1. A v_ctrl flag with the count off, or with `lol`, steps one band a count window, and `cal_fail` is raised only when the end of the band table is passed. The sampled z-domain model `joniq/model.py` carries the loop equation e(n+1) = e(n) − g(h(e(n))) + (f(n) − M·f_ref)·T_ref, fitted at each corner to the block benches that the model bench runs itself.

The ring, the front end, the dummy sample-and-holds and a tap buffer on every output form one subcircuit, `ring_core`, so every ring output carries the same load and the ring benches instance the same core as the top level. The front end cuts the injection window from the ring's own stage-2 and stage-3 crossings, and `pulse_gen` arms one ring cycle of it from the buffered tap `tap_p1` once the held values have settled. The injector's tails run all the time, and its output reaches p3 and n3 only inside the window. The blocks after the ring read the buffered taps.

## Results

Every transistor figure below comes from the schematic netlists (no block is drawn yet), simulated in ngspice 45 on the sky130A models. Model figures come from `joniq/model.py` fitted to block benches that the same bench ran at that corner, with `joniq_ctrl` in Icarus where the sequence acts. Typical is tt, 1.8 V, 27 C. Slow is ss, 1.71 V, 100 C with high resistors and capacitors, and fast is ff, 1.89 V, -40 C with low ones. The ring's range and overlap rows are also held at two crossings, ss, 1.71 V, -40 C and ff, 1.71 V, 100 C.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Lowest frequency, range 0, band 31, v_ctrl 0.4 V (`range_low`) | at most 600 MHz | 342.73 | 254.28 | 470.66 | `signoff run` in `.ci/run` on a clean clone of e3f382f (the CI run below) |
| Highest frequency, range 3, band 0, v_ctrl 1.4 V (`range_high`) | at least 800 MHz | 1199.71 | 914.26 | 1618.49 | same |
| Least overlap of adjacent bands (`band_overlap`) | at least 3 % | 8.80 | 7.29 | 11.15 | same |
| Highest frequency at ss, 1.71 V, -40 C (`range_high_cold`) | at least 800 MHz | | 881.61 | | same, ring bench at slow with temp -40 C |
| Least overlap of adjacent bands at ss, 1.71 V, -40 C (`band_overlap_cold`) | at least 3 % | | 8.99 | | same |
| Lowest frequency at ff, 1.71 V, 100 C (`range_low_hot`) | at most 600 MHz | | | 508.92 | same, ring bench at fast with temp 100 C and vdd 1.71 V |
| Least overlap of adjacent bands at ff, 1.71 V, 100 C (`band_overlap_hot`) | at least 3 % | | | 6.89 | same |
| I/Q quadrature error (`iq_error`) | within ±4 deg | -0.42 | -0.16 | -0.60 | same |
| I/Q quadrature error, 30 mismatch samples (`iq_error_mismatch`) | mean ± 3 sigma within ±4 deg | -1.51 to +0.31 | | -2.26 to +0.54 | same at typical; at fast `make iq-mismatch` on 9cafe7d |
| Ring frequency against its code table (`ring_iq_frequency`, own row) | within ±3 % | +0.11 | +0.17 | +0.09 | same |
| Whole loop on transistors locks, M = 16 (`lock_typical`, `lock_corners`) | 1 | 1 | 1 | 1 | same: 48, 57 and 69 periods (3·⌈3/β⌉), 16 cycles in every period after the first ⌈3/β⌉ |
| Model against transistors, ±0.03 UI reference steps (`model_agreement`) | at most 20 % | 7.39 | 6.42 | 12.81 | same, model fitted in the same bench with g measured at larger errors (loop-model-agreement note) |
| Reference spur at slow (`spur`) | at most -32 dBc | | -47.72 dBc in lock from `make loop-spur` (not run by signoff, so the row stays on `signoff/pending`) | | `make loop-spur` on c5cec8a, earlier ring and bias, front end not extracted |
| Power at 800 MHz (`power`) | at most 9 mW | 7.363 (analog 6.900 + logic 0.463) | 6.426 | 7.908 | the CI run on e3f382f: mean supply power over the last 10 periods plus `benches/logic_power.py` (Yosys to sky130_fd_sc_hd, OpenSTA at a locked activity) |
| Lock from reset release, worst M (`lock_time`, model) | at most 10 us | 7.89 | 7.93 | 8.19 | same: joniq_ctrl in Icarus against the model, every M from 12 to 16. These times hold only with the forced FD pulses, which the co-simulation in `joniq/cosim.py` adds straight to the model's pump and the detector has no input for yet. Without them the row fails: in the logic bench with the detector as built, the cold start at fast, M = 14 ends the search on range 0, band 0, 26.3 MHz slow, and does not lock (`make logic-as-built` on ed37c64, model; review_R2 and review_V4 on `signoff/pending`) |
| Bandwidth at the reset code, every M and both crossings (`bandwidth`, model) | 1 to 3 MHz | 1.521 to 2.332 | 1.387 to 2.330 | 1.069 to 1.615 | same; M = 13 to 15 interpolated (on `signoff/pending`) |
| Integrated jitter, 10 kHz to 25 MHz (`jitter`, model estimate) | at most 15 ps | | 3.776 | | same at slow: impulse sensitivity from 40 charge kicks and `.noise` at 32 bias points, shaped by the model; front end not extracted |
| Integrated jitter at typical and fast (`jitter_typical`, `jitter_fast`, own rows, model estimate) | at most 15 ps | 5.808 | | 11.980 | same; the starve line gives 4.927 and 10.548 ps of it (jitter note) |
| Figure of merit (`fom`, stretch, model estimate) | -212 dB | -215.98 | -220.22 | -209.44 | same, with the planned power of the detector, prescaler and output buffer |
| Logic bench around the model (`logic_bench`) | 0 failed | 1 of 63 failed | | | same, on the dicts in `tests/cases/` copied from the model bench in `signoff sim` on 9cafe7d: slow M = 16 with the search placed 12 MHz slow locks at 6.99 us and loses lock (on `signoff/pending`). The figure holds only with the forced FD pulses. With the detector as built 9 of 63 fail (`make logic-as-built` on ed37c64) |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | | | same, Icarus reset test |
| Reference too slow for any band reported (`calibration_failure`) | 1 | 1 | | | same, with the forced FD pulses. With the detector as built the row fails with 0, because a reference too slow for every band stays in FD on range 0, band 31 with v_ctrl at 0.900 V, and one too fast on range 3, band 0, neither with cal_fail (`make logic-as-built` on ed37c64) |
| Injector beta at the reset code, M = 16, rise and fall (`injector_beta_m16_*`, own rows) | 0.118 to 0.311 | 0.1889, 0.1904 | 0.1596, 0.1714 | 0.1360, 0.1379 | same, the model bench's injector runs |
| Injector beta at the reset code, M = 12, rise and fall | 0.118 to 0.311 | 0.2257, 0.2425 | 0.2522, 0.2518 | 0.1804, 0.1795 | same |
| Window centre against the p3/n3 crossing, M = 16 and 12 (cycle) | -0.06 to 0 | -0.0013, -0.0179 | +0.0170 (missed), +0.0008 (missed) | -0.0250, -0.0446 | same (both on `signoff/pending`) |
| Common-mode charge a window at zero held I, M = 16 and 12 (fC) | at most 5 | 1.256, 0.853 | 1.722, 2.164 | 0.134, 0.029 | same |

Block figures:

| Block figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| 800 MHz code in the table (range, band, v_ctrl) | 2, 18, 0.8488 V | 3, 5, 0.8548 V | 1, 18, 0.8740 V | `make ring-codes POINTS="slow:-40 fast:100:1.71"` on 72089ee, committed in 9cafe7d |
| Ring at its 800 MHz code from -40 to 100 C against 27 C (%) | -3.55, +1.70 | -4.25, +2.22 | -4.67, +2.47 | `signoff sim signoff/joniq.toml ring_temperature --corner typical,slow,fast --at temp=-40,27,100` on 5f8ec9a (ring ranges note, `doc/plots/ring_temperature.png`) |
| Ring supply at 800 MHz (mW, plan 2.5) | 2.56 | 2.18 | 2.63 | `ring_iq` in the CI run on e3f382f |
| Loop tuning: range, band, v_ctrl, gain | 2, 18, 0.8529 V, 175.5 MHz/V | 3, 5, 0.8587 V, 124.4 MHz/V | 1, 18, 0.8717 V, 262.5 MHz/V | the CI run on e3f382f, gain from a line through every free tuning run |
| Loop error before the +0.03 UI step, before the -0.03 UI step and at the end (UI) | +0.0190, +0.0193, +0.0176 | +0.0146, +0.0142, +0.0113 | +0.0268, +0.0230, +0.0139 | same (on `signoff/pending`) |
| Settling after the steps (`settle_ns`, ns) | 145.3 | 162.9 | the -0.03 UI step not settled by the run's end (on `signoff/pending`) | same |
| Loop CPU s (all runs of the bench) | 1,738 | 1,804 | 2,565 | same |
| Band step, mean and largest (%) | 1.18, 1.52 | 1.48, 2.02 | 0.92, 1.25 | `ring` in the same run |
| Band step at the crossings, slow at -40 C and fast at 100 C and 1.71 V, mean and largest (%) | | 1.54, 2.02 | 0.86, 1.09 | same |
| Fine span over 0.4 to 1.4 V, least and most (%) | 10.19 to 33.29 | 9.05 to 31.32 | 12.22 to 34.58 | same; 10.99 to 34.24 at slow and -40 C, 7.86 to 26.79 at fast, 100 C and 1.71 V |
| vbn_ring settled to 1 % after en (ns) | 114.0 | 128.5 | 92.9 | the model bench in the same run |
| Starve current noise at 10 kHz and 1 MHz (dB/Hz) | -137.89, -148.23 | -137.55, -147.03 | -138.35, -149.59 | `signoff sim signoff/joniq.toml bias_noise` on 106c827 (note on the starve reference over temperature) |
| Ring start-up from all-low, all-high and 1,0,1,0 | yes | yes | yes | `signoff sim signoff/joniq.toml ring_start` on 1aeed3c, slow again on 5f8ec9a with the 40 ns count; every crossing with 30 mismatch samples in `make crossings` (crossings note) |
| Phase kick a window at zero held I, M = 16 and 12 (cycle) | -0.0014, +0.0013 | -0.0026, -0.0014 | +0.0008, +0.0035 | the model bench in the CI run on e3f382f |
| PD pump step up (mV) | 0.249 | 0.271 | 0.221 | same |
| FD pump step up (mV, plan about 0.8 MHz) | 3.55 | 3.61 | 3.40 | same |
| PD comparator delay (ps) | 408 | 544 | 309 | same, at a 20 ps step |
| v_ctrl high and low flags, set (V) | 1.3514, 0.4447 | 1.2845, 0.4219 | 1.4174, 0.4678 | same |

Rows that are not met, and parts that are not built, are listed with their reasons in `signoff/pending`.

Planted faults, each a patch that `signoff run` applies to a copy (`[[fault]]` in `signoff/joniq.toml`):

| Patch | Slip | Row that catches it | Seen |
|---|---|---|---|
| `tests/faults/latch_wrong_stage.patch` | stage 2's latch_in_n wired to p0 | `iq_error` | -13.88 deg at fast, all three corners outside ±4 deg (-5.39 to -13.88 deg, faults check of the CI run on e3f382f) |
| `tests/faults/injector_degeneration_bypass.patch` | a wire across the injector's degeneration resistor | `bandwidth_typical` (own row, the model's bandwidth at typical) | bandwidth 11.765 MHz up to the 25 MHz bound at 4 of its points, against 1 to 3 MHz (faults check of the CI run on e3f382f) |
| `tests/faults/band_step_needs_lol.patch` | the band step on a v_ctrl flag asks for the count off and lol together | `calibration_failure` | calibration_failure_reported 0 (faults check of the CI run on e3f382f) |

The fault in the drawn front end waits for its layout.

Plots: `doc/plots/ring_tuning.png` (each band's span from v_ctrl 0.4 to 1.4 V at typical beside slow, with the code table's codes, drawn by `python3 benches/plots.py tuning` from the ring bench of the CI run on e3f382f), `doc/plots/ring_temperature.png` (the ring at each corner's 800 MHz code from -40 to 100 C, `make plots` on 5f8ec9a), `doc/plots/lock_typical.png` (the transistor loop's error at each sampling instant and v_ctrl at typical, drawn by `python3 benches/plots.py lock` from the loop bench of the same CI run), `doc/plots/lock_model_typical.png` (the model's cold start at typical for M = 16 with joniq_ctrl, search, FD, PD and lock, `make demo` on the dicts of 9cafe7d) and `doc/plots/phase_noise_typical.png`, `phase_noise_slow.png` and `phase_noise_fast.png` (phase noise by source, model estimate, drawn by `python3 benches/jitter.py --plot` from the curves of the model bench in `signoff sim` on 9cafe7d).

## Running it

The Python packages are installed once:

    python3 -m pip install -r requirements.txt

The main job runs the model with `joniq_ctrl` in Icarus from reset at typical for M = 16 and draws the cold start (search, FD, PD and lock) into `doc/plots/lock_model_typical.png`, in about 8 s after `make all` (lock at 7.13 us with the model bench's measured dict of `signoff sim` on 9cafe7d):

    make demo

The whole transistor loop at typical, with the PD filter co-simulated in Icarus, the injector at M = 16 and the pump measured beside it, the model's step responses and the lock plot:

    make loop

The tests are the pytest cases of the measurement code, the model, the jitter shaping and the co-simulation harness, the self-checking testbenches of the PD filter and joniq_ctrl, and joniq_ctrl's reset test:

    make test

The sign-off of every row at every corner is `make signoff`, which runs `signoff run signoff/joniq.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` prints each configuration's wall time and each bench's CPU time. Every ngspice process that a project bench starts holds a machine-wide slot while it runs, one a core, with three kept for the loop transients (`joniq/slots.py`, ci-time note). In `.ci/run` on a clean clone of e3f382f with an empty HOME, the whole run took 43.0 minutes with exit 0: `signoff run` took 2,578 s, of which the spec check took 2,173 s and ended OPEN with 28 of 36 items passed and every failing item on the pending list, and the faults check caught 3 of 3 in 404 s. The benches' CPU time was 14,479 s, and the fast loop alone, at 69 periods, took 2,565 CPU s, so the 45 minutes are held with 2 minutes to spare. A second run on a clean clone of 22fadcc, which changes only documents, plots and pending text, printed the same figures but took 45.0 minutes, with 17,587 CPU s for the same decks, so the time is not held with any margin (`ci_time` on the pending list).

| Target | Runs | Time |
|---|---|---|
| `make demo` | the model's cold start at typical, M = 16, with joniq_ctrl, and its plot | 8 s |
| `make loop` | the loop bench at typical, then the lock plot | 1,700 CPU s, 1,213 s of wall time (1fb070e, before the injector's fold was resized; 4,357 CPU s in the whole CI run on 4ca5623) |
| `make logic` | the logic bench: 63 cases around the model at the three corners' parameters, and the reset test | 31 CPU s (the logic bench in signoff sim on 76c871a) |
| `make logic-as-built` | the logic bench's 63 cases with the detector as built, whose pump takes no forced FD pulses | 85 CPU s (ed37c64): 9 of 63 failed, calibration_failure_reported 0 |
| `make beta-code` | the injector's transconductance at every tail code, window held open, on the ranges of each corner's 800 and 600 MHz codes | 4 CPU s a corner (ed37c64) |
| `make logic-power` | joniq_ctrl through Yosys to sky130_fd_sc_hd and OpenSTA's power at a locked activity | about 3 s |
| `make model-parameters` | the model bench at the three corners, copying each measured dict to `tests/cases/` | the dicts in `tests/cases/` are copied with `benches/model.py --copy-measured` from the model bench in `signoff sim signoff/joniq.toml model --corner typical,slow,fast -j 3` on 9cafe7d (1,286 to 1,427 CPU s a corner in the CI run on e3f382f) |
| `make phase-noise CORNER=` | the jitter bench at one corner (slow unless CORNER is given) and its phase noise plot, `doc/plots/phase_noise_CORNER.png`; the bench alone takes beta from its own table, the model bench from its fit | about 300 CPU s at slow (f2d887b); not timed at typical and fast |
| `make test` | pytest, then the testbenches of the PD filter and joniq_ctrl and the reset test in Icarus | about 4 s |
| `make signoff` | `signoff run signoff/joniq.toml` | see `.ci/run` |
| `make plots` | the ring bench at typical and slow, then the tuning plot; ring_temperature at the three corners and three temperatures, then the temperature plot | 410 and 433 CPU s for the ring bench at typical and slow (CI run on e3f382f); ring_temperature not timed |
| `make blocks CORNER=` | every block bench at one corner: ring_start, bias_noise, bias_settle, injector, pump, comparators, fd_sequence, vctrl_flags, prescaler, out_buffer | not timed as a whole |
| `make swaps` | the short loop at typical on behavioural blocks, then with each transistor cell swapped in | not timed, not run as a whole |
| `make loop-spur` | the short loop at slow with every run at 200 steps a cycle, and `spur_dbc` from its last 8 periods | 2,258 CPU s (c5cec8a), before the block runs were added beside the loop |
| `make loop-steps CORNER=` | the ring in the loop deck against time after en_ring and against the time step | not timed as a whole (loop note) |
| `make loop-long CORNER=` | the 99-period loop from the band search, with its fast PD periods and 32 spur periods | 3,670 CPU s at typical (a54dce1): lock 0, the spur periods' finer step moves the ring (loop note) |
| `make loop-hold CORNER= CROSSING=` | 200 periods held at the rising or falling crossing of I, with the ring 0.5 MHz fast | not run, estimated at about 1.5 CPU hours (`signoff/pending`) |
| `make injector-sweep` | the injector bench for M = 16 to 12 at the three corners, each corner's run folder kept in `build/injector-sweep` | 1,752, 1,032 and 1,484 CPU s of analysis at typical, slow and fast (27d3fb7) |
| `make ring-codes` | the code search at the three corners side by side, each at its own temperature, written to `benches/ring_codes.csv`; `POINTS="slow:-40 fast:100:1.71"` (corner:temp or corner:temp:vdd) adds crossings, whose rows follow the corners' | 954 CPU s for the three corners, 394 s of wall time (4ba985a, three simulators at a time) |
| `make crossings` | the shortest bench of every block once at ss, 1.71 and 1.89 V, -40 C, at ff, 1.71 V, 100 C and at the passives against the transistors (`benches/crossings.toml` adds those two corners), three runs at a time, each with signoff's output in `build/crossings` | run in parts with `python3 benches/crossings.py` on 1558d6d, 9cafe7d and c4928f5 (crossings note); the slowest runs were the ring bench at the passive points, 953 and 974 s of wall time, and the injector, 1,120 to 1,617 s |
| `make ring-iq-search` | ring_iq with its own code search at the three corners | 8.3 CPU minutes for the three corners (15edfe7) |
| `make iq-mismatch CORNER=` | ring_iq's 30 mismatch samples and its nominal run at one corner, fast unless CORNER is given | about 1,740 CPU s at fast (4bd03a7, quadrature balance note) |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine (`signoff help`) |
| ngspice 45 with XSPICE and d_cosim | every bench |
| xschem | netlists of the cells (`make netlist`) |
| Icarus Verilog 13 | joniq_ctrl and the PD filter, alone, inside ngspice and under cocotb |
| Yosys and OpenSTA | joniq_ctrl synthesised to sky130_fd_sc_hd and its power at a locked activity |
| sky130A under `$PDK_ROOT` | models and standard cells |
| Python 3 with numpy, scipy, matplotlib, pytest and cocotb | benches, the model, measurement code, the logic bench and plots (`requirements.txt`) |

`.ci/run` installs the Python packages, builds the netlists and the RTL, runs `make test` and then `signoff run` on each configuration in `signoff/`. It prints each configuration's wall time and the CPU time of each bench at each corner.

## Ports

The top level `design/joniq.spice` holds the analog blocks. The logic `joniq_ctrl` drives its control inputs.

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | | 1.8 V supply and ground |
| ref | in | 50 MHz | crystal reference |
| en_bias | in | static | bias enable, raised first by the start-up sequence |
| en_ring | in | static | ring enable; stage 0 is held differentially while low |
| rst, vrst | in | static | while rst is high, vctrl is driven to vrst, which must be 0.9 V. The search counts at that level, and the code table, FD_PULSES and the lock figures assume it. Nothing in the design makes it yet (review_V3 on `signoff/pending`) |
| range[1:0] | in | static | ring current range, 7, 10, 14 and 17 starve units |
| band[4:0] | in | static | MIM band, 0 is the fastest |
| beta[2:0] | in | static | injector tail code. beta rises with the code but compressively, and code 7 gives 1.94 to 2.46 times the transconductance of code 0 on the schematic (`make beta-code` on ed37c64) |
| mode_fd | in | ref | 1: quadrature frequency detector, 0: PD mode |
| fd_gate_up, fd_gate_dn | in | ref | allow FD pump pulses in each direction |
| pd_up, pd_dn | in | ref | one PD pump step for each reference period asserted |
| ck_s | out | ref | sampling clock |
| clk_div | out | out/8 | prescaled clock for the band search's counter |
| out | out | 600 to 800 MHz | clock into the 300 fF tree |
| vctrl | inout | analog | fine control, on the 10 pF loop capacitor |
| i_sign, q_sign | out | ref | quadrant of the held I and Q |
| pd_sign | out | ref | PD comparator, 1 when the held I is above zero at the strobe |
| vctrl_high | out | async | set above 0.750 vdd (1.35 V), cleared below 0.694 vdd (1.25 V) |
| vctrl_low | out | async | set below 0.250 vdd (0.45 V), cleared above 0.306 vdd (0.55 V) |

## joniq_ctrl

`rtl/joniq_ctrl.sv` runs on the reference clock and counts `clk_div` through a synchronised window. It reads clk_div, i_sign, q_sign, pd_sign, vctrl_high and vctrl_low, and drives en_bias, en_ring, range, band, beta, mode_fd, the FD gates, the forced FD pulses (fd_force_up, fd_force_dn, which the transistor detector has no input for yet), pd_up, pd_dn, rst of the pump, lock, lol, cal_fail and ring_fault. Its registers are 8 bits wide. Writes take effect at the rising edge with reg_write high, and reg_rdata shows the register at the reg_addr of the previous edge.

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | MULTIPLIER | read, write | 16 | M, 12 to 16; another value is held at the nearest end |
| 1 | BETA | read, write | 0x03 | bit 7 override, bits 2:0 code; without override the code follows M (3 for 15 and 16, 4 for 13 and 14, 5 for 12) |
| 2 | BAND | read, write | 0x00 | bit 7 override (skips the search and the band steps), bits 6:5 range, bits 4:0 band |
| 3 | PD_THRESHOLD | read, write | 16 | N after the first 25 PD periods |
| 4 | CONTROL | read, write | 0x00 | bit 0 restart the sequence (self-clearing), bit 1 hold in FD |
| 5 | STATUS | read | | bit 0 lock, 1 lol, 2 cal_fail, 3 ring_fault, 4 mode_fd, 7:5 sequence state |
| 6 | COUNT | read | 0 | the last window's count of clk_div rising edges |
| 7 | FD_PULSES | read, write | 32 | forced FD pulses after a window 2 or more counts off; software writes the pulses worth one count at the part's FD step |

## Documents

- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/notes/`: design notes and the failures met, with their causes and fixes.
