# Planted latch fault ended ring_iq without a figure at slow

The planted fault `tests/faults/latch_wrong_stage.patch` wires the latch_in_n input of ring stage 2 to p0 and must fail the `iq_error` row. In a CI run on the ring before the band bank's keepers it did at typical and fast, but at slow the faulted ring ran more than 3% off its code table's frequency. ring_iq then quit with exit 1 by its own 3% frequency check, before it printed quad_error_deg, and signoff counted the item as an error rather than a catch.

The frequency check stays, at 3%, but it is no longer an exit. ring_iq prints the larger of the two trimmed rings' errors against their targets as `frequency_error_pct`, judged by the project's row `ring_iq_frequency` (within ±3%), and prints quad_error_deg from the same run. A table that no longer fits the netlist, or a fault that moves the ring, now fails a row with a figure at every corner.

With the band bank with keepers and its regenerated table (commit c184a46), `signoff run signoff/joniq.toml --only faults` printed for the faulted copy:

| Corner | quad_error_deg | frequency_error_pct |
|---|---|---|
| typical | -11.52 | +1.66 |
| slow | -7.80 | +3.77 |
| fast | -15.38 | +1.12 |

`iq_error` failed at all three corners, and at slow `ring_iq_frequency` would fail as well. The same run's reference of the unpatched copy runs every row of the specification, the whole transistor loop included, and was stopped before it finished. The unpatched ring_iq on the same commit gives -2.50, -1.91 and -2.96 deg and frequency errors of +0.16, +0.21 and +0.22% (ring note).
