# One injector polarity corrected only one crossing of I

The pulse opens at a rising edge of the tap (p1) and closes at the next falling edge, so the charge always lands at the same ring phase. The ring therefore answers a given differential charge with the same phase step whichever crossing of I was sampled. The held I, however, changes sign between the rising and the falling crossing. With a fixed injector polarity the product of the two changes sign too, and one of the two crossings sees positive feedback.

Exploratory runs of the injector testbench of that time at typical (schematic netlists, M = 16, reset code 3, slice resistors of 140 um, runs that were not kept) showed it:

| Crossing of I | beta_m16 | Held I slope (V/cycle) |
|---|---|---|
| rising | +0.314 | +21.3 |
| falling | -0.308 | -19.9 |

A loop built this way would hold only at the rising crossing, and the falling crossing would repel it, which the loop model and the PD direction (pd_sign XOR q_sign) do not assume.

We keep the pulse on the tap's rising edge, because a window that could open on either edge would change the ring phase of the injection whenever the settling delay crossed a tap edge at some M or corner. Instead, the held Q selects the polarity. Q lags I by a quarter cycle, so the held Q is near its negative peak at the rising crossing of I and near its positive peak at the falling one. A small comparator on hq_p and hq_n (10 uA from vbn) drives two pairs of transmission gates that pass the held I to the injector straight (Q low) or crossed (Q high). At lock the held Q is saturated, so the comparator output does not move from period to period.

The first check after the fix (slice resistors of 200 um, again exploratory runs that were not kept) gave beta_m16 = 0.143 at the falling crossing against 0.254 at the rising one. Both now correct the error. At the falling crossing the held I at the pulse was 20% short of its settled value, which the note on slave settling describes.

## Later front end

The held-Q comparator and its polarity gates are still in the front end. The pulse, the window and the injector around them have changed: the pulse now arms one ring cycle after the slaves settle, the injector switches onto p3 and n3 in a window cut from the ring's stage-2 and stage-3 crossings, and the injector bench measures both crossings of I in every run (beta_m16_rise and beta_m16_fall, and the same for M = 12). The figures above come from the earlier injector and are not comparable with those in the injector note.
