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

| Row | Limit | Typical | Slow | Fast | Source | Run |
|---|---|---|---|---|---|---|
| Lowest frequency, range 0, band 31, v_ctrl 0.4 V (`range_low`) | at most 600 MHz | 412.7 | 336.5 | 492.4 | schematic | `benches/ring.py` in `signoff run` of commit 52f9d41 (local `.ci/run` on a clean clone), loaded by two front-end instances and an inv_2 on every output |
| Highest frequency, range 3, band 0, v_ctrl 1.4 V (`range_high`) | at least 800 MHz | 1108.6 | 883.6 | 1470.5 | schematic | same run |
| Least overlap of adjacent bands (`band_overlap`) | at least 3 % | 8.17 | 4.68 | 10.38 | schematic | same run |
| I/Q quadrature error (`iq_error`) | within ±4 deg | -0.62 | -0.52 | -0.74 | schematic | `benches/ring_iq.sp` in the same `signoff run` |
| I/Q quadrature error, 30 mismatch samples (`iq_error_mismatch`) | within ±4 deg, mean and 3 sigma | mean -0.85, sigma 0.24, mean ± 3 sigma -1.58 to -0.12 | | | schematic | same run, 30 samples at typical, figures taken from the samples' run logs |
| Whole loop on transistors locks, M = 16 (`lock_typical`, `lock_corners`) | 1 | 1: 16 cycles in each of 98 periods, error within -0.0052 to -0.0023 UI over the last 10 | 0: the error runs through half a cycle about every 11 periods, 17 cycles in 4 of 98 periods (on `signoff/pending`) | 0: the same from the first periods, 17 cycles in 4 of 98 periods (on `signoff/pending`) | schematic | loop bench in the local `.ci/run` of 52f9d41 (`signoff run`, 99 periods from the tuned preset: PD mode after 16 periods, steps of +0.03 and -0.03 UI after 42 and 54, then 33 periods for the spur); tuned at typical to range 2, band 22, v_ctrl 0.8985 V |
| Lock time, bandwidth, jitter, model agreement | | not built | | | model | the model is pending |
| Reference spur (`spur`) | at most -32 dBc at slow | -32.95 dBc (typical, for reference; the row is at slow) | no figure: the loop does not hold lock at slow | | schematic, front end not extracted, 50 steps a cycle | same run |
| Power at 800 MHz (`power`) | at most 9 mW | analog part 5.63 mW; the logic's share waits for joniq_ctrl | | | schematic | `analog_power_mw` of the same run, mean supply power over the spur window |

The ring rows come from the ring bench as `signoff run` ran it in a local `.ci/run` on a clean clone of commit 52f9d41. Block figures, at typical unless stated:

| Block figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| Ring fine-control gain at the 800 MHz code (MHz/V) | 134.2 | 64.7 | 228.3 | tuning runs of `benches/loop.py` in the whole top level, `signoff run` in the local `.ci/run` of commit 52f9d41 |
| Ring code and v_ctrl for 800 MHz | range 2, band 22, 0.8985 V | range 3, band 6, 0.9413 V | range 1, band 8, 0.8920 V | same |
| PD pump step (mV, up / down) | 0.249 / -0.253 | 0.271 / -0.243 | 0.221 / -0.261 | `benches/pump.sp` on the schematics of commit 405d425, outside signoff with a header of each corner's models (detector note); the detector's devices have not changed since |
| FD pump step (mV, up / down) | 8.43 / -8.25 | 7.62 / -7.35 | 9.29 / -9.34 | same runs |
| Output buffer rise / fall into 300 fF (ps) | 111 / 98 | 133 / 124 | 93 / 72 | `benches/out_buffer.sp` on the schematics of commit 405d425, outside signoff (prescaler and output buffer note) |
| Prescaler divides by 8 at 600 and 850 MHz | yes | yes | yes | `benches/prescaler.sp`, same runs |
| Ring start-up from all-low, all-high and 1,0,1,0 | yes | | | `benches/ring_start.sp` as committed in ae5d4d8, with its earlier loads, outside signoff (ring note); not rerun since a8ed38e changed the loads to front-end instances |
| Bias settling of vbn_ring to 1 % after en (ns) | 16.0 | | | bias note |
| Injector beta at the reset code, M = 16, rising / falling crossing of I | 0.246 / 0.141 | 0.399 / not run | 0.212 / not run | `benches/injector.py`: typical on the front end of c65cc42 (injector note), slow and fast by `signoff sim` on 52f9d41 |
| Injector beta at the reset code, M = 12, rising crossing | 0.188 | 0.359 | -0.166 | same |


Rows that are not met, and parts that are not built, are listed with their reasons in `signoff/pending`.

Planted fault: `tests/faults/latch_wrong_stage.patch` wires one latch input of ring stage 2 to the wrong stage. On the former ring, in the `signoff run` of 52f9d41, it moved `iq_error` to -6.91, -4.82 and -22.08 deg at typical, slow and fast, so the fault check passed. On the redrawn ring (stage 2's latch_in_n reads p0, commit 52472bb) the fault was not caught in the CI run of 4f00db5. The faulted `ring_iq` at slow exited 1, because its ring ran 6.6 % off its code, and that run ended SIGNOFF FAIL. The other three faults of the specification are on `signoff/pending`.

Plots, drawn by `benches/plots.py` from the runs of 52f9d41 named above: `doc/plots/ring_tuning.png` (each band's span from v_ctrl 0.4 to 1.4 V, from the ring bench's table at typical) and `doc/plots/lock_typical.png` (the error at each sampling instant and v_ctrl in the typical loop run, schematic). `make plots` now draws typical beside slow with the code table's 600 and 800 MHz codes, and it has not been run into `doc/plots` since.

## Running it

The Python packages are installed once:

    python3 -m pip install -r requirements.txt

The main job closes the whole loop on transistors at typical, with the PD filter co-simulated in Icarus, and draws the lock transient (`doc/plots/lock_typical.png`). Its bench took 736 CPU s at typical (`signoff sim signoff/joniq.toml loop --corner typical` on 575d8aa):

    make demo

The tests are the pytest cases of the measurement code and the ring benches' helpers, and the PD filter's self-checking testbench:

    make test

The sign-off of every row at every corner is `make signoff`, which runs `signoff run signoff/joniq.toml`. It took 1,055 s of wall time (about 18 minutes) on 8 cores and 4,644 CPU s in the CI run of 4f00db5, where the typical loop stopped early. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Target | Runs | Time |
|---|---|---|
| `make demo` | the loop bench at typical, then the lock plot | 736 CPU s (575d8aa) |
| `make test` | pytest, then the PD filter's testbench in Icarus | not timed |
| `make signoff` | `signoff run signoff/joniq.toml` | 1,055 s of wall time on 8 cores (4f00db5) |
| `make plots` | the ring bench at typical and slow, then the tuning plot | 388 to 394 CPU s a corner for the ring bench (4f00db5) |
| `make blocks CORNER=` | every block bench at one corner: ring_start, bias_noise, bias_settle, injector, pump, comparators, fd_sequence, vctrl_flags, prescaler, out_buffer | not timed as a whole |
| `make swaps` | the short loop at typical on behavioural blocks, then with each transistor cell swapped in | not timed, not run as a whole |
| `make loop-long CORNER=` | the 99-period loop from the band search, with its fast PD periods and 32 spur periods | not timed, not run to its end |
| `make loop-hold CORNER= CROSSING=` | 200 periods held at the rising or falling crossing of I, with the ring 0.5 MHz fast | not run, estimated at about 1.5 CPU hours (`signoff/pending`) |
| `make injector-sweep` | the injector bench for M = 16 to 12 at the three corners, each corner's figures kept in `build/injector-sweep` | not timed |
| `make ring-codes` | the code search at each corner, merged into `benches/ring_codes.csv` | 19 CPU minutes for the three corners (ring-v1) |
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
