# Starve line flicker noise

The first bias drew the starve line from the beta multiplier's own diode (MN1, nfet W=8 L=0.5 at 200 uA), and the ring's base starve device was an nfet W=10 L=0.5. `benches/bias_noise.sp` at slow printed -112.8 dB/Hz at 10 kHz and -128.9 dB/Hz at 1 MHz, against a target below -130 dB/Hz at 10 kHz. A `.noise` breakdown put MN1 at -114.3 dB/Hz, MN2 at -120.8 and the starve device at -123.4, all flicker. Four designs were tried at slow on the same bench circuit (bias, one starve device, drain held at the foot's voltage). Attempts 1 to 3 were runs outside the project's benches and cannot be repeated from a commit. Attempt 4 is the committed design, whose figures come from `signoff sim signoff/joniq.toml bias_noise --corner slow` (bias note).

| Attempt | Change | 10 kHz, slow (dB/Hz) | Largest term | Outcome |
|---|---|---|---|---|
| 1 | core of 25 uA at K = 4 with long devices (MNA W=8 L=4, R of 31 squares), separate degenerated 200 uA branch | -115 to -120 | core nfets and pfets | the core's gate-voltage difference is only 0.07 to 0.18 V |
| 2 | Vgs/R reference (nfet Vgs across a res_high_po, pfet diode on the follower) | no operating point at slow and fast | | the pfet's |Vgs| of 1.0 to 1.25 V at L=0.5 to 1 plus the nfet's Vgs do not fit in 1.71 V |
| 3 | beta multiplier with MNA in strong inversion (W=8 L=10), degenerated pfets (W=32 L=0.5 over 12 squares), 200 uA branch into a degenerated diode | -142 (0.33 V of degeneration) | diode and starve device | met, but MNB had 0.05 V across it at slow and the foot would need 0.45 V |
| 4 | attempt 3 with 0.2 V of degeneration, one starve unit (nfet W=2.5 L=1 over 24 squares) for the diode and the ring; MNA W=16 L=10, MNB W=64 L=1, core at 55 uA, pfet units of W=22 L=0.35 over 32 squares for a fast settling (bias note) | -134.5 | vbn_ring diode, MNA and MNB, each near -141 | kept |

A beta multiplier turns a noise voltage between its two nfets into a relative current noise of about 2v over the difference of their gate voltages, so in weak or moderate inversion (0.1 V) it needs hundreds of square microns to reach -137 dB/Hz. Running MNA in strong inversion raises that difference to 0.4 V, and the core then adds little. The pfet mirror's flicker is suppressed by the resistors in its sources, which also set the line ratios. Source degeneration of 0.2 V gives the starve units about the noise of a device six times their area, at a cost of 0.2 V of foot headroom. More degeneration would need a higher foot, which the drivers cannot give at range 3 at slow.

The kept design gave -134.5 dB/Hz at 10 kHz at slow (`bias_noise` on 880b29c). Its starve current rose with temperature, and the cell that replaced it, with the same core and starve unit, is in the note on the starve reference over temperature. The thermal floor at 1 MHz is about -143 dB/Hz at slow. At typical and fast the same design gives -131.5 and -127.8 dB/Hz at 10 kHz, because the cold and fast devices have more flicker for the same area; the target is stated at slow, where the jitter row is judged.
