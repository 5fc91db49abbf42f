# Schmitt comparator too slow for the quadrant latches

The latches take the Schmitt outputs while ck_s is low, about 9.5 ns after the held value settles. The first committed cut of `schmitt` (commits c80ea06 and 731f86b) ran on a 5 uA tail with W=1 um L=0.5 um diode loads and W=3 um cross-coupled loads. The comparator bench, in an uncommitted first version that stepped the input from -50 mV to +50 mV (19 mV past the trip point), measured 11.9 ns from the step to the output at typical. A quadrant change that just clears the hysteresis would then have been seen one period late, and a late I sign followed by a Q sign in the next period reads as a two-quadrant step, which loses an FD pulse.

The node capacitance was mostly the cross-coupled gates (1.5 um² each) on a few uA. We doubled the tail to 10 uA and shortened every load to L=0.25 um (diode 0.5 um, cross-coupled 1 um, mirrors 0.5 um and 0.42 um). The stronger inversion raised the hysteresis at the same width ratio, so the ratio went from 3 to 2. The comparator bench (commit 7516b35, step from -80 mV to +80 mV) now gives 2.0 ns at every corner, and copies of it at typical gave 3.7 ns for a step to 10 mV past the trip point and 6.2 ns for 2.5 mV. The detector's power rose from 38 uW to 59 uW at typical.

The comparators bench now reads the Schmitt output through the transparent new-quadrant latch at i_sign, and gives 2.3 to 2.5 ns over the corners in `signoff sim` (detector note).
