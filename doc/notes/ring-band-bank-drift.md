# Ring frequency creeping after en

The loop tunes v_ctrl in short runs soon after en and then realigns for several hundred nanoseconds, and the realignment holds a frequency error of only about 0.5 MHz. The free-running ring kept speeding up for the whole of that time. `benches/ring_drift.sp` runs ring_core with its bias at the code table's 800 MHz code for 400 ns after en and compares the mean frequency over 40 to 80 ns with that over 360 to 400 ns. On the band bank as it was (`signoff sim signoff/joniq.toml ring_drift --corner typical,slow,fast` on commit 61b5e16, schematic, with the code table of that commit, so the ring ran at 761, 764 and 752 MHz):

| Corner | Typical | Slow | Fast |
|---|---|---|---|
| frequency, 360 to 400 ns less 40 to 80 ns (MHz) | +1.01 | +1.89 | +1.02 |

## Cause

A unit of the band bank is two MIMs in series above a switch. The middle node and, in an off bit, the switch's drain have no DC path. Each was held only by junctions: the drain of the always-off keeper nfet on the middle node and the drain of the off switch. The ring couples most of its swing onto these nodes, so at the bottom of each cycle the junctions forward-biased and pumped charge in, and nothing took it out again but reverse leakage. The nodes therefore rose like a peak detector whose current falls exponentially with the level it has reached, which is a logarithmic creep in time with no end in sight after 400 ns. As they rose, the junction capacitance of the off bits fell, and the ring ran faster.

## Why not a resistor

A resistor that defines a node's level without loading the ring at 800 MHz must be well above the node's reactance (about 70 kOhm for the 2.9 fF of one MIM) and still give a time constant well under 20 ns with the roughly 6 fF of the node, so a bit-0 keeper would need 0.2 to 1 MOhm. In res_high_po (325 Ohm a square at the least width of 0.35 um, 0.106 fF/um2 to the substrate in the kit's model) that is 200 to 1000 um of poly and 4 to 20 fF of its own capacitance, more than the unit itself. An estimate from those model figures puts the step of a bit-0 unit at 0.1 fF or less with such keepers, against 1.06 fF without, so the bank would no longer switch. Keepers scaled with the bit do not help, because every bit is 2^k copies of the bit-0 unit.

## Fix

Each middle node keeps its keeper nfet (MK), and each bottom node gets one of its own (MKB), both W=0.42 L=0.15 and copied 2^k times in bit k as the rest of the unit is. Their gates are no longer tied to vss but to vkeep, which the ring makes once from 25 uA through RKD (res_high_po, 150 squares) into MKD, 62 copies of the keeper. Each keeper therefore sinks about 0.4 uA and pulls its node down until, at the bottom of the swing, the node goes slightly below vss and the keeper conducts backwards with its gate at vkeep. It does so well before the junctions would conduct, so the level is set by two well-defined currents rather than by a junction and its leakage. The small-signal time constant is about the node's capacitance times n·kT/q over the keeper current, a few nanoseconds, and the keeper in saturation adds only its drain junction and overlap to the node.

The keeper current does not come from the supply: it leaves each node through the keeper and returns through the same device at the bottom of the swing. The reference branch draws 25 uA from vdd_ring, which the ring's power figure includes.

The extra junction of MKB in each off bit adds capacitance, so the ring runs about 4% slower on the same code and an open unit keeps more of its capacitance. The code table was regenerated on the new bank, and the ring note has the figures. Two of them got worse:

- The mean band step fell by about a fifth at every corner (1.22% at typical against 1.55% before).
- At typical the 800 MHz code moved from range 2 to range 3, and the ring's supply at 800 MHz rose to 2.55 mW against its 2.5 mW budget.

Both come from the junction of MKB. Driving each switch's gate low to vkeep rather than to vss would let the switch keep its own bottom node and remove MKB. A run outside the project's benches, not kept, with MKB removed and the open bits' gates held near vkeep by a source, gave back most of the lost speed without bringing the creep back. It needs a band driver in the ring whose low rail is vkeep, which is not drawn yet.

## Result

Free-running at the 800 MHz code of the regenerated table (`signoff sim signoff/joniq.toml ring_drift --corner C` at each corner on commit c184a46, schematic). Each window times the same 27 cycles:

| Corner | Typical | Slow | Fast |
|---|---|---|---|
| frequency, 40 to 80 ns after en (MHz) | 798.56 | 797.97 | 798.37 |
| frequency, 360 to 400 ns after en (MHz) | 798.55 | 797.96 | 798.37 |
| difference (MHz) | -0.006 | -0.008 | -0.006 |
| CPU time of ring_drift (s) | 70 | 71 | 70 |

The difference is within 0.05 MHz at every corner, a tenth of what the realignment holds. The same bench on commit d5d0816, with the keepers but the old code table (731, 720 and 700 MHz), gave -0.021, +0.002 and -0.019 MHz.
