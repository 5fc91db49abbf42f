# The slave had not settled when the pulse opened

The pulse opens at the first rising edge of p1 after the settling delay. At the rising crossing of I that edge comes about 2.45 ns after the reference edge (M = 16, typical), but at the falling crossing it comes half a ring cycle earlier, about 1.8 ns after it. The slave output then carried the injector's 21 pair gates, the detector's comparator gates, the polarity gates and about 8 fF of wiring, driven through the slave gate (nfet W=0.42, pfet W=0.84) from the 10 kOhm buffer loads.

In exploratory runs of the injector bench of that time at typical, M = 16 (runs that were not kept), at the falling crossing the held I at the start of the pulse was -0.302 V against -0.375 V 5 ns after the edge, and beta came out at 0.143 against 0.254 at the rising crossing. The injector integrates the held I over the pulse, so the part of the slave's settling that overlaps the pulse lowers beta at one crossing only.

We doubled the slave gate (nfet W=0.84, pfet W=1.68) and cut the slave's own MIM capacitor from 1.5 x 1.5 um to 1 x 1 um, because the load alone holds the value for the 10 ns of the low half. At the rising crossing the held I at the pulse now agrees with its value 5 ns later within 0.02 V at M = 16 and M = 12 (also an exploratory run that was not kept).

## Later front end

The slave sizes above are unchanged. The pulse now waits for a current-starved delay after ck_s, meant to cover the slaves' settling, before it arms a ring cycle, and the window sits at the stage-2 to stage-3 crossing inside that cycle. At either crossing of I the window therefore opens at least that delay after ck_s rises, instead of half a ring cycle earlier at the falling crossing. The injector bench prints the held I at the window (held_zero) for each multiplier. The figures above come from the pulsed injector and are superseded by those in the injector note.
