# Detector

The detector turns the held I and Q into the quadrant signs and the PD sign, and moves v_ctrl on the 10 pF loop capacitor. It holds no state of the loop beyond the last two quadrants. Every decision about when to pump is taken in `joniq_ctrl`, except the FD pulse, which the detector makes itself from a single-quadrant step.

## Operation

Two Schmitt comparators (cell `schmitt`) compare hi_p with hi_n and hq_p with hq_n continuously. Each is an nmos pair with diode loads and a cross-coupled pair at twice the diode width, and a mirror output that compares the two diode currents. The trip points sit near ±35 mV, so sampled noise of a few mV cannot toggle a sign while the loop is locked and the held I rests near zero.

Four clocked latches (cell `clocked_latch`, a C2MOS inverter and an output inverter) hold the quadrant. The new quadrant is taken while ck_s is low, so i_sign and q_sign follow the values held at the preceding rising edge of ck_s. The old quadrant is taken from the hold nodes of the new one while ck_s is high. While ck_s is low the step logic therefore sees the new and the old quadrant at once, and while ck_s is high it sees the same quadrant twice and makes nothing.

With I = cos φ and Q = sin φ, a ring that runs fast advances φ and steps the quadrant (i, q) through 11, 01, 00, 10. Such a step has q_new = i_old and i_new = not q_old, so

    down = not(q_new xor i_old) and (i_new xor q_old)
    up   = (q_new xor i_old) and not(i_new xor q_old)

Two-quadrant steps and no step give neither. Two transmission-gate XORs and two NAND4 gates with mode_fd and the gate inputs make the FD enables, which switch an 8 uA source or sink onto v_ctrl for the low half of ck_s.

The PD comparator (cell `pd_comparator`) is a StrongARM latch strobed by strobe rising, reset while strobe is low, with both outputs buffered by inverters into a NOR latch. It has no hysteresis, and it resolves ±0.25 mV on each input (±0.5 mV differential) whatever signs came before.

The pump (cell `pump`) gates the PD current by level with a window that opens at every falling edge of ck_s and closes when a starved node charges a 2 um x 2 um MIM to the NOR threshold. The window current and the PD currents all follow vbn, so the charge per assertion is set by the window capacitor and the threshold, not by the bias current. The PD branches are steered between v_ctrl and an idle node. Two unity-gain followers hold the idle node at v_ctrl, an nfet_01v8_lvt pair for the upper part of the range and a pfet pair for the lower, so the source nodes do not move when the current is steered. Every pfet source is built of W=0.42 um L=1 um units (see the note on the narrow-width mirror).

While rst is high a transmission gate drives v_ctrl to vrst.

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
| vrst | in | reset level of v_ctrl, 0.4 to 1.4 V |
| rst | in | drives v_ctrl to vrst while high |
| vctrl | inout | fine control of the ring, 10 pF to vss |
| i_sign, q_sign | out | 1 when the held I (Q) is positive, changes just after ck_s falls |
| pd_sign | out | 1 when hi_p > hi_n at the strobe, changes just after strobe rises |
| vbn | in | bias line, 5 uA per um at L=1 |

mode_fd and the FD gates are read while ck_s is low. A change while ck_s is low cuts that period's FD pulse short, so `joniq_ctrl` should change them right after the reference edge.

## Size

The detector has 155 transistors, 140 device instances in simulation because units in parallel are one instance, and three MIM capacitors. This is 15 transistors over the aim of 140. The PD comparator's output inverters (4) and the static complements of the four latches (8) were the largest additions over the first count.

## Results

Schematic netlists from `make netlist` at commit 405d425, ngspice 45, the benches below with a header of the corner's models. Slow is ss, 1.71 V, 100 C with the high resistor and capacitor parameters, fast is ff, 1.89 V, -40 C with the low ones. vbn comes from a W=2 L=1 diode at 10 uA in every corner, so the bias cell's spread over corners is not included.

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| PD step up (mV) | 0.249 | 0.271 | 0.221 | pump |
| PD step down (mV) | -0.253 | -0.243 | -0.261 | pump |
| FD step up (mV) | 8.43 | 7.62 | 9.29 | pump |
| FD step down (mV) | -8.25 | -7.35 | -9.34 | pump |
| Power (uW) | 58.8 | 55.6 | 62.3 | pump |
| FD sequence errors | 0 | 0 | 0 | fd_sequence |
| Schmitt trip up (mV) | 37.4 | 31.8 | 42.4 | comparators |
| Schmitt trip down (mV) | -37.7 | -32.1 | -42.6 | comparators |
| Schmitt delay, -80 to +80 mV (ns) | 2.02 | 2.03 | 1.95 | comparators |
| PD decisions wrong at ±0.25 mV on each input, of 9 | 0 | 0 | 0 | comparators |
| PD delay from strobe (ps) | 410 | 504 | 311 | comparators |

The PD step holds within 15% of the 0.26 mV target in every corner, because it follows a ratio of two MIM capacitors. The FD step follows the loop capacitor and the bias current. With v_ctrl at 0.4 V and at 1.4 V (vrst moved in a copy of the pump bench), the PD step stayed between 0.218 and 0.266 mV and the FD step between 6.8 and 9.4 mV over the three corners. In a copy of the FD sequence bench at typical, i_sign and q_sign changed 0.14 ns after ck_s fell. Near threshold the Schmitt comparator is slower: 3.7 ns for a step to 10 mV past the trip point and 6.2 ns for 2.5 mV at typical, against about 9.5 ns before the latches close.

With rst low, v_ctrl drifted by at most 0.09 mV/us at ss, 1.71 V, 100 C (v_ctrl 0.4 V against vrst 1.4 V, and the reverse), which is about a tenth of what the PD path corrects at N = 16. The reset gate took the 10 pF from 0.4 V to within 1 mV of 0.9 V in 0.25 us at typical and 0.57 us at slow (MOS corners only).

## Own runs

The benches carry no models or cells. For a run outside sign-off we put this header after the title line, then an `.include` of each netlist in `build/netlist` and of `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` for the kit cells:

```
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
```

For slow and fast the corner becomes ss or ff with the temperature and supply above, followed by `.include` of `continuous/parameters_res_high.spice` and `continuous/parameters_cap_high.spice` (low for fast) from the same folder as `sky130.lib.spice`. Each bench takes 0.5 to 2.5 CPU minutes.
