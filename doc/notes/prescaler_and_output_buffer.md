# Prescaler and output buffer

Both cells read a buffered ring tap of `ring_core` (the `sky130_fd_sc_hd__inv_2` that every ring output carries, so the ring sees the same load on all eight outputs) through an `inv_2` of their own.

## Prescaler

The prescaler (tap_n3 in, clk_div out) divides by 8 in three true single-phase clock stages (cell `tspc_div2`). Each stage is the nine-transistor positive-edge TSPC flip-flop with its inverted output fed back to its input, so it toggles on every rising edge of its clock and the next stage is clocked by its output. In a divide-by-two the output always changes at the clock edge, so the known glitch of this flip-flop, a dip of a high output while the precharged node discharges, cannot occur. An `inv_1` drives clk_div to the count gate of `joniq_ctrl`.

The stages have no reset. The phase of clk_div against the ring is arbitrary after power-up, which the count gate does not need. Every internal node is driven at least once a period of its own clock, and the slowest stage runs above 60 MHz, so leakage at 100 C cannot discharge a held node.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| in | in | tap_n3, the buffered inverse of ring output n3, rail to rail |
| clk_div | out | in / 8 |

## Output buffer

The output buffer (tap_p3 in, out to the clock tree) is an input `inv_2` and two inverters at a taper of about 3.5: nfet 4 um and pfet 10 um, then nfet 14 um and pfet 40 um. The last stage is sized for 10 to 90% edges under 150 ps into 300 fF at the slow corner, and no larger, because its own drain capacitance and the stage before it are what the power budget pays for beyond the 0.78 mW of the load. There are three inversions, so out is the inverse of in.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| in | in | tap_p3, the buffered inverse of ring output p3 |
| out | out | clock tree, 300 fF |

## Results

Schematic netlists at commit 405d425, ngspice 45, corners and header as in the detector note. The input is a 0 to vdd pulse with 150 ps edges through 1 kohm, and clk_div drives a `dfxtp_1` clock pin.

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Prescaler divides by 8 at 600 and 850 MHz (div_ok) | 1 | 1 | 1 | prescaler |
| Prescaler supply current at 600 MHz (uA) | 22.6 | 22.0 | 23.0 | prescaler |
| Prescaler supply current at 850 MHz (uA) | 31.9 | 31.1 | 32.6 | prescaler |
| Prescaler power at 850 MHz (uW) | 57.4 | 53.2 | 61.6 | prescaler |
| Output rise, 10 to 90% (ps) | 111 | 133 | 93 | out_buffer |
| Output fall, 90 to 10% (ps) | 98 | 124 | 71 | out_buffer |
| Output buffer power at 800 MHz (mW) | 1.13 | 1.02 | 1.23 | out_buffer |

div_ok is 1 when each of five output periods after 40 ns holds exactly 8 input periods (each within half an input period of 8 T). A copy of the prescaler bench at 550 and 950 MHz also gave div_ok = 1 at the three corners (MOS corners only), and so did one at 1.4 and 1.8 GHz, so the first stage has a wide margin over the fastest ring. The bench reads an edge count from the waveform before it measures edge times, so a divider that stops prints div_ok = 0 rather than failing a measure; a copy that expected 7 periods printed 0.
