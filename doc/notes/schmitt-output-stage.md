# Schmitt comparator lost its hysteresis in the output stage

The first draft of `schmitt`, before it was committed, took its output from one pfet mirroring the left diode load against a fixed 2.5 uA sink from vbn. The cross-coupled loads did latch, at about +17 mV going up and -21 mV going down, but the output did not follow the latch. While the left side is latched its diode carries the whole left pair current, and that current falls smoothly as the input falls. The output therefore went low where the left pair current crossed 2.5 uA, near zero input, long before the latch let go.

A ramp of ±100 mV over 1 us at 1.3 V common mode (a scratch deck in the run folder, not kept) gave these trip points:

| Corner (MOS only) | Up (mV) | Down (mV) |
|---|---|---|
| typical | +21.9 | +12.0 |
| ss, 1.71 V, 100 C | +26.2 | +2.0 |
| ff, 1.89 V, -40 C | +27.5 | +22.2 |

So the hysteresis had shrunk to 5 to 24 mV and sat off centre.

We now compare the two diode currents. A second pfet mirrors the right diode into an nfet mirror that pulls the output down, so the output changes only when the diode currents cross, which is where the latch flips. While either side is latched the other diode carries nothing, so the output is at a rail. This costs two transistors. With the cross-coupled pair at twice the diode width the same ramp then gave ±18 mV at typical. The first committed cut (commit c80ea06) carried this output stage, and the comparator bench gives ±37 mV at typical, ±32 mV at slow and ±42 mV at fast for the present sizes (see the note on its delay).

Those bench figures came from runs by hand without the kit's ngspice compatibility mode and are superseded by the `signoff sim` figures in the detector note (±37.6 mV at typical, ±29.6 mV at slow and ±51.3 mV at fast).
