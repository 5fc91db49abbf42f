# PD decisions lost to the comparator bench's time step

The first run of the comparator bench at the hot crossing (`signoff sim benches/crossings.toml comparators --corner fast --at temp=100 --at vdd=1.71`, part of `make crossings` on 1558d6d) printed `pd_sign_errors` 4 and `pd_delay_ps` 20351. The other four crossings and the three corners gave no wrong decision.

The StrongARM had not failed. Copies of that run's deck outside the committed benches, at the same point, gave:

| Held I common mode | Largest step | Wrong decisions of 9 | pd_delay_ps |
|---|---|---|---|
| 1.3 V (the bench's) | 100 ps | 4 | 20352 |
| 1.1 V | 100 ps | 4 | 40311 |
| 0.9 V | 100 ps | 0 | 544 |
| 1.3 V | 20 ps | 0 | 369 |
| 1.3 V, first 200 ns | 10 ps | 0 | |

The wrong decisions came from the step and not from the comparator. The bench now runs with a 20 ps step, which took 191 CPU s at this point against about 40 s before.
