# The ring swing moved the held I through the injector

The first front end drove the ring's injection nodes straight from the drains of the injector pair. Between pulses the pair's sources float, so each pair gate sees the ring node through the gate-drain capacitance of 21 half units (8.8 um of nfet_01v8_lvt per side). The held outputs are high-impedance while the slave holds, and they carry only about 5 fF of MIM.

In an exploratory run of the injector testbench at typical, on a stand-in ring of plain starved inverters at 800 MHz with the schematic front end of that time (a run that was not kept), hi_p and hi_n rose above vdd (2.05 V) during the hold and the held I at the start of the pulse differed from its value 5 ns later by about 0.5 V. The injector then read a voltage that did not depend on the phase error.

We put one cascode per side between the pair drains and inj_p/inj_n (nfet_01v8_lvt W=2 L=0.15). After that the held I at the pulse agreed with the held I 5 ns later within 35 mV.

## Cascode gate

With the cascode gate tied to vdd, a second fault showed up. Between pulses the internal drain, source and tail nodes of the slices float, and the cascode connects them to the ring node whenever the ring node falls below about vdd minus a threshold. How much charge they take depends on the held I, which sets the pair gates. After one pulse with a large held I, the ring period at typical moved from 1274.5 ps to 1263.8 ps and stayed there until the next reference edge (an exploratory run of the injector testbench that was not kept). The held I would have acted as a second frequency control.

The cascode gates now take the base slice enable, so they conduct only during the pulse. Between pulses the ring sees two drain junctions and the gate overlap to a grounded gate, which do not depend on the held I. In the same kind of run the period was 1205.16 ps before the reference edge and 1204.52 ps after the pulse (a shift of 0.05%).

## Later front end

The pulsed pair and its cascodes to the ring are gone. The injector's tails now run all the time, its pair is folded into pfet cascodes whose drains reach p3 and n3 only through transmission gates that close in the window, and between windows the two outputs are shorted together and held by the dump near the ring's crossing voltage (injector-fold note). Between windows the ring sees only the switches' junctions and gate overlaps at a voltage that does not follow the held I. The charge the ring takes in a window that does not depend on the held I is the bench's static_charge and cm_charge figures, in the injector note. The periods and voltages above belong to the pulsed injector and are superseded.
