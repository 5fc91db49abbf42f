# MIM band step too large

The first band bank used one 1 um x 1 um cap_mim_m3_1 (2 fF) as its unit, the smallest the kit's rules allow (capm.1). The ring nodes carry about 55 fF at band 0, so the step was about 3.5% (range 0 at typical, bands 0 to 4: 898 to 770 MHz at 0.9 V), against 2.5% for the largest step.

A unit is now two 1 um MIMs in series, about 1 fF. The node between them has no DC path of its own, so each bit has an always-off nfet from that node to vss as a keeper, whose junction defines it at the operating point.

With one keeper of W=0.42 um on every bit, bit 0 lost more of its capacitance to the keeper's junction than bit 4 did, and the step at the 15 to 16 transition was 2.46% (typical, range 0) against a mean of 1.55%. The keepers now scale with the bit (W=0.42·2^k um), and the largest step moved to band 0. In the final runs (`work/ring/rbC_*`, schematic) the largest step over range 0 at 0.9 V is 1.17% at typical, 1.54% at slow and 0.88% at fast.
