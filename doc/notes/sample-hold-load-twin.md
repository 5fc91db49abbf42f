# The sample-and-hold changed the ring load every half period

The master of each sample-and-hold connects the ring node to its hold capacitor and the gate of the buffer while ck_s is low, and disconnects them while ck_s is high. Every ring output carries one sample-and-hold input, so the whole ring lost about 6 fF per node at every reference rising edge.

In the injector testbench at typical (schematic netlists, M = 16, 800 MHz with ck_s low), the ring period fell from 1250 ps before the reference edge to 1173 ps while ck_s was high. That is a 50 MHz frequency modulation of 6.6%, far beyond any spur budget, and it would also have been read as phase error by the loop.

We added a twin on each input: a second transmission gate of the same size, clocked in opposition, into its own MIM capacitor. The ring now sees one transmission gate and about the same capacitance in both halves. The twin capacitor stands in for the master capacitor and the buffer gate together, so it was trimmed in the testbench rather than copied:

| Twin MIM (um) | Period, ck_s low (ps) | Period, ck_s high (ps) |
|---|---|---|
| 1.30 x 1.30 | 1205.16 | 1200.64 |
| 1.45 x 1.45 | 1205.16 | 1211.40 |
| 1.36 x 1.36 | 1205.16 | 1204.96 |

All three are from `work/frontend/diag` at typical, on the schematic netlists. The trim is for typical only. The buffer gate is a transistor and the twin is a MIM capacitor, so the match will move at the slow and fast corners, and this has not been run.

Note that the switched capacitors still kick the ring at each ck_s edge through charge sharing and clock feedthrough. The same run shows a phase step of about 0.012 cycle at the rising edge and 0.007 cycle at the falling edge. This is a contributor to the reference spur that only the whole loop measures.
