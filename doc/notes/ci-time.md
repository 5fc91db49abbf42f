# Sign-off run time

A whole `signoff run` puts every bench run into one pool of eight workers, in the row order of the limits file, so the three loop benches and the three model benches start first. Each of those starts ngspice processes of its own: the loop bench its tuning runs and transient in one thread and its block runs (the injector at M = 16, the pump and comparator decks) in another, and the model bench three parts at once. With the ring benches beside them the machine ran about 17 ngspice processes on 8 cores.

## What went wrong

- On a clean clone of 3bbd130, the loop benches, the model bench at slow and fast and the ring bench at typical and slow ran past their time-outs.
- With the time-outs tripled (a85ec9d), the run passed but took 61 minutes, of which the spec check took 3,015 s and the faults 636 s. The benches' CPU time added up to 20,419 s.
- Sharing a core costs CPU time, not only wall time. In that run the model bench's injector runs at typical took 1,453 CPU s. On the idle machine eight copies of one injector kick run side by side took 48 to 57 s each against 54 s for one alone, so about 1,000 CPU s of the 1,453 was the runs themselves.
- The loop bench waited for its own injector run before its transient, because the injector's beta set the run's length. At slow it waited eight minutes.

## Fix

- Every ngspice process that a project bench starts holds a slot while it runs (`joniq/slots.py`): a lock file in a folder that every bench on the machine shares (`$TMPDIR/joniq-slots`, or `JONIQ_SLOTS`). There is one slot a core (`JONIQ_CORES` overrides the count). Three slots are kept for the loop chains, the tuning runs and transient of each corner's loop bench, which hold one from the first tuning run to the end of the transient. Other runs take the remaining five first and a loop slot only while no loop holds it. The lock is `flock`, which the kernel drops when its process ends.
- The loop bench takes the run's length from its beta table and starts its transient as soon as its tuning ends. The injector, pump and comparator runs go beside it.
- The injector's four kick runs (late and early at each crossing of I) run side by side once the zero search ends, and the model bench starts all its parts at once. Both wait for slots, so in the main phase this only fills free cores, and in the faults phase, where the model bench at typical runs almost alone, it shortens that run.
- Signoff runs its own decks (ring_iq and its 30 mismatch samples) outside the slots, so the machine can still run a few processes more than it has cores once those start.

The figures of every bench are unchanged by this, because each ngspice run is the same deck whatever runs beside it.
