# Own runs without the kit's ngspice compatibility mode

The kit's ngspice start-up file (`libs.tech/ngspice/spinit`) sets `ngbehavior=hsa`, and `signoff sim` writes the same line into the `.spiceinit` of its run folders. Decks that we ran by hand with only the model header of the detector note, and no `.spiceinit`, ran in ngspice's default mode.

The two modes agree at 27 C but not at the temperature corners. Two runs by hand of the comparators bench of commit 8c84f32 on the schematic, one in each mode, gave these Schmitt trip points:

| Corner | Default mode (mV) | `ngbehavior=hsa` (mV) |
|---|---|---|
| fast | +42.4 / -42.6 | +51.1 / -51.4 |

The figures of the detector note up to commit 405d425 came from runs in the default mode, so they are superseded. In our runs by hand the pump steps and the flag thresholds came out close to the `signoff sim` figures, but the Schmitt trip points did not.

Every figure of the detector now comes from `signoff sim`. For a run by hand we put a `.spiceinit` with these lines in the run folder, as `signoff` does:

```
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
```
