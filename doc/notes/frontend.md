# Front end and pulse generator

The front end samples the ring's I and Q phases at every reference rising edge and injects a charge set by the held I into stage 3 of the ring. The pulse generator buffers the reference into the sampling clock ck_s and times the injection pulse to the ring's own edges. All four schematics are written by `design/xschem/frontend_schematics.py`, which places a net label on every device pin, so the sheets show connectivity rather than wires.

## Sample-and-hold

Each sample_hold is a master-slave pair with a degenerated differential buffer between them.

- The master is a transmission gate (nfet and pfet, W=0.42 L=0.15) into a 1 x 1 um MIM capacitor and the buffer gate. It tracks while ck_s is low and holds from the rising edge.
- A twin transmission gate, clocked in opposition, connects a 1.36 x 1.36 um MIM capacitor to the same input while ck_s is high. The ring therefore sees the same load in both halves of the period.
- The buffer is an nfet_01v8_lvt pair (W=2 L=0.15) with one 50 uA tail per side (nfet W=10 L=1 from vbn), 30 kOhm of res_high_po between the sources and 10 kOhm loads. The output common mode is about 1.3 V and the differential output saturates at about +-0.8 V.
- The slave (nfet W=0.84, pfet W=1.68) tracks the buffer while ck_s is high and holds while it is low, into a 1 x 1 um MIM capacitor and its loads.

One sample_hold draws 100 uA. Every ring output carries one sample_hold input, so the top level instances two full copies as dummies on p1/n1 and p3/n3.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| ck_s | in | sampling clock, holds on the rising edge |
| vbn | in | tail bias, 5 uA per um at L=1 |
| in_p, in_n | in | ring outputs |
| out_p, out_n | out | held differential voltage |

## Injector

The injector is a differential pair cut into four slices, each a pair with its own tail on each side and a res_high_po resistor between its two sources. The resistor carries no DC current, and every slice's transconductance is set by its resistor, so beta follows the number of slices that are on. The slices hold 7, 2, 4 and 8 half units (the base and beta[0], beta[1], beta[2]), which gives the 3.5 to 1 ratio of base to step.

| Per half unit | Size |
|---|---|
| Pair, nfet_01v8_lvt | W=0.42 L=0.15 |
| Tail switch, nfet_01v8 | W=0.42 L=0.15 |
| Tail, nfet_01v8 from vbn | W=1 L=1 (5 uA) |
| Degeneration, res_high_po | W=0.35 L=240 |

The tail switches and two shared cascodes (nfet_01v8_lvt W=2 L=0.15, one per side) conduct only while pulse is high. The cascodes keep the ring swing away from the held I, and between pulses they disconnect the slices from the ring.

## Front end

The frontend cell holds the I and Q sample_holds, the injector and a polarity selector. A small comparator on hq_p and hq_n (nfet pair W=1 L=0.5 with a 10 uA tail) drives two pairs of transmission gates that pass the held I to the injector straight when the held Q is negative and crossed when it is positive. The held Q is negative at the rising crossing of I and positive at the falling one, so both crossings correct the error. The pair drains are crossed (gate in_p drives out_n) so that the rising crossing gives a positive beta.

Wire loads of 10 to 30 um (1 to 3 fF) are placed on every port net and on the injector inputs.

## Pulse generator

| Port | Direction | Description |
|---|---|---|
| ref | in | 50 MHz reference from the pad |
| vbn_pulse | in | starve bias, 5 uA per um at L=1 |
| tap | in | ring output p1 |
| ck_s | out | buffered reference (inv_2, inv_4) |
| pulse | out | injection window |
| strobe | out | PD comparator strobe |

The reference passes an inv_2 and an inv_4 to become ck_s. A current-starved inverter (10 uA from vbn_pulse into a 1.7 x 1.7 um MIM capacitor) delays the rising edge of ck_s into the signal armed, which gives the slave time to settle. The tap enters through one inv_2, as at every ring output. A flip-flop clocked on the tap's falling edge opens the window once armed is high, and a second one, clocked on the next falling edge, closes it. The pulse is the tap's high half inside that window, formed by a nor3_1 directly from the inverted tap and buffered by a buf_2, so the pulse edges follow the tap edges through gates rather than flip-flop delays. strobe is the second flip-flop's output, which rises at the end of the pulse and falls at the second tap falling edge after ck_s falls. The cell has 91 transistors, the kit cells included.

Note that the window flip-flop is clocked half a ring cycle before the tap's rising edge that opens the pulse, so its clock-to-output delay must stay below half a ring cycle. At slow it is about 0.33 ns, against 0.625 ns at 800 MHz.

## Pulse timing

From a scratch testbench of pulse_gen alone, with an ideal 800 MHz tap source with 150 ps edges, the reference through 50 Ohm with 100 ps edges, and vbn_pulse from a 5 uA diode scaled by 0.63 at slow and 1.76 at fast (run `work/frontend/pg_tb.sp`, schematic, without the slow and fast resistor and capacitor corners):

| Delay | Typical | Slow | Fast |
|---|---|---|---|
| ref to ck_s (ns) | 0.12 | 0.15 | 0.11 |
| ck_s to armed (ns) | 0.62 | 0.91 | 0.39 |
| tap rise to pulse rise (ns) | 0.27 | 0.36 | 0.22 |
| tap fall to pulse fall (ns) | 0.22 | 0.28 | 0.18 |
| tap fall to window flip-flop output (ns) | 0.23 | 0.33 | 0.17 |
