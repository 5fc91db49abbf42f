# Sign-off run time

A whole `signoff run` puts every bench run into one pool of eight workers, in the row order of the limits file, so the three loop benches and the three model benches start first. Each of those starts ngspice processes of its own: the loop bench its tuning runs and transient in one thread and its block runs (the injector at M = 16, the pump and comparator decks) in another, and the model bench three parts at once. With the ring benches beside them the machine ran about 17 ngspice processes on 8 cores.

## What went wrong

- On a clean clone of 3bbd130, the loop benches, the model bench at slow and fast and the ring bench at typical and slow ran past their time-outs.
- With the time-outs tripled (a85ec9d), the run passed but took 61 minutes, of which the spec check took 3,015 s and the faults 636 s. The benches' CPU time added up to 20,419 s.
- Sharing a core costs CPU time, not only wall time. In that run the model bench at typical took 1,987 CPU s. Alone on the machine (`signoff sim signoff/joniq.toml model --corner typical` on 1fb070e, at most four ngspice processes of its own) the same bench took 1,130 CPU s, and the loop bench at typical 1,700 CPU s and 1,213 s of wall time against 2,610 CPU s in the whole run, and its figures (lock, model_error_pct 42.85 %, power_mw 6.504) were those of the whole run.
- The loop bench waited for its own injector run before its transient, because the injector's beta set the run's length. At slow it waited eight minutes.

## Fix

- Every ngspice process that a project bench starts holds a slot while it runs (`joniq/slots.py`): a lock file in a folder that every bench on the machine shares (`$TMPDIR/joniq-slots`, or `JONIQ_SLOTS`). There is one slot a core (`JONIQ_CORES` overrides the count). Three slots are kept for the loop chains, the tuning runs and transient of each corner's loop bench, which hold one from the first tuning run to the end of the transient. Other runs take the remaining five first and a loop slot only while no loop holds it. The lock is `flock`, which the kernel drops when its process ends.
- The loop bench takes the run's length from its beta table and starts its transient as soon as its tuning ends. The injector, pump and comparator runs go beside it.
- The injector's four kick runs (late and early at each crossing of I) run side by side once the zero search ends, and the model bench starts all its parts at once. Both wait for slots, so in the main phase this only fills free cores, and in the faults phase, where the model bench at typical runs almost alone, it shortens that run.
- Signoff runs its own decks (ring_iq and its 30 mismatch samples) outside the slots, so the machine can still run a few processes more than it has cores once those start.

The figures of every bench are unchanged by this, because each ngspice run is the same deck whatever runs beside it.

## The first whole run with the slots

`.ci/run` on a clean clone of 4ca5623, with an empty HOME, took 71 minutes: 4,258 s of `signoff run`, of which the spec check took 3,674 s and the faults 583 s. The benches' CPU time added up to 28,431 s. Every row failing in the spec check was on the pending list, and the faults check failed (below).

- Between a85ec9d and 4ca5623 the injector's fold was put in saturation (injector-beta-corners note). Beta at M = 16 fell to 0.178, 0.130 and 0.194 at typical, slow and fast, so the loop runs 3·⌈3/β⌉ = 51, 72 and 48 periods instead of 39, 51 and 30. The loop benches took 3,102, 3,355 and 3,559 s of wall time, and the slow one set the end of the spec check.
- The slots held the machine at eight ngspice processes, but each loop transient then ran about 30 s a reference period, against 18 s in the loop bench at typical on a lightly loaded machine. Eight decks of about 600 MB each share the caches and the memory bandwidth, which we take to be the cause without having measured it, so a slot of its own does not give a loop the speed it has on a quiet machine.
- The model benches' injector runs waited for shared slots behind the loops' own injector runs and the ring benches, and the model benches took 2,960, 3,477 and 3,253 s of wall time.
- The injector fault's beta of 0.77 to 0.95 is past 2/(1 + √2), where β/(z - (1 - β)) stays above -3 dB up to half the reference, so `model.bandwidth_hz` raised and the model bench ended its fit with an error. signoff counts an error as no row moving from pass to fail, so the fault was not caught. The model bench now prints half the reference (25 MHz) as a lower bound of that bandwidth, with a note on the standard error.

What would bring a whole run within 45 minutes is a shorter critical path for the loop: the specification's two-run form for a corner over 30 minutes (a behavioural settling run and ten transistor periods started in lock), or the loop's three responses run side by side from the same tuned start. Neither is built, and the CI time stays on the pending list (`ci_time`).

## Runs with the crossings and jitter at every corner

The ring bench at the two crossings (about 900 CPU s) and the jitter estimate at typical and fast inside the model bench (about 190 CPU s each) were added to the run.

- `.ci/run` on a clean clone of 3f4219f was stopped in its faults check, after its spec check failed on `model_agreement` at fast with the stage-1 dummy of review V9, which was then taken out again (design review, V9).
- `.ci/run` on a clean clone of c0d8adf, with an empty HOME, took 42.5 minutes with exit 0. `signoff run` took 2,543 s, of which the spec check took 2,135 s and the faults 407 s, with 3 of 3 caught. The benches' CPU time added up to 12,976 s. The loop benches took 1,721, 1,899 and 1,821 CPU s and 1,124, 1,447 and 2,135 s of wall time at typical, slow and fast, for the same time points as the run on 4ca5623, where they took 4,357, 4,685 and 4,982 CPU s.

The same decks took less than half the CPU time of the run on 4ca5623. We have not measured why, and the machine that ran them need not be the one of the earlier runs. The 45 minutes are met once, with 2.5 minutes to spare, so `ci_time` stays on the pending list until the loop's critical path is shorter.

`.ci/run` on a clean clone of 7a89d2b, whose only changes from c0d8adf are the model's dicts in `tests/cases/`, notes and the wording of pending rows, took 36.4 minutes with exit 0. `signoff run` took 2,174 s, of which the spec check took 1,703 s and the faults 471 s (3 of 3 caught), and the benches' CPU time added up to 13,203 s. Every figure but the logic bench's, which runs on the new dicts, came out as on c0d8adf.

## Run with the starve reference that holds over temperature

`.ci/run` on a clean clone of e3f382f, with an empty HOME, took 43.0 minutes with exit 0. `signoff run` took 2,578 s, of which the spec check took 2,173 s and the faults 404 s, with 3 of 3 caught. The benches' CPU time added up to 14,479 s. The loop benches ran 48, 57 and 69 periods, because beta at M = 16 is now 0.1889, 0.1596 and 0.1360, and took 1,738, 1,804 and 2,565 CPU s and 2,172, 1,212 and 2,028 s of wall time at typical, slow and fast. The typical loop started late, behind the other two, so the fast loop's extra periods and the wait for a loop slot set the run's length. The model benches took 1,427, 1,286 and 1,362 CPU s. The 45 minutes held with 2 minutes to spare.

`.ci/run` on a clean clone of 22fadcc, which changes only documents, plots and pending text, took 45.0 minutes with exit 0 and printed the same figures. `signoff run` took 2,691 s, of which the spec check took 2,249 s and the faults 440 s (3 of 3 caught). The same decks took 17,587 CPU s, and the loops 2,367, 2,261 and 3,234 CPU s, a fifth to a third more than on e3f382f. We have not measured why. The run met the 45 minutes with no margin, so `ci_time` stays on the pending list.
