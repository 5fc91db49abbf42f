#!/usr/bin/env python3

import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop
import loopdeck
from joniq import measure

SETTLE_STOP = 400e-9
SETTLE_WINDOW = 20e-9
STEP_STOP = 70e-9
STEP_WINDOW = (40e-9, 70e-9)
# Largest step in ring cycles, and the spur periods' breakpoints (one every T/120, every step below T/200)
STEP_RUNS = [("t50", 50, None), ("t100", 100, None), ("t200", 200, None), ("bp120", 50, loop.SPUR_BREAKPOINTS)]


def note(text):
    print(text, file=sys.stderr, flush=True)


def ring_run(corner, library, codes, name, tstop, steps, breakpoints=None):
    """Rising crossings of I and the run's cost."""
    plan = loop.Plan(0, [], 0)
    fine = [(5e-9, tstop, loop.UI / breakpoints)] if breakpoints else []
    stimulus = loop.stimulus(plan, codes, [], tstop, [loop.RING_P, loop.RING_N], loop.UI / steps, fine=fine)
    deck = loopdeck.loop_deck(corner, library, stimulus, title="JONIQ ring in the loop deck, reference held")
    wave, log = loopdeck.run_ngspice(deck, corner.workdir, name)
    columns = loopdeck.read_columns(wave, [loop.RING_P, loop.RING_N])
    edges = measure.crossings(columns["time"], columns[loop.RING_P] - columns[loop.RING_N], 0.0, "rise")
    return edges, loopdeck.simulation_cost(log)


def window_frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 6:
        raise loopdeck.SimulationError(f"{inside.size} rising crossings from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return measure.frequency(inside)


def main():
    corner = loopdeck.Corner.from_environment()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    library = corner.workdir / "cells_loop.spice"
    library.write_text(loopdeck.cell_library(corner.netlist.read_text()))
    range_code, band, vctrl = loopdeck.starting_codes(corner.name)
    codes = loopdeck.Codes(range_code, band, loop.BETA_CODE, vctrl)
    steps = loop.STEPS_PER_CYCLE
    note(f"range {range_code}, band {band}, v_ctrl {vctrl:.4f} V")

    # AFTER EN_RING
    edges, (points, seconds) = ring_run(corner, library, codes, "settle", SETTLE_STOP, steps)
    starts = numpy.arange(20e-9, SETTLE_STOP - SETTLE_WINDOW / 2, SETTLE_WINDOW)
    frequencies = [window_frequency(edges, start, start + SETTLE_WINDOW) for start in starts]
    for start, frequency in zip(starts, frequencies):
        note(f"{start * 1e9:5.0f} to {(start + SETTLE_WINDOW) * 1e9:5.0f} ns: {frequency / 1e6:.3f} MHz")
    last = frequencies[-1]
    settled = [start for start, frequency in zip(starts, frequencies) if abs(frequency - last) >= 0.1e6]
    print(f"settle_steps_per_cycle = {steps}")
    print(f"settle_points = {points}")
    for start, frequency in zip(starts, frequencies):
        if round(start * 1e9) in (20, 40, 80, 100, 200, 300, 380):
            print(f"free_mhz_{round(start * 1e9)}ns = {frequency / 1e6:.3f}")
    print(f"drift_last_100ns_mhz = {(frequencies[-1] - frequencies[-6]) / 1e6:.3f}")
    # From here on every window is within 0.1 MHz of the last one; a ring still drifting reads near the end.
    print(f"settled_from_ns = {(settled[-1] + SETTLE_WINDOW) * 1e9 if settled else starts[0] * 1e9:.0f}")

    # LARGEST STEP
    for name, steps, breakpoints in STEP_RUNS:
        edges, (points, seconds) = ring_run(corner, library, codes, f"step_{name}", STEP_STOP, steps, breakpoints)
        frequency = window_frequency(edges, *STEP_WINDOW)
        cycles = STEP_STOP * frequency
        note(f"{name}: {frequency / 1e6:.3f} MHz from {STEP_WINDOW[0] * 1e9:.0f} to {STEP_WINDOW[1] * 1e9:.0f} ns, "
             f"{points / cycles:.0f} points a cycle, {seconds:.0f} s of analysis")
        print(f"free_mhz_{name} = {frequency / 1e6:.3f}")
        print(f"points_per_cycle_{name} = {points / cycles:.1f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sim_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loopdeck.SimulationError, measure.MeasurementError, KeyError) as error:
        print(f"loop_steps bench failed: {error}", file=sys.stderr)
        sys.exit(1)
