# Front end and pulse generator

The front end samples the ring's I and Q phases at every reference rising edge and, once a reference period, injects into stage 3 of the ring a differential charge set by the held I. The injection window is cut from the ring's own stage-2 and stage-3 outputs inside the front end, and the pulse generator only arms it for one ring cycle after the held values have settled. The injector's currents run all the time and are steered onto p3 and n3 only inside the window. The figures in the earlier version of this note (a window made from the high half of tap p1 and a pulsed injector) are superseded by those below.

## Sample-and-hold

Each sample_hold is unchanged: a transmission-gate master into 1 x 1 um of MIM and the buffer gate, a twin gate and a 1.36 x 1.36 um MIM that load the ring node while the master holds, a degenerated lvt buffer with 10 kOhm loads, and a slave that tracks while ck_s is high. The twin's trim at the three corners is in the load-twin note.

## Window

The window is the span in which stage 2 has crossed and stage 3 has not, in the one ring cycle that the pulse generator arms:

- n2 rising opens it. It drives an lvt nfet (W=2) at the top of a three-high pull-down; in an exploratory run at typical win_b started to fall as n2 passed about 0.75 V and crossed half supply as n2 reached about 1.3 V (window-centre note).
- p3 rising closes it. It drives an lvt inverter (W=2 against a pfet of W=1.5) whose output p3b turns the pull-down off and the pull-up on; p3b crossed half supply about 0.03 cycle after the p3/n3 crossing in the same run.
- pulse, the armed cycle from the pulse generator, is the third input, so no window opens in any other cycle. Outside the armed cycle a pfet keeper (W=0.42, gate pulse) holds the stack node under the n2 device at vdd, so no node of the stack floats (stack-node note).
- win, one inverter after win_b, drives the nfet halves of the steering switches, and win_b drives the pfet halves.

Both window edges therefore come from the ring's own crossings, one stage (T/8) apart, and only the gate delays after them set the centre. Every gate in the path sits on starve devices (W=96) on vbp and vbn_tail, which mirror the ring's starve foot with its range fingers; they are wide enough not to limit the gates, and the gate delays, about 0.065 cycle at typical and 800 MHz, do not follow the ring's period (window-centre note). Each ring output carries the same window-gate input: the real ones on n2 (through q_n) and p3 (through inj_p), and a window_load cell (lvt W=2 and pfet W=1.5 gates) on the other six, four in the front end and p1 and n1 in ring_core.

## Injector

The injector is a degenerated lvt pair folded into pfet cascodes.

| Part | Size | Reason |
|---|---|---|
| Pair, nfet_01v8_lvt | W=1 L=0.15 a half unit | weak inversion, so the resistors set the transconductance |
| Tail, nfet_01v8 from vbn_tail | W=1.4 L=1 a half unit, about 10 uA at range 2 (typical) | sets how much held I the pair takes before it saturates |
| Degeneration, res_high_po W=0.35 | 220 um a half unit at range 0, with 1099 um (range[0]) and 440 um (range[1]) switched in parallel | conductance steps of 1/5 and 1/2, as the ring's foot adds 2 and 5 starve units to its 10 |
| Code slices | 7 (base), 2, 4, 8 half units | beta rises with the code but compressively. With the window held open, code 7 gives 1.94 and 2.15 times the transconductance of code 0 at typical (800 and 600 MHz ranges), 2.21 at slow and 2.21 and 2.46 at fast (`make beta-code` on ed37c64), against 3.0 for slices in proportion |
| Fold sources, pfet | W=64 L=0.5, mirrored 4 to 1 from a diode of W=16 on a half-width replica of one side's tail DAC | twice the tail current at any code, in saturation with about 0.4 V at slow |
| Cascodes, pfet | W=12 L=0.15, two per side, gate vc from 3 uA into an lvt diode of W=40 | about 60 uA each; hold the pair's drains near 1.3 V at slow whatever the ring node does |
| Crossed mirrors, nfet | W=4 L=1 | each output sinks the other side's half fold current; the diode sits near the output's voltage, so little common mode reaches the outputs |
| Steering switches | W=0.84 transmission gates to p3/n3, W=0.42 gate shorting the two outputs | the outputs reach the ring only in the window |
| Dump | self-biased W=1/W=0.42 L=1 inverter on 3 x 3 um of MIM, 83 kOhm to each output | keeps the outputs near the ring's crossing voltage between windows |

Each side's fold current splits between two equal cascodes. One feeds its own output, the other feeds a diode whose mirror sinks the same current from the other output. Each output therefore carries half the difference of the two fold currents, which is the pair's differential current, and no common mode whatever the tail or the code. Between windows the two outputs are shorted together, so the differential current circulates between them and the pair's nodes never float. The tail DAC mirrors a replica of the ring's starve foot: tenth-size copies of the ring's degenerated starve unit (nfet W=0.5 L=2 over 240 squares of res_high_po, 2.5 uA each), 10 always on, 2 on range[0] and 5 on range[1], as in the ring. The replica's 37.5 uA at range 2 enters a pfet diode of four, and one pfet of the same size passes a quarter of it, about 9 uA at typical, into the tail diode. The tail therefore follows the ring's range current, and the degeneration is switched by the same range bits, so the injector's transconductance follows it too. The fold must stay in saturation at slow. With a fold reference too small for its current, the fold sources sat in triode, each cascode carried only the few uA left over from the pair, and the gain and beta followed that remainder instead of the resistors (injector beta corners note). The held Q still chooses the polarity: a comparator on hq drives two pairs of transmission gates that pass the held I straight when Q is low and crossed when it is high.

## Pulse generator

The reference passes an inv_2 and an inv_4 to become ck_s. A current-starved inverter (10 uA from vbn_pulse into 1.7 x 1.7 um of MIM) delays ck_s into armed, the time the slaves need to settle. Two flip-flops clock on tap_p1, which rises as p1 falls, half a ring cycle before the stage-2 crossing that opens the window: the first captures armed and the second captures the first one cycle later. Their AND, pulse, is high for exactly one ring cycle and contains exactly one window. strobe, the second flip-flop's output, rises after the window and clocks the detector's PD comparator. The flip-flops' delay does not set the window, which the front end cuts from the ring.

## Ports

| Cell | Ports |
|---|---|
| frontend | vdd vss ck_s pulse beta[2:0] range[1:0] vbn vbn_ring i_p i_n q_p q_n hi_p hi_n hq_p hq_n inj_p inj_n |
| injector | vdd vss pulse beta[2:0] range[1:0] vbn_ring in_p in_n out_p out_n n2 p3 |
| window_load | vdd vss in |
| pulse_gen | vdd vss ref vbn_pulse tap ck_s pulse strobe (tap is tap_p1 in the top level) |

pulse is high for the armed ring cycle, and the window opens inside it.

## Results

The injector bench's figures at the three corners, and those of `make injector-sweep` for every M, are in the injector note. The window centre is inside its bound at typical and fast but after the crossing at slow with M = 13 to 16, for the reasons in the window-centre note. With the fold resized, beta at the reset code lies between 0.1299 and 0.2267 at every M and corner run, and its spread over the corners at one M fell from about 3 to 1 to at most 1.51 to 1 (injector beta corners note).
