# The injector on the ring that holds over temperature

The starve reference that holds over temperature and the ring's new ranges (lvt drivers, 7, 10, 14 and 17 starve units a range) moved the ring's 800 MHz code at fast from range 0 to range 1 and made its edges faster. The injector, unchanged, then missed three of its rows. On 6789e76, which merged both, the injector bench printed:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| beta, M = 16, rising | 0.1609 | 0.1332 | 0.1176 |
| beta, M = 12, rising | 0.188 | 0.232 | 0.151 |
| centre, M = 16 (cycle) | +0.0007 | +0.0187 | |
| centre, M = 12 (cycle) | | +0.0016 | |

Beta at fast, M = 16, fell below 0.118, and the window centre moved about 0.005 cycle later at typical and slow, past zero at typical M = 16 and slow M = 12.

All other figures in this note come from `signoff sim signoff/joniq.toml injector --corner C` in scratch work trees of c1ca728 with the change named applied by hand and not committed. They are exploratory. The committed result is d9e7af1, whose own figures come from the model bench's injector runs in the README.

## Beta

We kept the replica's 10, 2 and 5 units and the degeneration's range weights of the earlier ring, and scaled the whole transconductance by 1.15. The tail mirror MPM went from W=1 to W=1.15, and every degeneration resistor was cut by the same factor (191 um a half unit at range 0), so the pair saturates at the same held I. The alternative, a replica that follows the new ring's 7, 3 and 7 units, raises the conductance at range 2 and 3 by a third against range 0. With the runs below, that puts beta at slow M = 12 near 0.29 for the 0.13 that fast M = 16 needs, against 0.311 at most.

| Injector scaled by 1.15 | Typical | Slow | Fast |
|---|---|---|---|
| beta, M = 16, rising and falling | 0.1791, 0.1847 | 0.1480, 0.1623 | 0.1306, 0.1324 |
| beta, M = 12, rising and falling | 0.2102, 0.2358 | 0.2554, 0.2369 | 0.1718, 0.1716 |
| centre, M = 16 and M = 12 (cycle) | +0.0007, -0.0163 | +0.0186, +0.0015 | -0.0233, -0.0428 |
| common-mode charge, M = 16 and M = 12 (fC) | 1.248, 0.809 | 1.735, 1.367 | 0.096, 0.027 |

## Window centre

The scaling left the centre where it was. We then tried the window's gates at slow, M = 16 and M = 12, one change at a time on top of the scaling:

| Change | M = 16 | M = 12 |
|---|---|---|
| none | +0.0186 | +0.0015 |
| win inverter's nfet W=1 to 2 | +0.0202 | +0.0029 |
| win inverter W=2 and 1 to 4 and 2 | +0.0221 | +0.0046 |
| win inverter W=2 and 1 to 1 and 0.5 | +0.0204 | +0.0026 |
| p3b's pull-up gated by n2, so p3b is precharged and falls unopposed | +0.0179 | +0.0009 |
| the same with the win inverter's nfet at W=2 | +0.0196 | +0.0024 |
| NAND's armed-cycle device MGN3 W=3 to 6 | +0.0171 | +0.0001 |
| MGN3 W=6 and the p3b device MGN2 W=3 to 4.5 | +0.0194 | +0.0019 |
| MGN3 W=6, precharged p3b, win inverter halved | +0.0180 | +0.0004 |
| MGN3 W=6, precharged p3b with a dummy pfet gate on p3 | +0.0163 | -0.0006 |
| MGN3 W=12 | +0.0170 | -0.0005 |

At typical the last two gave -0.0014 and -0.0013 at M = 16 and -0.0184 and -0.0179 at M = 12. The pfet on win_b's inverter was also doubled alone at typical, which gave +0.0035 at M = 16.

Every load on win_b slows the window's opening through the three-high NAND stack more than it speeds the closing, so a larger win inverter moves the centre later. The one change that helps is a stronger stack. The armed-cycle device MGN3 loads only the pulse line, so it can grow, and at W=12 it opens the window early enough to bring typical M = 16 and slow M = 12 back before the crossing. The precharged p3b adds as much again but needs a dummy gate on p3 and an extra pfet gate on n2, which unbalances the ring's loads, so it is not built.

The margin is small: 0.0005 cycle at slow M = 12 and 0.0013 cycle at typical M = 16. Slow M = 16 stays about 0.017 cycle after the crossing, as it was before the change (`injector_centre_m16` on `signoff/pending`). Only a closing edge taken ahead of p3 can move that (note on the window centre and the gate delays).

## After the range trial band moved

With the range bits tried at band 27 (note on the range bits tried at band 27), slow 600 MHz runs on range 3, band 26, in place of range 2, and the model bench on 9cafe7d gave a window centre of +0.0008 cycle there, against -0.0005 on range 2. Two more changes were tried on scratch copies of c4928f5 (`signoff sim signoff/joniq.toml injector`, exploratory):

| Change | Slow, M = 16 | Slow, M = 12 | Typical, M = 16 |
|---|---|---|---|
| as built (MGN3 W=12) | +0.0170 | +0.0008 | -0.0013 |
| the NAND's and the p3b inverter's starve feet W=96 to 192 | +0.0158 | +0.0002 | -0.0020 |
| the same and MGN3 W=24 | +0.0163 | +0.0001 | not run |

Neither brings slow M = 12 before the crossing, so neither was kept, and `injector_centre_m12` is on `signoff/pending` with `injector_centre_m16`. The precharged p3b above would add about -0.0007 cycle but puts a second pfet gate on n2.
