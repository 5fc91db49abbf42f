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
         joniq_ctrl (SystemVerilog), of which only the PD filter is built
```

The ring, the front end, the dummy sample-and-holds and a tap buffer on every output form one subcircuit, `ring_core`, so every ring output carries the same load and the ring benches instance the same core as the top level. The front end cuts the injection window from the ring's own stage-2 and stage-3 crossings, and `pulse_gen` arms one ring cycle of it from the buffered tap `tap_p1` once the held values have settled. The injector's tails run all the time, and its output reaches p3 and n3 only inside the window. The blocks after the ring read the buffered taps.

## Results

Every figure below comes from the schematic netlists (no block is drawn yet), simulated in ngspice 45 on the sky130A models. Typical is tt, 1.8 V, 27 C. Slow is ss, 1.71 V, 100 C with high resistors and capacitors, and fast is ff, 1.89 V, -40 C with low ones.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Lowest frequency, range 0, band 31, v_ctrl 0.4 V (`range_low`) | at most 600 MHz | 391.1 | 344.0 | 425.3 | `signoff sim signoff/joniq.toml ring` on c184a46 |
| Highest frequency, range 3, band 0, v_ctrl 1.4 V (`range_high`) | at least 800 MHz | 1048.6 | 844.6 | 1250.6 | same |
| Least overlap of adjacent bands (`band_overlap`) | at least 3 % | 10.15 | 5.09 | 20.52 | same |
| I/Q quadrature error (`iq_error`) | within ±4 deg | -2.50 | -1.91 | -2.96 | `signoff sim signoff/joniq.toml ring_iq` on c184a46 |
| I/Q quadrature error, 30 mismatch samples (`iq_error_mismatch`) | mean ± 3 sigma within ±4 deg | -3.99 to -1.08 (sigma 0.48) | | | same, `--samples 30` |
| Ring frequency against its code table (`ring_iq_frequency`, own row) | within ±3 % | +0.16 | +0.21 | +0.22 | same |
| Whole loop on transistors locks, M = 16 (`lock_typical`, `lock_corners`) | 1 | 1 | 1 | 1 | `signoff sim signoff/joniq.toml loop` on c5cec8a: 39, 51 and 30 periods from a first error of -0.032, -0.035 and -0.024 UI, 16 cycles in every period |
| Reference spur at slow (`spur`) | at most -32 dBc | | -47.72 dBc in lock from `make loop-spur` (not run by signoff, so the row stays on `signoff/pending`) | | `make loop-spur` on c5cec8a, 51 periods at 200 steps a cycle, front end not extracted |
| Power at 800 MHz (`power`) | at most 9 mW | analog part 6.088 mW, the logic's share waits for joniq_ctrl | 5.236 | 6.413 | `analog_power_mw` of the same runs, mean supply power over the last 10 periods |
| Lock time, bandwidth, jitter, model agreement | | not built | | | the model is on `signoff/pending` |

Block figures:

| Block figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| 800 MHz code in the table (range, band, v_ctrl) | 3, 16, 0.8866 V | 3, 1, 0.8599 V | 2, 14, 0.8858 V | `make ring-codes` as committed in c184a46 |
| Ring drift after en at the 800 MHz code, 360 to 400 ns against 40 to 80 ns (MHz) | -0.006 | -0.008 | -0.006 | `signoff sim signoff/joniq.toml ring_drift` on c184a46 |
| Ring supply at 800 MHz (mW, plan 2.5) | 2.55 | 2.06 | 2.62 | `ring_iq` on c184a46 |
| Loop tuning: range, band, v_ctrl, gain | 3, 16, 0.8891 V, 164.7 MHz/V | 3, 1, 0.8711 V, 97.4 MHz/V | 2, 14, 0.8829 V, 281.9 MHz/V | `signoff sim signoff/joniq.toml loop` on c5cec8a |
| Loop error before the +0.03 UI step, before the -0.03 UI step and at the end (UI) | +0.0111, +0.0129, +0.0216 | +0.0139, +0.0166, +0.0343 | +0.0183, +0.0189, +0.0206 | same |
| Settling after the steps (`settle_ns`, ns) | the -0.03 UI step had not settled by the end | the same | 90.8 | same (on `signoff/pending`) |
| Loop time points and CPU s (all runs of the bench) | 52,214, 1,233 | 59,030, 1,214 | 45,546, 1,292 | same, on a machine shared with other runs |
| Band step, mean and largest (%) | 1.22, 1.53 | 1.49, 1.96 | 0.92, 1.25 | `ring` on c184a46 |
| vbn_ring settled to 1 % after en (ns) | 88.2 | 111.0 | 72.2 | `signoff sim signoff/joniq.toml bias_settle` on 5e25392 |
| Starve current noise at 10 kHz and 1 MHz (dB/Hz) | | -134.5, -143.0 | | `signoff sim signoff/joniq.toml bias_noise --corner slow` on ring-v1 (bias note) |
| Ring start-up from all-low, all-high and 1,0,1,0 | yes | yes | yes | `signoff sim signoff/joniq.toml ring_start` on 5e25392 |
| Injector beta at the reset code, M = 16, rising and falling crossing of I (0.118 to 0.311) | 0.2477, 0.1903 | 0.1842, 0.1308 | 0.3098, 0.3081 | `signoff sim signoff/joniq.toml injector` on 9ea9e30 |
| Injector beta at the reset code, M = 12, rising and falling | 0.2926, 0.3026 | 0.1888, 0.1435 | 0.2713, 0.2713 | same |
| Window centre against the p3/n3 crossing, M = 16 and 12 (cycle, -0.06 to 0) | -0.0036, -0.0209 | +0.0129 (missed), -0.0031 | -0.0257, -0.0440 | same |
| Common-mode charge a window at zero held I, M = 16 and 12 (fC, at most 5) | 0.443, 0.372 | 0.878, 0.095 | 0.110, 0.482 | same |
| Phase kick a window at zero held I, M = 16 and 12 (cycle) | -0.0010, +0.0003 | -0.0020, 0.0000 | +0.0009, +0.0016 | same |
| PD pump step up (mV) | 0.249 | 0.271 | 0.221 | `signoff sim signoff/joniq.toml pump` on 6bdafab (detector note) |
| FD pump step up (mV, plan about 0.8 MHz) | 3.55 | 3.61 | 3.40 | same |
| v_ctrl high flag, set and clear (V) | 1.3514, 1.2501 | 1.2845, 1.1876 | 1.4174, 1.3128 | `signoff sim signoff/joniq.toml vctrl_flags` on 6bdafab |
| v_ctrl low flag, set and clear (V) | 0.4447, 0.5519 | 0.4219, 0.5244 | 0.4678, 0.5790 | same |

Rows that are not met, and parts that are not built, are listed with their reasons in `signoff/pending`.

Planted fault: `tests/faults/latch_wrong_stage.patch` wires stage 2's latch_in_n to p0. In `signoff run signoff/joniq.toml --only faults` on 5e25392 it moved the quadrature error to -11.52, -7.80 and -15.38 deg at typical, slow and fast, and the ring's frequency against its table to +1.66, +3.77 and +1.12 %, so `iq_error` failed at every corner. The faults check passed again in the `.ci/run` of 7335539. The other three faults of the specification are on `signoff/pending`.

Plots, drawn by `benches/plots.py`: `doc/plots/ring_tuning.png` (each band's span from v_ctrl 0.4 to 1.4 V at typical beside slow, with the 600 and 800 MHz lines and the code table's codes, from `make plots`, the ring bench at typical and slow on 9ea9e30) and `doc/plots/lock_typical.png` (the error at each sampling instant and v_ctrl in the typical loop run of c5cec8a above, with the PD mode, the steps, the lock windows and the ±0.05 UI band).

## Running it

The Python packages are installed once:

    python3 -m pip install -r requirements.txt

The main job closes the whole loop on transistors at typical, with the PD filter co-simulated in Icarus, and draws the lock transient (`doc/plots/lock_typical.png`). Its bench took 1,233 CPU s at typical, tuning included (`signoff sim signoff/joniq.toml loop --corner typical` on c5cec8a), and prints its tuning runs and periods as they come:

    make demo

The tests are the pytest cases of the measurement code and the ring benches' helpers, and the PD filter's self-checking testbench:

    make test

The sign-off of every row at every corner is `make signoff`, which runs `signoff run signoff/joniq.toml`. In `.ci/run` on a clean clone of 7335539 with an empty HOME, it took 1,849 s of wall time on 8 cores and 11,741 CPU s over its benches (loop 1,311, 1,330 and 1,368 CPU s at typical, slow and fast, injector 1,063 to 1,237, ring 532 to 560, ring_iq 81 to 85 a corner), and the whole of `.ci/run` 31 minutes. It ended SIGNOFF OPEN, with the faults check passed. `.ci/run` prints each configuration's wall time and each bench's CPU time. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Target | Runs | Time |
|---|---|---|
| `make demo` | the loop bench at typical, then the lock plot | 1,233 CPU s (c5cec8a) |
| `make test` | pytest, then the PD filter's testbench in Icarus | not timed |
| `make signoff` | `signoff run signoff/joniq.toml` | 1,849 s of wall time on 8 cores (`.ci/run` of 7335539) |
| `make plots` | the ring bench at typical and slow, then the tuning plot | 402 and 416 CPU s for the ring bench at typical and slow (c184a46) |
| `make blocks CORNER=` | every block bench at one corner: ring_start, bias_noise, bias_settle, injector, pump, comparators, fd_sequence, vctrl_flags, prescaler, out_buffer | not timed as a whole |
| `make swaps` | the short loop at typical on behavioural blocks, then with each transistor cell swapped in | not timed, not run as a whole |
| `make loop-spur` | the short loop at slow with every run at 200 steps a cycle, and `spur_dbc` from its last 8 periods | 2,258 CPU s (c5cec8a) |
| `make loop-steps CORNER=` | the ring in the loop deck against time after en_ring and against the time step | not timed as a whole (loop note) |
| `make loop-long CORNER=` | the 99-period loop from the band search, with its fast PD periods and 32 spur periods | 3,670 CPU s at typical (a54dce1): lock 0, the spur periods' finer step moves the ring (loop note) |
| `make loop-hold CORNER= CROSSING=` | 200 periods held at the rising or falling crossing of I, with the ring 0.5 MHz fast | not run, estimated at about 1.5 CPU hours (`signoff/pending`) |
| `make injector-sweep` | the injector bench for M = 16 to 12 at the three corners, each corner's run folder kept in `build/injector-sweep` | 1,752, 1,032 and 1,484 CPU s of analysis at typical, slow and fast (27d3fb7) |
| `make ring-codes` | the code search at each corner, merged into `benches/ring_codes.csv` | 287, 264 and 301 CPU s at typical, slow and fast (5e25392) |
| `make ring-iq-search` | ring_iq with its own code search at the three corners | 8.3 CPU minutes for the three corners (15edfe7) |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine (`signoff help`) |
| ngspice 45 with XSPICE and d_cosim | every bench |
| xschem | netlists of the cells (`make netlist`) |
| Icarus Verilog 13 | the PD filter, alone and inside ngspice |
| Yosys | synthesis check of the RTL |
| sky130A under `$PDK_ROOT` | models and standard cells |
| Python 3 with numpy, matplotlib and pytest | benches, measurement code and plots (`requirements.txt`) |

`.ci/run` installs the Python packages, builds the netlists and the RTL, runs `make test` and then `signoff run` on each configuration in `signoff/`. It prints each configuration's wall time and the CPU time of each bench at each corner.

## Ports

The top level `design/joniq.spice` holds the analog blocks. The logic `joniq_ctrl` drives its control inputs.

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | | 1.8 V supply and ground |
| ref | in | 50 MHz | crystal reference |
| en_bias | in | static | bias enable, raised first by the start-up sequence |
| en_ring | in | static | ring enable; stage 0 is held differentially while low |
| rst, vrst | in | static | while rst is high, vctrl is driven to vrst |
| range[1:0] | in | static | ring current range, about x1.2 a step |
| band[4:0] | in | static | MIM band, 0 is the fastest |
| beta[2:0] | in | static | injector tail code, beta = 0.126 + 0.036 code |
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

## Documents

- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/notes/`: design notes and the failures met, with their causes and fixes.
