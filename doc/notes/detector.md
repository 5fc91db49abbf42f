# Detector

The detector turns the held I and Q into the quadrant signs and the PD sign, moves v_ctrl on the 10 pF loop capacitor, and flags v_ctrl near either end of its range. It holds no state of the loop beyond the last two quadrants. Every decision about when to pump is taken in `joniq_ctrl`, except the FD pulse, which the detector makes itself from a single-quadrant step.

## Operation

Two Schmitt comparators (cell `schmitt`) compare hi_p with hi_n and hq_p with hq_n continuously. Each is an nmos pair with diode loads and a cross-coupled pair at twice the diode width, and a mirror output that compares the two diode currents. The trip points sit between ±30 and ±51 mV over the corners, so sampled noise of a few mV cannot toggle a sign while the loop is locked and the held I rests near zero.

Four clocked latches (cell `clocked_latch`, a C2MOS inverter and an output inverter) hold the quadrant. The new quadrant is taken while ck_s is low, so i_sign and q_sign follow the values held at the preceding rising edge of ck_s. The old quadrant is taken from the hold nodes of the new one while ck_s is high. While ck_s is low the step logic therefore sees the new and the old quadrant at once, and while ck_s is high it sees the same quadrant twice and makes nothing.

With I = cos φ and Q = sin φ, a ring that runs fast advances φ and steps the quadrant (i, q) through 11, 01, 00, 10. Such a step has q_new = i_old and i_new = not q_old, so

    down = not(q_new xor i_old) and (i_new xor q_old)
    up   = (q_new xor i_old) and not(i_new xor q_old)

Two-quadrant steps and no step give neither. Two transmission-gate XORs and two NAND4 gates with mode_fd and the gate inputs make the FD requests fd_up and fd_dn, which are valid while ck_s is low.

The PD comparator (cell `pd_comparator`) is a StrongARM latch strobed by strobe rising, reset while strobe is low, with both outputs buffered by inverters into a NOR latch. It has no hysteresis, and it resolves ±0.25 mV on each input (±0.5 mV differential) whatever signs came before.

The pump (cell `pump`) gates each current by a window that opens at the falling edge of ck_s and closes when a node charged from a vbp mirror reaches the threshold of a NOR gate. The PD window charges a 2 um x 2 um MIM from three p units and lasts about 2.5 ns. The FD window charges a 2.9 um x 2.9 um MIM from another three, is sized for about 5 ns, and must close well before ck_s rises 10 ns after it opens. The window currents and the pump currents all follow vbn, so the charge of a pulse is set by a ratio of currents, a ratio of capacitors and the NOR threshold, not by the bias current. The PD branches are steered between v_ctrl and an idle node. Two unity-gain followers hold the idle node at v_ctrl, an nfet_01v8_lvt pair for the upper part of the range and a pfet pair for the lower, so the source nodes do not move when the current is steered. The FD branches are switched, 7 p units (6.2 uA) up and an nfet of W=1.36 um L=1 um down. Every pfet source is built of W=0.42 um L=1 um units (see the note on the narrow-width mirror).

While rst is high a transmission gate drives v_ctrl to vrst.

## FD step

The FD step was 9.3 mV at fast, 2.1 MHz at the ring's 228 MHz/V, above the realignment's own capture of about ±0.9 MHz. A step beyond the capture can jump an offset of 1 MHz to -1 MHz and back without ever landing inside it. We now size the step for the corner with the largest fine-control gain, so that it stays below the capture there, and accept a smaller step in MHz at the other corners.

| Corner | FD step (mV, mean of up and down) | Ring gain at the 800 MHz code (MHz/V) | FD step (MHz) | Pulses for one count (12.5 MHz) |
|---|---|---|---|---|
| typical | 3.55 | 134.2 | 0.48 | 26 |
| slow | 3.62 | 64.7 | 0.23 | 53 |
| fast | 3.38 | 228.3 | 0.77 | 16 |

The gains are those of the ring of commit 52f9d41 (README). The ring's sizes are changing, so its gain will move. One p unit changes the FD step by about 0.5 mV (0.11 MHz at fast), and the window capacitor moves it smoothly.

A step that follows the ring's gain over corners would keep 0.8 MHz everywhere. The gain spread of 3.5:1 comes from the fine-control devices on v_ctrl and from the range code that the search picks, and the detector sees neither (its bias line vbn holds its current within a few percent over the corners). A pump current taken from the ring's starve line would need vbn_ring and range[1:0] on the detector's ports, so we kept a fixed step.

The cost is lock time at slow. The quadrature FD makes at most one pulse a reference period, one for each single-quadrant step, so below 12.5 MHz it pulls an offset in with a time constant of 1/(4·step). That is 0.52 us at typical, 1.07 us at slow and 0.32 us at fast, and from 12.5 MHz to the 0.9 MHz capture it takes 2.6 time constants, so about 1.4, 2.8 and 0.8 us, against 0.8 us at the planned 0.8 MHz and 1.5 us in the sequence's budget. This is an estimate from that continuous approximation. The model bench will measure the lock time. The forced FD pulses of `joniq_ctrl` after a window 2 or more counts off must be set per corner to the last column of the table.

## v_ctrl flags

The flags (cell `vctrl_flags`) compare v_ctrl with a res_high_po ladder of 600 kohm between vdd and vss, in five segments of 11, 8, 6, 8 and 11 units. The high flag's nfet-input comparator reads the tap under the top segment, 1.35 V at 1.8 V. When the flag sets, a pfet shorts the second segment and the tap drops to 1.25 V. The low flag's pfet-input comparator reads the tap over the bottom segment, 0.45 V, and an nfet across the fourth segment lifts it to 0.55 V when that flag sets. Each comparator is a pair on a 1 uA tail, a mirror and a second stage, and its output goes to the logic through kit inverters. The short is driven by the second stage itself, so the loop is regenerative through the transition (see the note on the floating reference).

The thresholds are fractions of vdd (0.750, 0.694, 0.250 and 0.306), set by the resistor ratio and by the comparators' offsets. On the bench's ramp they hold within 6 mV of those fractions over process, temperature and the resistor corners, and they move with the supply, ±67 mV at the high flag and ±22 mV at the low one over ±5%. We kept them on vdd because the pump's upper limit is set by vdd. The hysteresis is the same fraction of vdd, 100 mV at 1.8 V, whatever the offset, because both thresholds of a flag come from the same comparator.

v_ctrl drives only the gates of two input devices, an nfet of W=0.42 um L=2 um and a pfet of W=2 um L=0.5 um. The kit's models carry no gate current (igcmod and igbmod are 0), so the flags draw nothing from the loop capacitor in simulation. At a flag edge the input device's gate charge changes with the tail current, a kick of 11 to 23 uV on v_ctrl against a PD step of 250 uV. It happens once for each flag edge, which comes only with v_ctrl near a rail. The ladder takes 3 uA and each comparator 2 uA, with 1 uA more for the low flag's p bias. With the flags and the FD window the pump bench's power rose from 58.8 uW (`signoff sim` of commit 8c84f32) to 77.6 uW at typical, against the detector's 0.2 mW.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| ck_s | in | sampling clock, 50 MHz |
| strobe | in | PD comparator strobe, rising 1 to 1.5 ns after ck_s |
| mode_fd | in | FD pulses allowed |
| fd_gate_up, fd_gate_dn | in | FD pulses allowed in one direction |
| pd_up, pd_dn | in | one PD step for every falling edge of ck_s while asserted |
| hi_p, hi_n, hq_p, hq_n | in | held I and Q, common mode near 1.3 V |
| vrst | in | reset level of v_ctrl, 0.9 V, at which the search counts and which the lock figures assume |
| rst | in | drives v_ctrl to vrst while high |
| vctrl | inout | fine control of the ring, 10 pF to vss |
| i_sign, q_sign | out | 1 when the held I (Q) is positive, changes just after ck_s falls |
| pd_sign | out | 1 when hi_p > hi_n at the strobe, changes just after strobe rises |
| vctrl_high | out | set when v_ctrl rises above 0.750 vdd (1.35 V), cleared when it falls below 0.694 vdd (1.25 V) |
| vctrl_low | out | set when v_ctrl falls below 0.250 vdd (0.45 V), cleared when it rises above 0.306 vdd (0.55 V) |
| vbn | in | bias line, 5 uA per um at L=1 |

mode_fd and the FD gates are read while ck_s is low. A change while ck_s is low cuts that period's FD pulse short, so `joniq_ctrl` should change them right after the reference edge. The flags are asynchronous to every clock and must be synchronised in `joniq_ctrl`.

## Size

The netlist of the detector holds 213 transistors, counting each kit cell by its transistors and each parallel unit once, with 5 res_high_po segments and four MIM capacitors. The flags added 24 transistors and the ladder, the FD window and its gating 17, and the fd_up inverter 2, over 170 before by the same count.

## Results

Schematic netlists, `signoff sim signoff/joniq.toml BENCH --corner X` on commit 6bdafab. Typical is tt, 1.8 V, 27 C. Slow is ss, 1.71 V, 100 C with the high resistor and capacitor corners, and fast is ff, 1.89 V, -40 C with the low ones. vbn comes from a W=2 L=1 diode at 10 uA in every bench, so the bias cell's spread over corners is not included.

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| PD step up (mV) | 0.249 | 0.271 | 0.221 | pump |
| PD step down (mV) | -0.241 | -0.233 | -0.243 | pump |
| FD step up (mV) | 3.55 | 3.61 | 3.40 | pump |
| FD step down (mV) | -3.54 | -3.62 | -3.37 | pump |
| Power, flags included (uW) | 77.6 | 71.5 | 85.1 | pump |
| FD sequence errors | 0 | 0 | 0 | fd_sequence |
| Schmitt trip up (mV) | 37.6 | 29.6 | 51.3 | comparators |
| Schmitt trip down (mV) | -37.6 | -29.6 | -51.3 | comparators |
| Schmitt delay to i_sign, -80 to +80 mV (ns) | 2.33 | 2.46 | 2.37 | comparators |
| PD decisions wrong at ±0.25 mV on each input, of 9 | 0 | 0 | 0 | comparators |
| PD delay from strobe (ps) | 400 | 497 | 304 | comparators |
| High flag set (V) | 1.3514 | 1.2845 | 1.4174 | vctrl_flags |
| High flag clear (V) | 1.2501 | 1.1876 | 1.3128 | vctrl_flags |
| Low flag set (V) | 0.4447 | 0.4219 | 0.4678 | vctrl_flags |
| Low flag clear (V) | 0.5519 | 0.5244 | 0.5790 | vctrl_flags |
| High and low hysteresis (mV) | 101.2, 107.2 | 97.0, 102.6 | 104.6, 111.1 | vctrl_flags |
| Flag state errors | 0 | 0 | 0 | vctrl_flags |
| Largest kick on v_ctrl at a flag edge (uV) | 14.8 | 12.7 | 19.0 | vctrl_flags |

The flags bench ramps v_ctrl at 20 mV/us with a current into the loop capacitor, and reads each threshold on the flag's own edge. The comparators are slow at 1 uA, so an edge comes 2 to 5 mV after a DC sweep's threshold. At 0.750, 0.694, 0.250 and 0.306 of the supply the thresholds would be 1.3500, 1.2500, 0.4500 and 0.5500 V at typical.

| Flags at the crossings and under mismatch | High set (V) | High clear (V) | Low set (V) | Low clear (V) | Run |
|---|---|---|---|---|---|
| slow, -40 C | 1.2803 | 1.1914 | 0.4224 | 0.5245 | `signoff sim ... vctrl_flags --corner slow --at temp=-40` on 6bdafab |
| fast, 100 C, 1.71 V | 1.2839 | 1.1869 | 0.4225 | 0.5244 | `signoff sim ... vctrl_flags --corner fast --at temp=100 --at vdd=1.71` on 6bdafab |
| typical, 30 mismatch samples, range | 1.3226 to 1.3811 | 1.2218 to 1.2796 | 0.4258 to 0.4577 | 0.5338 to 0.5649 | `signoff sim ... vctrl_flags --corner typical --samples 30` on 9af327a |
| same, sigma (mV) | 14.2 | 14.0 | 9.0 | 8.9 | same |

Under mismatch the hysteresis stayed between 99.7 and 102.3 mV (high) and 105.4 and 107.9 mV (low), and every sample set and cleared each flag exactly once. The kick stayed between 14.1 and 18.4 uV. The flags cell has not changed since 9af327a. The crossing with the passives against the transistors was not run.

With v_ctrl held at 0.4 V and at 1.4 V (`signoff sim ... pump --corner X --at vreset=0.4,1.4` on 6bdafab), the steps were:

| v_ctrl | Corner | PD up / down (mV) | FD up / down (mV) |
|---|---|---|---|
| 0.4 V | typical | 0.247 / -0.227 | 3.57 / -3.33 |
| 0.4 V | slow | 0.266 / -0.218 | 3.64 / -3.42 |
| 0.4 V | fast | 0.219 / -0.228 | 3.42 / -3.14 |
| 1.4 V | typical | 0.249 / -0.243 | 3.36 / -3.56 |
| 1.4 V | slow | 0.260 / -0.234 | 3.06 / -3.64 |
| 1.4 V | fast | 0.230 / -0.247 | 3.28 / -3.41 |

The PD step holds within 17% of the 0.26 mV target at every corner and end of the range, because it follows a ratio of two MIM capacitors. The FD step stays between 3.06 and 3.64 mV. At 1.4 V and 1.71 V the up source is near the end of its headroom, so the slow up step is the smallest there.

The FD window's edges reach vbn through the pump's local p bias, and in the pump bench, where vbn comes through 1 kohm from a 10 uA diode, they trimmed the PD down step by 5% (0.253 to 0.241 mV at typical). The bias cell drives vbn from a diode four times wider, so the effect should be smaller in the top level.

The figures recorded here before, from runs by hand of commit 405d425 outside `signoff`, are superseded. Those runs lacked the kit's ngspice compatibility mode (see its note), and the Schmitt trip points at slow and fast moved by 2 to 9 mV once it was set. The comparators bench now instances the whole detector, because `signoff sim` netlists only the cells listed in the configuration and the old deck's `schmitt` and `pd_comparator` had no netlist of their own. With ck_s held low the new-quadrant latch is transparent, so the Schmitt figures are read on i_sign, and the delay includes the latch (about 0.3 ns).

| Bench | CPU s at typical | slow | fast |
|---|---|---|---|
| pump | 102 | 107 | 124 |
| fd_sequence | 95 | 88 | 91 |
| comparators | 56 | 53 | 52 |
| vctrl_flags | 14 | 13 | 13 |

The CPU times are the user time of `signoff sim -j 1` in the runs above, on the 8-core machine shared with other runs, and earlier runs of the same benches took up to 25% longer. No row of the specification reads these block benches, so `signoff run` leaves them out.

## Own runs

The benches carry no models or cells. For a run outside `signoff` we put this header after the title line, then an `.include` of each netlist in `build/netlist` and of `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` for the kit cells:

```
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
```

For slow and fast the corner becomes ss or ff with the temperature and supply above, followed by `.include` of `continuous/parameters_res_high.spice` and `continuous/parameters_cap_high.spice` (low for fast) from the same folder as `sky130.lib.spice`. The run folder needs a `.spiceinit` with `set ngbehavior=hsa`, as the note on the compatibility mode explains. Every figure above comes from `signoff sim`, not from such runs.
