# A window delayed from the taps did not track the cycle

The first new window was made in pulse_gen from the buffered taps of stages 1 and 2 (tap_p1 falling opens it, tap_p2 rising closes it), gated by the armed cycle in a starved NOR3 and carried to the front end on the pulse line. That raw window sits 0.16 cycle before the p3/n3 crossing, so about 200 ps of gate delay at 800 MHz had to move it to 0.03 cycle before. The gates were starved from a replica of the ring's starve foot, but the three-high pfet stack of the NOR3, the 6 fF pulse line and the front end's two driver inverters set most of that delay, not the starve current.

In exploratory runs of that netlist at typical (outside the committed benches, so the figures are indicative only), with the centre taken as the centroid of the held-I dependent injected current, the window sat 0.051 cycle before the crossing at M = 16 and 0.067 cycle before it at M = 12 (outside the bound). Fixed delays shrink as a share of the cycle at 600 MHz, and delays starved by the range current grow faster than the cycle because the ring reaches 600 MHz on a lower range with a higher v_ctrl. Across corners the same fixed part would move the centre by about 0.04 cycle each way. Each stage also slowed the edges until a 150 ps window no longer reached full swing after three gates.

We now cut the window from the ring's stage-2 and stage-3 outputs inside the front end, where the injector already connects to q_n and inj_p. Only one gate and one inverter follow the ring's edges, so the delay that sets the centre is about 50 ps instead of 200 ps. The pulse generator keeps the reference buffer, the settling delay and the two arming flip-flops, and its pulse output now only marks the armed ring cycle.
