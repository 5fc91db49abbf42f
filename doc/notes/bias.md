# Bias

The bias cell is a beta multiplier whose core sets about 55 uA, mirrored by degenerated pfets into four lines. The line that matters for jitter is vbn_ring, the 200 uA reference of the ring's starve units, because its current noise is common to every stage.

The core runs MNA (nfet W=16 L=10) in strong inversion and MNB (W=64 L=1) at 40 times its W/L, with RC (res_high_po, 18 squares) in MNB's source. The difference of their gate voltages, about 0.4 V, sits across RC. A beta multiplier turns a noise voltage v between its two nfets into a relative current noise of about 2v over that difference, so a large difference keeps the core quiet. The pfet mirror is built from one unit, a pfet W=22 L=0.35 over a res_high_po of 32 squares in its source (13.7 uA), so every line takes a whole number of units and the resistors degenerate every pfet alike.

| Line | Units | Device that receives it | Current at typical |
|---|---|---|---|
| core (MPA, MPB) | 4 each | MNA, MNB | 55 uA |
| vbn_ring | 15 | MND: 8 starve units, nfet W=2.5 L=1 over 24 squares each | 200 uA |
| vbn | 3 | MN3, nfet W=8 L=1 diode | 40 uA |
| vbn_pulse | 3/8 (MPU W=8.25 over 85 squares) | MN4, nfet W=1 L=1 diode | 5 uA |
| vbp | from vbn through MN5 (W=2.2 L=1) | MP5, pfet W=4 L=1 diode | 10 uA |

The vbn_ring diode is made of the ring's own starve unit, so each stage mirrors it unit for unit and every unit has the same 0.2 V across its resistor. The vbn diode keeps the size and current of the previous design, so the sample-and-hold, injector and pump mirrors see the same gate voltage. While en is low, MD1 to MD6 park pcore and vbp at vdd and ncore, vbn_ring, vbn and vbn_pulse at vss, and MS4 keeps the start-up branch off. After en rises, MS2 lifts the start node while vbn_ring is low and MS3 pulls pcore down until the core conducts.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| en | in | high runs the bias |
| vbn_ring | out | gate of the ring's starve units and of the front end's tail DAC |
| vbn | out | 40 uA nfet line of the front end and the detector |
| vbp | out | 10 uA pfet line |
| vbn_pulse | out | 5 uA nfet line of the pulse generator |

## Results

Schematic netlists, by `signoff sim signoff/joniq.toml BENCH --corner C`. The bias cell has not changed since the tagged commit ring-v1, where `bias_noise` was run. `bias_settle` was run again on commit 5e25392, whose ring carries the band bank's keepers and their vkeep branch. Its figures replace those of ring-v1 (90, 113 and 78 ns).

| Figure | Typical | Slow | Fast | Bench and commit |
|---|---|---|---|---|
| starve current of the base units, drain at 0.3 V (uA) | 204 | 185 | 212 | `bias_noise`, ring-v1 |
| relative current noise at 10 kHz (dB/Hz) | -131.5 | -134.5 | -127.8 | `bias_noise`, ring-v1 |
| relative current noise at 1 MHz (dB/Hz) | -140.9 | -143.0 | -138.2 | `bias_noise`, ring-v1 |
| vbn_ring settled to 1% after en (ns) | 88.2 | 111.0 | 72.2 | `bias_settle`, 5e25392 |
| vbn_ring (V) | 1.124 | 1.204 | 1.043 | `bias_settle`, 5e25392 |
| CPU time of `bias_settle` (s) | 62 | 59 | 65 | `bias_settle`, 5e25392 |

The noise target is below -130 dB/Hz at 10 kHz at the slow corner. `bias_noise` takes the base starve units of one stage (10 units, 250 uA at range 0) with the drain held at 0.3 V, the foot's mean at slow. In a `.noise` breakdown at slow the largest terms are the vbn_ring diode and the starve units themselves, each near -140 dB/Hz, then the core pfets and MNA; none dominates. The attempts that led here are in the note on the starve line's noise.

`bias_settle` enables the bias and the ring at the same edge, with the ring at range 2, band 16, and loads vbn_ring with the ring's starve gates and an nfet of the gate area of one stage's starve units (17 units), which stands for the front end's tail DAC. vbn_ring must settle to 1% within 200 ns of en at every corner. The core's own loop, not the ring's start, sets the settling: a small step on ncore decays with a time constant of about 20 ns. The supply current of the cell is 0.37 mA (0.67 mW) at typical, above the 0.6 mW of the plan, because the core runs at 55 uA for speed (note on the starve line's noise).

## Settling

A first cut of this core ran at 27 uA with MNA at W=16 L=20 and pfet units of W=32 L=0.5. It met the noise target (-134.7 dB/Hz at slow) but vbn_ring took more than 300 ns to settle to 1% at every corner in `bias_settle` with the ring starting at the same edge (runs of that cut, which was never committed). The start-up branch let go as soon as vbn_ring rose, while ncore was still charging through the core's 27 uA into 4 pF of gates, and vbn_ring dipped to 0.78 V before it crept back. A step of 2 uA injected into ncore decayed with a time constant of 67 ns. With twice the core current, MNA at a quarter of its area, MNB at L=1 and shorter pfet units, the time constant is 20 ns and vbn_ring settles in 78 to 113 ns, at the same noise at slow.
