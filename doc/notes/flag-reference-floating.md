# Flag comparator stuck half-way with a switched reference

The first cut of the v_ctrl flags, before it was committed, took the hysteresis from two switches per comparator that chose the comparator's reference between two ladder taps, 0.45 V and 0.55 V for the low flag. The switches were single nfets, driven by the flag and its complement from two kit inverters.

In a scratch run of 20 mismatch samples at typical (v_ctrl ramped at 0.05 mV/ns, not kept), one sample set the low flag at 0.4406 V and then held it at mid-supply. Both switch gates sat near 0.8 to 1.1 V, where an nfet passing 0.45 V is off, so the reference node floated. The floating reference followed the comparator's own tail through the gate capacitance of the input device, and so followed v_ctrl. The differential input then stayed near zero while v_ctrl kept falling, and the second stage rested in its linear region with the output inverters at their threshold.

We now short a ladder resistor instead of switching the reference. The ladder is five res_high_po segments in the ratio 11:8:6:8:11. The high flag's reference is the tap under the top segment, and a pfet across the second segment pulls it from 1.35 V to 1.25 V when the flag sets. The low flag's reference is the tap over the bottom segment, and an nfet across the fourth segment lifts it from 0.45 V to 0.55 V. Each reference is always driven by the ladder, and a switch that is half on gives a reference between the two values, so the loop stays regenerative through the whole transition. The switches are driven by the second stages directly, without an inverter in the loop.

The mismatch run of the committed cell (`signoff sim` of the vctrl_flags bench with 30 samples at typical, see the detector note) showed every flag set and cleared once, with hysteresis from 99.7 to 107.9 mV.
