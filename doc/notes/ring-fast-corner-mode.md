# Slow mode at the fast corner

With pfet drivers of W=12 um and the pfet latch at a third of them (W=4), the ring bench at fast showed range 2 hardly faster than range 1 (808 against 783 MHz at band 0, 0.4 V) and range 3 30% faster again. At range 2 the foot sat at 0.68 V on average instead of 0.47 V, the ring drew 2.53 mW against 1.95 mW at range 1, and the quadrature error changed sign. The two halves no longer switched cleanly in turn: the falling half's starved pull-down fought the other half's latch pfet, which is strongest at fast and cold, and charge piled up on the shared foot. The code search then found no band in range 1 that reached 750 and 800 MHz at mid vctrl and pushed vctrl to 1.1 and 1.3 V.

A larger nfet latch (half of the driver) made it worse, with every range in the slow mode. A pfet latch at 0.4 of the driver cured it, either with the drivers at 12 um (latch 4.8 um) or at 10 um (latch 4 um). We kept the pfet drivers at W=10 um with the pfet latch at 4 um and the nfet latch at a third of the nfet driver, which also costs a little less power. The range steps at fast are then 1.25, 1.27 and 1.13 at band 0 and 0.4 V, and the band steps lie between 0.75% and 1.6%. A pfet latch at a sixth of the driver, tried once, let the ring run in common mode at every corner.

Runs: the ring bench at fast on the schematics before and after the change (`signoff sim signoff/joniq.toml ring --corner fast` on the working tree; the figures after the change are in the ring note).
