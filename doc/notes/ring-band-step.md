# MIM band step too large

The first band bank used one 1 um x 1 um cap_mim_m3_1 (2 fF) as its unit, the smallest the kit's rules allow (capm.1). The ring nodes carry about 55 fF at band 0, so the step was about 3.5% (range 0 at typical, bands 0 to 4: 898 to 770 MHz at 0.9 V), against 2.5% for the largest step.

A unit is now two 1 um MIMs in series, about 1 fF. The node between them has no DC path of its own, so each bit has an always-off nfet from that node to vss as a keeper, whose junction defines it at the operating point. That junction alone let the node creep for microseconds after en, and the keepers now carry a bias current (note on the ring's creep after en).

With one keeper of W=0.42 um on every bit, bit 0 lost more of its capacitance to the keeper's junction than bit 4 did, and the step at the 15 to 16 transition was 2.46% (typical, range 0) against a mean of 1.55%. The keepers now scale with the bit (W=0.42·2^k um), and the largest step moved to band 0. Those runs, made outside the project's benches and not kept, gave a largest step over range 0 at 0.9 V of 1.17% at typical, 1.54% at slow and 0.88% at fast, with a mean of 0.96% at typical.

## Larger unit, units for every device

The smaller drivers of the present stage leave about 90 fF on a node, and the mean step had to come up to 1.5%. The unit is now two 1.2 um x 1.2 um MIMs (about 1.4 fF). With the switches and keepers scaled by width (W=0.5·2^k and 0.42·2^k um), the steps at the transitions 3 to 4, 7 to 8 and 15 to 16 came out 0.3 to 0.8 points above their neighbours (2.3% against 1.5% at 15 to 16, typical), because a junction's perimeter does not scale with its width and the small bits' open junctions weigh more. Bit k is now 2^k copies of the whole bit-0 unit (`mult` on the MIMs, the switch and the keeper). The small-signal capacitance of the bank then steps by 1.25 fF at every code (AC run at 0.9 V, typical), and the ring bench shows no step above its neighbours. Figures in the ring note.

A ring bench that switches the band bits inside one transient showed the same spikes for another reason: an opened bit leaves its MIMs on a floating node that takes about two cycles to pump to its working level, and one settling cycle read band 16 0.5% low. The bench visits the bands in Gray code and waits two cycles after a bit opens (note on the ring bench's run time).
