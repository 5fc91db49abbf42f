# Starve reference over temperature

The bias cell's vbn_ring line now carries a current that holds from -40 to 100 C, so the ring's frequency at a fixed code moves by less than ±5 % over that range at every corner. The beta multiplier's core (MNA, MNB, RC and the pfet units MPA and MPB) is unchanged and still feeds vbn, vbp and vbn_pulse, but vbn_ring no longer mirrors it. A loop around one pfet sets the current instead:

- MPT (pfet W=20 L=4) has its gate at vss and its source, in its own n-well, on the node ctat. Its |Vgs| of about 1.3 V sits across RX (res_high_po, 70 squares) from ctat to vss.
- MNS sinks one pfet unit of the core's current (MPI, through the degenerated diode MNI) from MPT's drain, the node pflat.
- pflat drives MPX (5 pfet units) back into ctat, so MPX supplies exactly what RX and MPT draw: I(MPX) = |Vgs(MPT)| / RX + I(MNS).
- MPO (18 units on pflat) copies 3.6 times I(MPX) into the vbn_ring diode, which is still eight of the ring's own starve units.

The first term falls with temperature, because the |Vgs| of MPT falls and res_high_po rises. The second, the core's share, rises with the core's 1/(µR²). With about a fifth of I(MPX) from the core the two cancel. At a fixed starve current the ring itself speeds up with temperature at slow and slows down at fast and hot, so the sizes were set on the ring's frequency and not on a flat current.

We chose this form for these reasons:

- A pfet sets the voltage because the headroom at ss, 1.71 V and -40 C allows nothing else. A pfet's |Vgs| is 1.1 to 1.2 V there, so an nfet Vgs over a resistor with a pfet mirror above its follower does not fit in the supply (attempt 2 of the note on the starve line's flicker noise). With MPT's gate at vss only MPX and its source resistor stand between vdd and ctat.
- The loop has one high-impedance node, pflat. CY (MIM, 22 um by 22 um, about 1 pF to vdd) makes it the dominant pole. Without CY a small step into ctat rang in our scratch decks.
- MNS takes the core's current from a pfet unit through MNI and not from a mirror of ncore, because ncore also carries MNA's own flicker and the degenerated copy is quieter.
- While en is low, MD7 parks pflat at vdd and MD8 parks nsink at vss. MRX opens RX at the same time, because with pflat at vdd and ctat pulled to vss the drain junction of MPT would pass a steady current from pflat into RX.
- The core's start-up branch is kept. MS5, on ncore, in series with MS1, on vbn_ring, keeps start high until the core itself conducts, so the core cannot stay off while the pfet loop holds vbn_ring up through leakage.

## Level

The noise row at slow sets the cell's level. `bias_noise` holds the ring's base starve units with their drain at 0.3 V, where they are in triode, and its relative noise falls quickly as the current per unit rises. Its two largest terms are the vbn_ring diode and the ring's starve units, which the cell can only lower with more current per unit. At ss and 100 C the diode therefore carries what the old cell gave there (vbn_ring at 1.213 V against 1.204 V). A flat current then takes this level to the other corners, and the resistor corners (high at slow, low at fast) spread it. The starve units' current in `bias_noise` is 186.5, 228.6 and 283.6 uA at slow, typical and fast on 106c827, against 184.93, 203.83 and 212.01 uA with the old cell on 880b29c.

## Results

Schematic netlists, commit 106c827, by `signoff sim signoff/joniq.toml BENCH --corner C [--at ...]`. The old cell's figures come from the same bench on 880b29c, the commit that added it, where the cell had not yet changed.

Ring at the code table's 800 MHz code (MHz), `ring_temperature --corner C --at temp=-40,27,100`:

| Corner | -40 C | 27 C | 100 C | Change from 27 C | Old cell, -40, 27, 100 C | Old change |
|---|---|---|---|---|---|---|
| slow (ss, 1.71 V), range 3, band 1, 0.8599 V | 748.61 | 781.73 | 801.79 | -4.24 %, +2.57 % | 519.80, 706.54, 798.73 | -26.43 %, +13.05 % |
| typical (tt, 1.8 V), range 3, band 16, 0.8866 V | 852.94 | 864.52 | 870.25 | -1.34 %, +0.66 % | 592.56, 799.66, 883.95 | -25.90 %, +10.54 % |
| fast (ff, 1.89 V), range 2, band 14, 0.8858 V | 1142.2 | 1145.3 | 1091.8 | -0.27 %, -4.67 % | 800.00, 1093.4, 1134.0 | -26.83 %, +3.71 % |

The range edges where the bias puts them (MHz), from the same bench:

| Code and condition | New cell | Old cell | Review V1 |
|---|---|---|---|
| Fastest (range 3, band 0, 1.4 V) at ss, 1.71 V, -40 C | 805.19 | 647.67 | at least 848 |
| Slowest (range 0, band 31, 0.4 V) at ff, 1.71 V, 100 C (`--corner fast --at temp=100 --at vdd=1.71`) | 654.00 | 678.62 | at most 564 |
| Fastest at slow, 100 C | 847.64 | 845.22 | |
| Slowest at fast, -40 C | 656.49 | 425.57 | |
| 800 MHz code at ss, 1.89 V, -40 C (`--corner slow --at temp=-40 --at vdd=1.89`) | 877.29 | 529.98 | |

Bias figures:

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| Relative current noise at 10 kHz (dB/Hz) | -137.89 | -137.55 | -138.35 | `bias_noise`, old cell -131.46, -134.54, -127.77 |
| Relative current noise at 1 MHz (dB/Hz) | -148.23 | -147.03 | -149.59 | `bias_noise`, old cell -140.87, -143.00, -138.21 |
| vbn_ring settled to 1 % after en (ns) | 114.67 | 130.07 | 94.70 | `bias_settle` |
| the same at the crossings (ns) | | 131.54 at -40 C and 1.89 V, 150.05 at -40 C and 1.71 V | 79.10 at 100 C and 1.71 V | `bias_settle --at temp=... --at vdd=...` |
| Cell supply power at 27 C (mW) | 0.912 | 0.710 | 1.236 | `ring_temperature`, old cell 0.671 at typical |
| vbn_ring, vbn, vbp at 27 C (V) | 1.2207, 0.7791, 0.5387 | | | `ring_temperature`, old cell 1.1243, 0.7791, 0.5386 |
| Ring start-up from all-low, all-high and 1,0,1,0 | yes | yes | yes | `ring_start` |

The cell holds the ring within ±5 % of its 27 C frequency at every corner, stays below -137 dB/Hz at slow, settles within 200 ns and starts at every corner and crossing. The margins are thin at two places: the 800 MHz code at fast and 100 C is 4.67 % below its 27 C figure, and the slow noise is 0.55 dB inside its line. vbn and vbp are unchanged at typical, because the core is.

## What the new level changes

The ring bench on the same commit (`signoff sim signoff/joniq.toml ring --corner typical,slow,fast`, which runs every ring row at its own crossing) gives:

| Row | Limit | New cell | Before |
|---|---|---|---|
| `range_low` | at most 600 MHz | 655.95 at fast, missed | 425.30 at fast (CI run on 4ca5623) |
| `range_high` | at least 800 MHz | 846.98 at slow | 844.55 at slow (same CI run) |
| `band_overlap` | at least 3 % | 4.91 at slow | 5.08 at slow (same CI run) |
| `range_high_cold` | at least 800 MHz | 804.55 | not measured, the bench stopped at its probe |
| `range_low_hot` | at most 600 MHz | 653.37, missed | not measured |
| `band_overlap_cold` | at least 3 % | 6.05 | not measured |
| `band_overlap_hot` | at least 3 % | 4.73 | not measured |

- At each corner's own temperature the ring runs at 864.52, 801.79 and 1142.2 MHz at the table's 800 MHz codes of typical, slow and fast, against 799.66, 798.73 and 800.00 with the old cell. The fast corner moves most, because it is cold and the old cell's current was lowest there. The code table (`make ring-codes`) and every figure that reads it (ring_iq, the loop and the model's dicts) must be run again on this cell.
- `range_low` fails at fast, which the old cell met, and `range_low_hot` still fails. A starve current that holds over temperature gives the fast corner the current that the old cell gave only when hot, so the ring's bottom range must come down in the ring.
- The fastest code at ss, 1.71 V, -40 C reaches 804.55 MHz, which meets `range_high_cold` but not the 848 MHz of review V1. In our scratch runs with an ideal starve current the fastest code at slow and cold gained little above this level, so the rest must come from the ring.
- The cell draws 0.912 mW at typical against 0.671 mW, because the vbn_ring diode carries about a quarter more current and the pfet loop adds about 85 uA. The ring's own supply current at 800 MHz is not measured on this cell.

## Attempts

The sizes came from scratch decks outside the project's benches (operating points over temperature at the three corners, `.noise` breakdowns, loop steps and ring runs with an ideal starve current). Those cannot be repeated from a commit, so they give no figures here. They showed the points above: the pfet loop in place of an nfet one, the noise floor of the diode and the starve units, the core's share taken through a degenerated copy, and the need for CY, MRX and MS5.

1. Commit 106c827, the cell described above. It meets the cell's targets for temperature, noise, settling and start-up, with the figures in the results, and its level moves the ring's range edges as the section above shows.
