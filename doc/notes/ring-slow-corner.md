# Ring too slow at the slow corner

The figures below belong to the first ring, whose stages all carried enable switches, and come from ring bench runs of that time that were not kept. The present ring and its figures are in the ring note.

Two faults of the same kind came up while the ring was sized.

In the first cut the stage drivers were nfet W=5 L=0.3 and pfet W=6 L=0.15. Raising the starve current by a factor of 2.15 (range 0 to range 3) raised the frequency by 19% only, and vctrl moved it by 7% (typical, stand-in loads, runs outside the project's benches, not kept). The tail node rose to 0.26 V at most, so the starve devices sat in triode and the L=0.3 drivers set the current. Drivers at L=0.15 with a wider pfet let the tail set the current, and range 0 to range 3 then gave a factor of 1.37.

With the real `sample_hold` loads, the ring bench at the slow corner gave f_high_mhz = 736.1, centre_high_mhz = 718.6 and overlap_min_pct = 2.27 (drivers pfet W=10 and nfet W=5). At range 3 the frequency rose only 6% from range 2, and vctrl spanned only 4.1%, so the slowest range overlap fell below 3%. The tail node again stayed below about 0.3 V at range 3, so the ring was limited by its drivers rather than by the starve current.

We widened the drivers to pfet W=18 and nfet W=9 with the latch at a third, raised the base starve device to W=10 and range bit 1 to 1.5 times the base, and gave the range fingers their own fine devices (W=1 and W=4 at L=1). The slow corner then gave f_high_mhz = 909.3, centre_high_mhz = 881.1 and overlap_min_pct = 4.53, and the fast corner kept f_low_mhz at 507.9. The larger drivers cost power at every frequency, which the power figure of the ring at 800 MHz shows.
