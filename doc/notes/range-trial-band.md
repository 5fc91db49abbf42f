# Range bits tried at band 27

The search tries each range bit with the band bits at a fixed trial band and keeps the bit while the ring does not run faster than 4M. With the trial at band 20, the model bench on d9e7af1 (`signoff sim signoff/joniq.toml model --corner typical,slow,fast -j 3`, model with joniq_ctrl in Icarus) gave a cold start at fast, M = 15, that locked at 10.87 us against the 10 us of `lock_time`. Every other M and corner locked within 9.19 us.

At fast the ranges are far apart at mid vctrl. The model bench's ring points at 0.9 V were:

| Range | Band 0 (MHz) | Band 16 (MHz) | Band 31 (MHz) |
|---|---|---|---|
| 0 | 672.3 | 576.3 | 508.6 |
| 1 | 959.8 | 821.1 | 721.0 |

Range 1 at band 20 runs near 792 MHz, above 750 MHz, so the search dropped to range 0 and ended on band 0, 76 MHz slow at vrst. FD then took 4.8 us to bring v_ctrl from 0.9 V to 1.19 V. Range 1 reaches 750 MHz near mid vctrl on its slower bands, but the search never tried them.

The range bits are now tried at band 27 (11011), in `joniq_ctrl`, in the code search of `benches/ring_codes.py` and `benches/ring_iq_search.sp`, and in the model's own search. Band 27 sits about four band steps above the slowest band, so a range is kept whenever most of its bands lie at or below the target. At fast, 750 MHz now ends on range 1, band 26, at 0.893 V, and at typical 750 MHz on range 2, band 24, in place of range 1, band 1. At slow and at the cold crossing, 600 MHz moves from range 2 to range 3 (band 26 and band 20). The 800 MHz codes of the three corners are unchanged, so the loop bench's runs on d9e7af1 still hold (code table of 9cafe7d, `make ring-codes POINTS="slow:-40 fast:100:1.71"` on 72089ee).

A gap remains at fast between the top of range 0 at mid vctrl (672 MHz) and the bottom of range 1 (721 MHz). 700 MHz ends on range 0, band 0, at 0.996 V, and at the hot crossing 750 MHz does the same. Those starts need about 28 MHz of FD pull-in.
