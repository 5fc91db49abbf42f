# Ring bench run time and memory

The ring bench must measure 4 ranges, 32 bands and two ends of vctrl at each corner. The first version put 32 rings (one per band), each with its own bias, four `sample_hold` cells and eight tap inverters, in one deck, and ran five transients of 23 ns in each of two processes. Each process held about 7.7 GB, and after 11 minutes one transient had reached 8 ns. Each instance of a kit transistor carries its own copies of the binned models, which costs about 1 MB per transistor, so 32 rings took 6 GB before the run started.

The bench now runs one ring per ngspice process and a short transient for each code, two processes in parallel. Bands run from 0 (fastest) to 31, so the period just measured bounds the time step (50 steps a cycle) and the length of the next transient. A code whose run was too short or too coarse is run again with the step and length of its group. At typical a corner took 8 minutes of wall time and 15 CPU minutes, against a target of 5 minutes. That version is superseded by the one below.

Without `.options klu` the operating point of a ring with its MIM banks failed. ngspice 45 ran dynamic and true gmin stepping and source stepping, all of which failed, for 447,000 iterations and 5 minutes. With KLU it converged in 491 iterations. Every ring deck therefore sets KLU, except the noise deck, where KLU must not be used.

## One transient a range

Review L6 asked for a ring bench that loads the ring as the top level does (ring_core) and costs about 7 CPU minutes a corner. A transient of ring_core with its bias costs about 5 ms a time point, and every restart costs 10 to 15 ns of warm-up while vbn_ring recovers from the ring's start (ring note). The bench therefore switches the codes inside one transient for each range, from PWL sources with 100 ps edges:

1. a probe run measures bands 0 and 31 at both ends of vctrl after the warm-up, with 9 ns a code;
2. the table run takes the step from the probe's fastest code (50 steps a cycle), estimates each code's period as linear in the band between the probed ends, as the MIM load is, and gives each code its settling and three cycles with 10% of margin;
3. the bands are visited in Gray code at 0.4 V and back at 1.4 V, with one cycle of settling after a bit closes, two after a bit opens and three after the fine control jumps.

The frequencies agree within 0.3% with separate runs that warm up for 20 ns at each code (typical, range 0). Two ranges run in each of two ngspice processes. Forcing the step by the breakpoints of a dummy PWL source cost five times the points, because ngspice shortens the step after every breakpoint, so the step is a fixed maximum for each range. The bench's CPU time at each corner is in the ring note.
