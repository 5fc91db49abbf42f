# PD comparator remembered its last decision

The first cut of `pd_comparator` (commit c80ea06) fed the two StrongARM outputs straight into a NAND latch. Each NAND's second input is the other NAND's output, so one StrongARM output saw a gate whose partner input was high and the other a gate whose partner was low. The two outputs then carried different capacitance, and which one was the heavier depended on the stored decision. The latch read its own state back as an offset.

With the held inputs through 10 kohm and 5 fF, a scratch deck (not kept) applied a sign pattern of + - + + - - + - - + and read pd_sign in mid-period:

| Differential input | Typical | ss, 1.71 V, 100 C | ff, 1.89 V, -40 C |
|---|---|---|---|
| ±2 mV | always 1 | always 0 | always 0 |
| ±20 mV | always 0 | | |
| ±200 mV | right | | |

This is the hysteresis that the design review's finding D4 rules out, at several times the size of the PD dither.

Both StrongARM outputs now drive one `inv_1` each, and the inverters set and reset a NOR latch. The inverters load both outputs alike whatever is stored, at a cost of four transistors. The same scratch deck then gave the right sign for ±0.5 mV at all three corners and for ±0.1 mV at typical, and the comparator bench gives no wrong decision at ±0.25 mV on each input at every corner. The first decision after the operating point is left out of that count, because the StrongARM starts from a state that no strobe has set.
