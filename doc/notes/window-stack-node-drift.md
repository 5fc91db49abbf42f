# The window NAND's stack nodes floated between armed cycles

The window NAND pulls win_b down through four nfets in series: n2 at the top, then p3b, then pulse, then the starve foot. Outside the armed cycle pulse is low, so the two nodes between the n2, p3b and pulse devices had no path to either supply. They were charged through the n2 device whenever n2 and win_b were high, and discharged only by the leakage of the pulse device. In the loop they rose by about 0.1 V over the first 400 ns after en and were still moving.

The n2 device's gate is a ring output, and how much of its channel forms when n2 rises depends on the voltage of the node under it. A drifting stack node therefore changes the load on n2 and with it the ring's frequency, a drift that the realignment reads as phase error.

## Fix

A pfet keeper (MGK, W=0.42) ties the node under the n2 device to vdd while pulse is low. The node under the p3b device is recharged from it through the p3b device in every ring cycle. In the armed cycle the keeper is off, the pulse device pulls both nodes to the foot as before, and the window opens exactly as it did. The n2 device sees the same source voltage in every cycle outside the armed one.

Putting the pulse device at the top of the stack also leaves no node floating, because n2 and p3b then reset the nodes below it in every ring cycle. It was rejected because the window opened later: the n2 device then has to discharge the nodes above it, which pulse has precharged. With pulse at the top and p3b below it, the injector bench at M = 16 put the centre at +0.0015 cycle at typical and +0.0172 at slow. With pulse at the top and n2 below it, it was +0.0028 at typical. With the keeper and the stack as before, it was -0.0042 at typical and +0.0126 at slow, the same as without the keeper. All four are exploratory runs of `benches/injector.py --multipliers 16` on schematic netlists outside signoff, with headers of each corner's models, and were not kept. The keeper's figures on the committed tree are in the injector note.

## Drift after the fix

In a free-running ring_core at typical with its bias (800 MHz code from the ring's table, reference held low, beta code 3, 50 steps a cycle, 410 ns), the mean of the node under the n2 device over 41 to 81 ns and over 361 to 401 ns was 1.799 V both times, and that of the node under p3b moved by 4 mV. Before the fix they moved by 76 mV and 69 mV between the same two spans. These were exploratory runs on the schematic netlists, not kept.

The ring's frequency still rose by 1.08 MHz from 41 to 401 ns in the same run (763.87 to 764.94 MHz), against 1.09 MHz before the fix. The nodes that kept moving were the ring's band-bank nodes, by up to 69 mV. No front-end node moved its 40 ns mean by more than 18 mV, and the largest moves were on nodes that swing with the ring (p3b and the masters of the sample-and-holds, which track the ring while ck_s is low), whose 40 ns mean depends on where the span ends in the cycle. The flip-flops of the pulse generator, clocked by tap_p1, moved two internal nodes by about 60 mV. They load only tap_p1, not a ring node. The rest of the drift therefore belongs to the band bank, not to the front end. The front end's own share was not separated from it, and the 0.05 MHz aim for the front end was not measured directly.

The reference was held in these runs. A run with the reference running and beta code 0 was not made, because code 0 keeps the base slice on, so injection continues and the ring's frequency cannot be read between kicks.
