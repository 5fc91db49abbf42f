# PD up current 1.7 times too large from a narrow mirror

In the first draft of `pump`, before it was committed, the local p diode was a pfet W=2 um L=1 um carrying 4.4 uA, and the PD up source a pfet W=0.42 um L=1 um. The width ratio asks for 0.93 uA. An operating point gave 1.60 uA, because a pfet at the least width carries about 1.7 times more current per um than a wide one at the same gate voltage. The PD down sink, two W=0.42 um nfets in series on vbn, gave 0.92 uA. The pump bench at typical measured +0.44 mV up and -0.24 mV down. The first committed cut (commit c80ea06) already carried the fix below.

Every p source now is a number of W=0.42 um L=1 um units on a diode of five such units: one unit for the PD up current (0.885 uA), three for the window, nine for the FD up current and two for the p follower's tail. The PD down sink stays as it was (0.916 uA), since vbn comes from a wide diode in the bias cell and the narrow nfet carries only about 10% less per um. The pump bench then gave +0.249 mV and -0.253 mV at typical.

In the same pass the two followers that hold the idle node moved from L=0.5 um to L=1 um. At L=0.5 um their systematic offsets left the idle node 29 mV above v_ctrl, and at L=1 um 5 mV below it.

The FD up source has since become seven units, with three more for the FD window (detector note, FD step).
