# The window cut from stage 2 and stage 3 sits at the crossing, not before it

The window is meant to be centred about 0.03 cycle before the p3/n3 crossing, within -0.06 to 0 cycle. Stage 2 crosses 0.129 cycle before stage 3, so a window with no gate delay from the stage-2 crossing to the stage-3 crossing would be centred 0.064 cycle before it. The gates that cut the window add about as much again, so the centre sits near the crossing at typical and moves with the corner:

| Figure centre_mM_cycles | Typical | Slow | Fast |
|---|---|---|---|
| M = 16 | -0.0042 | +0.0127 | -0.0288 |
| M = 12 | -0.0200 | -0.0028 | -0.0466 |

These figures are superseded by those in the injector note. They are `signoff sim signoff/joniq.toml injector --corner C` on the schematics of commit ad88178 (typical on ad88178, slow and fast on 69c4e6b, whose schematics are the same). Slow at M = 16 misses the bound. Before the ring-v1 ring was merged, the same bench gave +0.0024 at typical with M = 16 on the schematics of 231a339, so the present ring's edges helped by about 0.007 cycle. The results of the make injector-sweep run are in the injector note.

## Where the delay comes from

In an exploratory run at typical, M = 16, a copy of the bench driven by hand with the netlist of 231a339, before the ring-v1 merge (one kick, outside the committed benches, so the figures are indicative only), the edges fell as follows against the p3/n3 crossing:

| Event | Cycle |
|---|---|
| n2 crosses p2 | -0.129 |
| win_b falls through half supply (window opens) | -0.084 |
| win rises through half supply | -0.055 |
| p3 crosses n3 | 0 |
| p3b falls through half supply | +0.032 |
| win_b rises through half supply (window closes) | +0.063 |
| win falls through half supply | +0.084 |

The ring's edges rise at about 7 mV/ps at 800 MHz, so each gate turns over only once its input is near its own switching point, and then drives its load. The opening takes about 56 ps from the stage-2 crossing to win_b, and the closing about 63 ps from the stage-3 crossing to win_b, through the p3b inverter and the NAND. The inverter from win_b to win adds 20 to 30 ps to the nfet halves of the switches.

## What did not move it

All exploratory, same run as above, one change at a time:

| Change | Centre (cycle) |
|---|---|
| none | +0.0022 |
| starve devices twice as wide | +0.0008 |
| NAND pull-down twice as wide, its p3b pull-up and the win inverter twice as wide | +0.0119 |
| half the load on p3b (NAND's p3b devices at half width) | +0.0025 |
| a weak pull-up of its own for n2 in the NAND | +0.0033 |
| p3b pull-up starved to 4 um and a weak n2 pull-up (p3b reaches only 1.07 V before the window) | +0.0051 |
| p3b pull-up starved to 12 um, p3b load cut | +0.0015 |
| every gate of the window twice as wide, and every ring output's window load with it | +0.0001 |
| n3 straight into the NAND in place of p3b | +0.0318 |
| p3b precharged through a pfet on n2, so nothing fights its pull-down when p3 rises | -0.0007 |

The starve devices do not limit the gates (twice as wide moves the centre by 0.0014 cycle), and scaling a gate with its load leaves its delay where it was. The delay is set by how far up the ring's slow edge each gate's input has to go before it turns over, and sizing moves that by no more than 0.01 cycle.

## Later attempts

Three more changes were tried on the ring-v1 ring with `benches/injector.py --multipliers 16`, in exploratory runs on the schematic netlists outside signoff that were not kept:

| Change | Typical | Slow |
|---|---|---|
| none (keeper on the stack node, as committed) | -0.0042 | +0.0126 |
| pulse device at the top of the stack, then p3b, then n2 | +0.0015 | +0.0172 |
| pulse device at the top of the stack, then n2, then p3b | +0.0028 | not run |
| a pfet on n3 (W=1.5) in parallel with the p3b pull-up, so n3 falling starts to close the window before p3b falls | -0.0043 | not run |

A pfet on n3 turns on as n3 falls past about vdd less a threshold, well before the crossing, but at W=1.5 (the window-gate load that n3 already carries) it cannot pull win_b up against the stack until p3b has cut it, so it moved nothing. A wider one would load n3 more than the other ring outputs.

## What could

Only a signal that crosses earlier than p3 can close the window earlier. One candidate is a copy of a ring stage, driven from p2 and n2 and biased like the ring (vbn_ring, v_ctrl, range and band), with only the window gate for a load. It would cross before p3 by the load difference and follow the ring across corners, because it is the same stage at the same current. It needs v_ctrl and the band bits in the front end, and it adds a ring stage's input to p2 and n2, which the other ring outputs would have to carry too. This has not been built. The corner spread of the present window (0.042 cycle between fast and slow at M = 16) is the other half of the problem: a gate delay that does not follow the ring's period moves the centre with the corner.
