# Quadrature error from unequal loads in ring_core

The quadrature error of the ring in ring_core was -2.4, -1.6 and -3.5 deg at typical, slow and fast without mismatch (ring_iq on the tagged commit; superseded by -2.5, -1.9 and -3.0 deg on the band bank with keepers, ring note), where the same ring with equal loads on every output gives within ±1.1 deg. ring_core loads p0/n0 and p2/n2 with the front end's sample-and-holds and 2 fF of the front end's wire, p1/n1 with a bare dummy sample-and-hold, and p3/n3 with a dummy sample-and-hold, the injector's output drains (two lvt nfets of W=2 um), 2 fF of the front end's wire and the 4 fF `cw_inj_p`/`cw_inj_n` of ring_core. Q leads I by stages 1 and 2, so extra load on stages 0 and 3 makes the error negative, about 0.4 deg a femtofarad at the present node capacitance of about 90 fF.

In runs outside the project's benches on an earlier cut of the stage (pfet drivers of 12 um, typical and fast, four codes), 8 fF added on p1 and n1 moved the error from -1.9 to -4.3 deg to -0.3 to +1.1 deg. The heads of stage 0 add about -0.3 deg of their own.

The fix belongs to the loads: p1 and n1 need a dummy of the injector's output and the same wire as p3 and n3, and the dummy sample-and-holds the front end's 2 fF, as the architecture's rule of equal loads asks. Until then the row holds at fast with about 1 deg of margin only (ring note), and any load added to p3 and n3 alone will break it there. Mismatch adds its own spread (ring note).
