# Bias

The bias cell is a beta multiplier whose diode is the vbn_ring reference itself, so the starve line of the ring comes from a 200 uA branch at low gm/I. The diode MN1 (nfet W=8 L=0.5, gm/I about 5.5) carries 200 uA through MP1 (pfet W=32 L=1). MN2 (the same size as MN1) runs at a quarter of that current through MP2 (pfet W=8 L=1) with R1 (res_high_po W=1 L=6.5) in its source, which sets the current. The other lines copy MP2's gate:

| Line | Reference device | Current |
|---|---|---|
| vbn_ring | nfet W=8 L=0.5 diode (MN1, the core) | 200 uA |
| vbn | nfet W=8 L=1 diode | 40 uA (the density of W=2 L=1 at 10 uA) |
| vbp | pfet W=4 L=1 diode, fed from vbn | 10 uA |
| vbn_pulse | nfet W=1 L=1 diode | 5 uA |

The vbn branch runs at four times the planned current in a four times wider diode. Its gate voltage is the same, and it settles four times faster under the sample_hold, injector and pump mirrors. A start-up branch pulls the core's pfet gate low while vbn_ring is low. While en is low, the core's pfet gate and vbp are pulled to vdd and vbn, vbn_ring and vbn_pulse to vss, and the start-up branch is off.

## Results

Schematic netlists, scratch runs in `work/ring` with a header like sign-off's.

| Figure | Value | Corner | Run |
|---|---|---|---|
| MN1 current (vbn_ring) | 195 uA, 186 uA, 194 uA | typical, slow, fast | `bop_*.sp`, operating point |
| vbn, vbp, vbn_pulse currents | 41 uA, 10.1 uA, 5.5 uA | typical | `bop_tt.sp` |
| supply current of the cell | 0.30 mA (0.55 mW) | typical | `bop_tt.sp` |
| vbn_ring within 1% of final after en rises | 16.0 ns | typical | `settle.sp`, ring and four sample_hold cells as loads |
| vbn within 1% of final after en rises | 12.2 ns | typical | `settle.sp` |
| starve current noise at 1 MHz (bias and one base starve device) | -128.9 dB/Hz | slow | `benches/bias_noise.sp` |
| starve current noise at 10 kHz | -112.8 dB/Hz | slow | `benches/bias_noise.sp` |

The noise is the drain current noise of one base starve device (W=10 L=0.5, drain at 0.3 V) relative to its current. At 1 MHz it is flicker noise of the L=0.5 devices, mostly of the reference diode MN1 (5.6e-11 A/√Hz of flicker against 1.4e-11 A/√Hz of thermal noise at the starve device's drain). The thermal part alone is about -137 dB/Hz, which is higher than the -141.6 dB/Hz that design review D8 takes for a 20 uA core at gm/I = 10, because the multiplier's loop raises the noise of its own devices and the 50 uA branch is mirrored up four times. The line therefore misses the 5 ps share of the jitter budget that D8 assumed. The size of the vbn_ring diode (W=8 L=0.5) is fixed by the bias-line convention, so the flicker part can only fall with a longer reference and mirror length for the whole starve line.
