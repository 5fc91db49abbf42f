# The sample-and-hold changed the ring load every half period

The master of each sample-and-hold connects the ring node to its hold capacitor and the gate of the buffer while ck_s is low, and disconnects them while ck_s is high. Every ring output carries one sample-and-hold input, so the whole ring lost about 6 fF per node at every reference rising edge.

In the injector testbench at typical (schematic netlists, M = 16, 800 MHz with ck_s low), the ring period fell from 1250 ps before the reference edge to 1173 ps while ck_s was high. That is a 50 MHz frequency modulation of 6.6%, far beyond any spur budget, and it would also have been read as phase error by the loop.

We added a twin on each input: a second transmission gate of the same size, clocked in opposition, into its own MIM capacitor. The ring now sees one transmission gate and about the same capacitance in both halves. The twin capacitor stands in for the master capacitor and the buffer gate together, so it was trimmed in the testbench rather than copied:

| Twin MIM (um) | Period, ck_s low (ps) | Period, ck_s high (ps) |
|---|---|---|
| 1.30 x 1.30 | 1205.16 | 1200.64 |
| 1.45 x 1.45 | 1205.16 | 1211.40 |
| 1.36 x 1.36 | 1205.16 | 1204.96 |

All three are from an exploratory run of the injector testbench at typical on the schematic netlists of the first front end, which was not kept. These periods are superseded, because the ring and the front end around the twin have changed since. The trim was made at typical alone, and the section on corners below shows how it moves.

Note that the switched capacitors still kick the ring at each ck_s edge through charge sharing and clock feedthrough. The same run shows a phase step of about 0.012 cycle at the rising edge and 0.007 cycle at the falling edge. This is a contributor to the reference spur that only the whole loop measures.

## Corners

With the steered injector and the window-gate inputs in ring_core, on the ring as it stood before the ring-v1 tag was merged, we compared the ring's frequency with ck_s held low and held high at each corner (ring_core with its bias, 800 MHz codes, 50 steps a cycle, 14 ns after start-up). These were exploratory runs outside the committed benches.

| Corner | ck_s low (MHz) | ck_s high (MHz) | High less low |
|---|---|---|---|
| typical | 789.48 | 789.25 | -0.03 % |
| slow | 788.89 | 788.29 | -0.08 % |
| fast | 790.47 | 791.79 | +0.17 % |

The sign changes between slow and fast because the twin is all MIM, which follows the capacitor corner, while the load it stands in for is half MIM and half the buffer's lvt gate, which follows the process corner. No single MIM size brings both ends below 0.1 %: a larger twin pulls fast in and pushes slow out. We kept 1.36 x 1.36 um, whose worst case is 0.17 % (about 0.014 cycle of phase over a 10 ns half period at fast). A twin made of 1 x 1 um of MIM and a gate like the buffer's would follow both corners; it is not built yet.

## Corners on the ring-v1 ring

We repeated the comparison on the ring of the ring-v1 tag with the window keeper in the injector (ring_core with its bias, 800 MHz codes from the ring's table, 50 steps a cycle, frequency from 25 to 69 ns with ck_s held low and held high). These were exploratory runs on the schematic netlists that were not kept, and they supersede the table above.

| Corner | ck_s low (MHz) | ck_s high (MHz) | High less low |
|---|---|---|---|
| typical | 763.80 | 763.16 | -0.084 % |
| slow | 765.01 | 764.23 | -0.103 % |
| fast | 755.14 | 755.66 | +0.070 % |

A step of 0.01 um on the twin's side moves the difference by about 0.06 %, the same way at every corner, so 1.36 x 1.36 um is still the size with the smallest worst case. The twin was therefore re-trimmed at all three corners and kept as it was. Its worst case is now 0.10 % at slow, about 0.010 cycle of phase over a 10 ns half period. The MIM-and-gate twin that would follow both corners is still not built.

