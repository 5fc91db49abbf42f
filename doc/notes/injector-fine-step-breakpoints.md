# Injector kick runs with a coarse start-up

The injector's kick runs spend their first 18 ns starting the bias and the ring, at the 200 steps a cycle that the kicks need. We tried to run that stretch at the 50 steps a cycle of the tuning runs, with the fine step forced from 2 ns before the first reference edge by the breakpoints of a dummy PWL source (a corner every T/200, as the loop bench does for its spur periods).

It cost more than it saved. The M = 16 zero run at typical wrote 28,879 time points against 9,006 at a fixed step of T/200, and took 172 CPU s against about 60. ngspice cuts its step after every breakpoint and restarts the integration at first order, so a breakpoint every step takes several steps each.

The kick runs are back at a fixed maximum step of T/200 from time zero. What we kept is the placement of the first zero run on the free-running crossings of the last tuning run, which saves the unplaced run that the bench used to make only to read the ring's phase. The later runs are placed on the first kick run's own crossings before its first edge, because the tuning runs' coarser step moves the ring's phase by a few hundredths of a cycle over 18 ns.
