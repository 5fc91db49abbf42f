# Ring bench run time and memory

The ring bench must measure 4 ranges, 32 bands and two ends of vctrl at each corner. The first version put 32 rings (one per band), each with its own bias, four `sample_hold` cells and eight tap inverters, in one deck, and ran five transients of 23 ns in each of two processes. Each process held about 7.7 GB, and after 11 minutes one transient had reached 8 ns. Each instance of a kit transistor carries its own copies of the binned models, which costs about 1 MB per transistor, so 32 rings took 6 GB before the run started.

The bench now runs one ring per ngspice process and a short transient for each code, two processes in parallel. Bands run from 0 (fastest) to 31, so the period just measured bounds the time step (50 steps a cycle) and the length of the next transient. A code whose run was too short or too coarse is run again with the step and length of its group. At typical a corner takes 8 minutes of wall time and 15 CPU minutes (run `work/ring/rbC_tt`), against a target of 5 minutes.

Without `.options klu` the operating point of a ring with its MIM banks failed. ngspice 45 ran dynamic and true gmin stepping and source stepping, all of which failed, for 447,000 iterations and 5 minutes. With KLU it converged in 491 iterations. Every ring deck therefore sets KLU, except the noise deck, where KLU must not be used.
