# High flag comparator out of saturation near 1.35 V

The high flag compares v_ctrl with a 1.35 V reference on an nfet pair with a pfet mirror load. In the first sizing, before it was committed, the pair was W=1 L=1 at 0.5 uA each and the mirror W=1 L=2. The pfet_01v8 threshold is about 0.97 V at typical and 1.06 V at fast and cold, so the mirror's diode sat about 1.13 V under vdd, at 0.67 V, while the pair's common source sat at 1.35 V less the pair's gate voltage, at 0.55 V. The pair worked with about 0.1 V across it and was in its linear region, so the first stage had little gain. The trip point was then set by the balance of the second stage, whose pfet was four times the mirror's width over length for twice its current. A DC sweep in a scratch deck (not kept, in ngspice's default mode) gave a set threshold 8 mV above the tap at typical, and 18 mV below it once the second stage was rebalanced, with a clear threshold only 3 mV off.

We moved the pair to W=0.42 L=2, which raises its gate voltage and lowers the common source to about 0.45 V, and the mirror to W=2 L=1, which brings its diode up to about 0.9 V. The second-stage pfet is now exactly twice the mirror device for twice the mirror current, and its nfet load equals the tail, so the stage balances where the two halves of the pair carry equal currents. The low flag got the same rule: its second-stage nfet is twice the mirror device and its pfet load equals the tail. The same sweep then put all four thresholds within 2 mV of their ladder taps at the three corners, and the bench figures in the detector note agree within the ramp's delay.
