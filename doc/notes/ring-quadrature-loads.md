# Quadrature error from unequal loads in ring_core

The quadrature error of the ring in ring_core was -2.4, -1.6 and -3.5 deg at typical, slow and fast without mismatch (ring_iq on the tagged commit; superseded by -2.5, -1.9 and -3.0 deg on the band bank with keepers, ring note), where the same ring with equal loads on every output gives within ±1.1 deg. ring_core loads p0/n0 and p2/n2 with the front end's sample-and-holds and 2 fF of the front end's wire, p1/n1 with a bare dummy sample-and-hold, and p3/n3 with a dummy sample-and-hold, the injector's output drains (two lvt nfets of W=2 um), 2 fF of the front end's wire and the 4 fF `cw_inj_p`/`cw_inj_n` of ring_core. Q leads I by stages 1 and 2, so extra load on stages 0 and 3 makes the error negative, about 0.4 deg a femtofarad at the present node capacitance of about 90 fF.

In runs outside the project's benches on an earlier cut of the stage (pfet drivers of 12 um, typical and fast, four codes), 8 fF added on p1 and n1 moved the error from -1.9 to -4.3 deg to -0.3 to +1.1 deg. The heads of stage 0 add about -0.3 deg of their own.

The fix belongs to the loads. Stage 1 now carries a held-off copy of the injector's output switches and the injector's 6 fF route, which brings the error to -0.28, -0.13 and -0.46 deg at typical, slow and fast (ring_iq in signoff sim on bf04049, schematic). Stages 0 and 2 keep their front end's 2 fF, because loads there hardly move the error. The shares of each load, the cost in frequency and the mismatch run at fast are in the quadrature balance note.
