# Bias

The bias cell is a beta multiplier whose core sets about 55 uA, mirrored by degenerated pfets into the vbn, vbp and vbn_pulse lines, and a loop around one pfet that sets the starve line. The line that matters for jitter is vbn_ring, the reference of the ring's starve units, because its current noise is common to every stage. Its current holds over temperature, so that the ring's frequency at a fixed code stays within ±5 % from -40 to 100 C (note on the starve reference over temperature).

The core runs MNA (nfet W=16 L=10) in strong inversion and MNB (W=64 L=1) at 40 times its W/L, with RC (res_high_po, 18 squares) in MNB's source. The difference of their gate voltages, about 0.4 V, sits across RC. A beta multiplier turns a noise voltage v between its two nfets into a relative current noise of about 2v over that difference, so a large difference keeps the core quiet. The pfet mirror is built from one unit, a pfet W=22 L=0.35 over a res_high_po of 32 squares in its source (13.7 uA from pcore), so every line takes a whole number of units and the resistors degenerate every pfet alike.

The starve line comes from MPT, a pfet W=20 L=4 with its gate at vss and its source and n-well on ctat. Its |Vgs| of about 1.3 V sits across RX (70 squares). MNS sinks one unit of the core's current from MPT's drain, pflat, and pflat drives MPX back into ctat, so MPX carries |Vgs(MPT)| / RX, which falls with temperature, plus the core's share, which rises. MPO copies it into the vbn_ring diode. CY, 1 pF from pflat to vdd, is the loop's dominant pole.

| Line | Units | Device that receives it | Current at typical |
|---|---|---|---|
| core (MPA, MPB) | 4 each, on pcore | MNA, MNB | 55 uA |
| core's share (MPI) | 1, on pcore | MNI, mirrored by MNS into pflat: nfet W=8 L=8 over 36 squares each | 14 uA |
| pfet loop (MPX) | 5, on pflat | RX and MPT | 70 uA |
| vbn_ring (MPO) | 18, on pflat | MND: 8 starve units, nfet W=2.5 L=1 over 24 squares each | 254 uA |
| vbn | 3, on pcore | MN3, nfet W=8 L=1 diode | 40 uA |
| vbn_pulse | 3/8 (MPU W=8.25 over 85 squares), on pcore | MN4, nfet W=1 L=1 diode | 5 uA |
| vbp | from vbn through MN5 (W=2.2 L=1) | MP5, pfet W=4 L=1 diode | 10 uA |

The vbn_ring diode is made of the ring's own starve unit, so each stage mirrors it unit for unit and every unit has the same degeneration across its resistor. The vbn diode keeps the size and current of the first design, so the sample-and-hold, injector and pump mirrors see the same gate voltage. While en is low, MD1 to MD8 park pcore, pflat and vbp at vdd and ncore, nsink, vbn_ring, vbn and vbn_pulse at vss, MRX opens RX, and MS4 keeps the start-up branch off. After en rises, MS2 lifts the start node while vbn_ring or ncore is low, and MS3 pulls pcore down until the core conducts.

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

Schematic netlists, commit 106c827, by `signoff sim signoff/joniq.toml BENCH --corner C`, and with `--at temp=T --at vdd=V` at the crossings. The figures of the first cell are in the note on the starve reference over temperature beside these.

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| starve current of the base units, drain at 0.3 V (uA) | 228.57 | 186.50 | 283.63 | `bias_noise` |
| relative current noise at 10 kHz (dB/Hz) | -137.89 | -137.55 | -138.35 | `bias_noise` |
| relative current noise at 1 MHz (dB/Hz) | -148.23 | -147.03 | -149.59 | `bias_noise` |
| vbn_ring settled to 1 % after en (ns) | 114.67 | 130.07 | 94.70 | `bias_settle` |
| vbn_ring settled to 1 % at the crossings (ns) | | 150.05 at -40 C, 131.54 at -40 C and 1.89 V | 79.10 at 100 C and 1.71 V | `bias_settle` |
| vbn_ring in bias_settle (V) | 1.2206 | 1.2127 | 1.2200 | `bias_settle` |
| ring at the 800 MHz code of the table, -40, 27 and 100 C (MHz) | 852.94, 864.52, 870.25 | 748.61, 781.73, 801.79 | 1142.2, 1145.3, 1091.8 | `ring_temperature --at temp=-40,27,100` |
| cell supply power at 27 C (mW) | 0.912 | 0.710 | 1.236 | `ring_temperature` |

The noise target is below -137 dB/Hz at 10 kHz at the slow corner. `bias_noise` takes the base starve units of one stage (10 units, range 0) with the drain held at 0.3 V, the foot's mean at slow. Its largest terms are the vbn_ring diode and the starve units themselves. Both fall as the current per unit rises, because the units sit in triode at that drain, and the level of the cell is set so that at ss and 100 C the diode carries what the first cell gave there. The core adds little because only its share through MPT reaches vbn_ring.

`bias_settle` enables the bias and the ring at the same edge, with the ring at range 2, band 16, and loads vbn_ring with the ring's starve gates and an nfet of the gate area of one stage's starve units (17 units), which stands for the front end's tail DAC. vbn_ring must settle to 1 % within 200 ns of en at every corner and crossing. The core's own loop still sets most of the settling, and the pfet loop follows it once MNS conducts.

## Settling

A first cut of the core ran at 27 uA with MNA at W=16 L=20 and pfet units of W=32 L=0.5. It met the noise target of that time (-134.7 dB/Hz at slow) but vbn_ring took more than 300 ns to settle to 1 % at every corner in `bias_settle` with the ring starting at the same edge (runs of that cut, which was never committed). The start-up branch let go as soon as vbn_ring rose, while ncore was still charging through the core's 27 uA into 4 pF of gates, and vbn_ring dipped to 0.78 V before it crept back. A step of 2 uA injected into ncore decayed with a time constant of 67 ns. With twice the core current, MNA at a quarter of its area, MNB at L=1 and shorter pfet units, the time constant is 20 ns, and the core is kept at that size.
