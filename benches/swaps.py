#!/usr/bin/env python3
"""Loop at typical, first on behavioural blocks, then with the transistor cells swapped in one at a time.

Each run is the loop bench's short run at typical, judged by the loop bench's own analysis.
Usage: python3 benches/swaps.py RUN_FOLDER  (after make netlist rtl)
"""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop
import loopdeck
from joniq import measure

ORDER = ["bias", "out_buffer", "prescaler", "detector", "pulse_gen", "frontend", "ring"]
PRESET = loopdeck.Codes(range_code=2, band=12, beta=loop.BETA_CODE)


def header(folder):
    path = folder / "header_typical.spice"
    path.write_text("* typical\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"
                    f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                    ".temp 27\n.param vdd=1.8\n")
    return path


def netlist(folder):
    path = folder / "cells.spice"
    texts = []
    for cell in loopdeck.CELLS:
        source = loopdeck.ROOT / "build" / "netlist" / f"{cell}.spice"
        if not source.exists():
            raise loopdeck.SimulationError(f"{source} is missing; run make netlist")
        texts.append(source.read_text())
    path.write_text("\n".join(texts))
    return path


def run(folder, corner, behavioural, label):
    workdir = folder / label
    library = folder / f"cells_{label}.spice"
    library.write_text(loopdeck.cell_library(corner.netlist.read_text(), behavioural))

    def note(text):
        print(f"{label}: {text}", file=sys.stderr, flush=True)

    # Behavioural blocks have no unique operating point, so those runs start from rest.
    from_rest = bool(behavioural)
    codes, frequency, gain = loopdeck.tune(corner, library, loop.TARGET, PRESET, workdir / "tune", log=note,
                                          from_rest=from_rest)
    plan = loop.short_plan("typical")
    plan.from_rest = from_rest
    record, cost = loop.run_whole(corner, library, codes, plan, workdir, note)
    figures, faults = loop.judge(record, plan, corner.vdd)
    last = record.errors[-loop.LOCK_PERIODS:]
    settle = f"{figures['settle_ns']:.1f}" if "settle_ns" in figures else ""
    return (f"| {label} | {codes.band} | {codes.vctrl:.4f} | {frequency / 1e6:.2f} | {gain / 1e6:.0f} "
            f"| {figures['lock']} | {record.errors[0]:+.4f} | {settle} | {numpy.mean(last):+.4f} "
            f"| {numpy.ptp(last):.4f} | {cost['loop_cpu_s']:.0f} | {'; '.join(faults[:2])} |")


def main():
    folder = Path(sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = loopdeck.Corner("typical", 1.8, header(folder), netlist(folder), folder)
    print("| transistor cells | band | preset v_ctrl (V) | free-running (MHz) | gain (MHz/V) | lock | first error (UI) "
          "| settle (ns) | mean error, last 10 (UI) | spread (UI) | loop CPU (s) | faults |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    behavioural = list(ORDER)
    failures = 0
    for cell in [None] + ORDER:
        if cell:
            behavioural.remove(cell)
        label = "+" + cell if cell else "none"
        try:
            print(run(folder, corner, list(behavioural), label), flush=True)
        except (loopdeck.SimulationError, measure.MeasurementError) as error:
            failures += 1
            print(f"| {label} | failed: {str(error)[:160]} |||||||||||", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
