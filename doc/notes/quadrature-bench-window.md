# Quadrature bench window

The quadrature deck `benches/ring_iq.sp` measured the ring over 16 ns in each search run and 24 ns in its final run. With the planted fault `latch_wrong_stage` applied (one latch input of stage 2 wired to n1), ring a at the fast corner ran too slowly to show its thirteenth rising crossing of I inside 24 ns, the measurement failed and ngspice stopped on a division by zero. Signoff then had no value for the fast corner, so the fault run reported an error and not the failure that the fault should cause, although the typical corner read -6.03 deg.

A slow ring is a property of the circuit under test, so the bench must still measure it. The search runs now last 20 ns (six rising crossings above 330 MHz) and the final run 36 ns (thirteen above 380 MHz). Runs of the deck at fast outside signoff, with the header and cells that signoff wrote for the fast corner: -22.19 deg with the fault applied and -0.74 deg without it.
