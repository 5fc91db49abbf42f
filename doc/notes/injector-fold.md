# A steered pair put its tail current on the ring

The steered injector first kept the plain degenerated pair and only switched its drains between p3/n3 in the window and a dump outside it. Two faults showed up before any simulation of the loop.

- Each drain carries the tail current plus or minus the differential current, so in the window each ring node takes the whole tail as common-mode charge. With about 50 uA a side for a usable beta and a 160 ps window that is about 8 fC a side, against the 5 fC bound, and it does not depend on the held I.
- The pair's gates sit at the held I's common mode of 1.44 V, so its sources sit near 0.8 V and the drains need about 1 V. Inside the window the ring node runs from about 0.2 V to 1.7 V (p3 at 0.13 V and n3 at 1.73 V 0.1 cycle before the crossing in an exploratory free-running run of ring_core at typical), so the pair left saturation for a large part of every window, as the first front end's did.

We fold the pair into pfet cascodes. The pair's drains sit at about 1.45 V on the cascodes' sources, set by vc, and only the cascodes' drains follow the ring. Each side's fold current splits between two cascodes: one feeds its own output, and one feeds a diode that sinks the same current from the other output. Each output then carries half the difference of the fold currents, which is the pair's own differential current, and no common mode at any tail current or code. The fold sources come from a half-width replica of one side's tail DAC with the same code switches, so they always carry twice the tail.

An exploratory DC run of the folded injector alone (typical, range 2, code 3, outputs held at 0.85 V, outside the committed benches, with the replica and degeneration of 231a339 before the ring-v1 merge) gave 78 uA/V near zero, saturating at 31 uA, with 0.2 uA of common-mode current. The common-mode charge a window on the schematic is in the injector note.
