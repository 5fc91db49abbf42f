# Stage 0 lost its hold at the operating point

In the second cut each stage had one head switch and one tail switch shared by both halves. While en was low, stage 0's switches were off, and small devices pulled p0 high and n0 low. In the whole top level the operating point with en low came out as p0 = 0.28 V and n0 = 0.20 V, and after en rose the ring stayed in the state p_k = n_k and never oscillated (whole-loop deck at typical). This is the stable state of design review D6.

The cause was a path from p0 to n0 through the shared rails. With p3 low and n0 low, the latch pfet on p0 (gate n0) and the driver pfet on n0 (gate p3) were both on and met at the floating head node, and the nfets did the same at the tail node. The two hold devices then fought each other through two transistors in series. Our own runs had started from `uic` and a ramped supply, where the hold wins by the order of events, so they did not show it.

We split the head and the tail switch per half in every stage (MHEADP, MHEADN, MTAILP, MTAILN). A disabled stage 0 then leaves out_p and out_n joined to nothing but their own hold devices. Both halves' tails still meet at the foot node below the switches, so the starve devices stay shared. An operating point with en low now gives p0 = 1.800 V and n0 = 0.000 V, stages 1 to 3 follow, and the ring oscillates after en rises (typical, schematic, a run outside the project's benches that was not kept). The start-up deck `benches/ring_start.sp` checks the same from three sets of initial outputs.

## Heads in stage 0 alone

Review L10 asked for the enable switches in stage 0 alone, so that stages 1 to 3 drop their series switches. Three arrangements were tried in runs outside the project's benches (typical, ring in ring_core):

- Split head and tail switches in stage 0 only. Stage 0's halves then had tails of their own, joined to the foot through a switch, while stages 1 to 3 shared the foot directly. The charge that a falling output dumps on its tail differed between the two kinds of stage, and the quadrature error moved by +0.5 to +16 deg against a ring without switches, depending on the code and the tail switch's width.
- A foot for each half in every stage, so that stage 0 could be switched at the bottom of its starve units. Each falling edge then had only half of the stage's current against the other half's latch pfet, and range 0, band 31 at 0.4 V ran at 207 MHz.
- Heads only. Stage 0's pfets open while en is low, the foot stays shared, and a hold pfet strong enough to carry the starve current (MHOLDP, W=8 um) keeps p0 high. The path from p0 through MNP, the foot and the latch nfet to n0 still conducts, but it now pulls n0 low, the way the hold wants it. An operating point with en low at range 3 and 1.4 V gave p0 = 1.37, 1.30 and 1.43 V and n0 = 0.22, 0.20 and 0.24 V at typical, slow and fast, with stages 1 to 3 at the rails. At W=4 um the hold lost at slow and fast.

We kept the heads only, at W=100 um in four fingers, which add about 0.3 deg of quadrature error against stages 1 to 3. The start-up bench (ring note) checks the hold from three sets of initial outputs at every corner.
