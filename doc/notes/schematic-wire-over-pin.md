# A wire drawn across a bulk pin joined its net

In the first drawing of the injector, the wire from the reference diode's gate to the mirror's gate ran straight across the diode's bulk pin, which carries the vdd label. xschem joins a pin that lies anywhere on a wire, not only at its ends, so the netlist showed the replica foot's drain and both pfet gates on vdd. The sorted netlist caught it before any run: XMRB1 had vdd for a drain and XMPD read vdd vdd vdd vdd.

The wire now leaves the diode's drain node, goes right past the bulk pin and up to the mirror's gate. Every wire in the front-end cells is drawn so that it meets pins only at its ends, and each redraw is checked against the sorted netlist.
