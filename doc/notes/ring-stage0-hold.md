# Stage 0 lost its hold at the operating point

In the second cut each stage had one head switch and one tail switch shared by both halves. While en was low, stage 0's switches were off, and small devices pulled p0 high and n0 low. In the whole top level the operating point with en low came out as p0 = 0.28 V and n0 = 0.20 V, and after en rose the ring stayed in the state p_k = n_k and never oscillated (whole-loop deck at typical). This is the stable state of design review D6.

The cause was a path from p0 to n0 through the shared rails. With p3 low and n0 low, the latch pfet on p0 (gate n0) and the driver pfet on n0 (gate p3) were both on and met at the floating head node, and the nfets did the same at the tail node. The two hold devices then fought each other through two transistors in series. Our own runs had started from `uic` and a ramped supply, where the hold wins by the order of events, so they did not show it.

We split the head and the tail switch per half in every stage (MHEADP, MHEADN, MTAILP, MTAILN). A disabled stage 0 then leaves out_p and out_n joined to nothing but their own hold devices. Both halves' tails still meet at the foot node below the switches, so the starve devices stay shared. An operating point with en low now gives p0 = 1.800 V and n0 = 0.000 V, stages 1 to 3 follow, and the ring oscillates after en rises (scratch run `work/ring/hold.sp`, typical, schematic). The start-up deck `benches/ring_start.sp` checks the same from three sets of initial outputs.
