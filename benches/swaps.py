#!/usr/bin/env python3
"""Loop at typical, first on behavioural blocks, then with the transistor cells swapped in one at a time.

Usage: python3 benches/swaps.py RUN_FOLDER  (after make netlist rtl)
"""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopdeck
from joniq import measure

ORDER = ["bias", "out_buffer", "prescaler", "detector", "pulse_gen", "frontend", "ring"]
MULTIPLIER = 16
PERIODS = 60
PRESET = loopdeck.Codes(range_code=2, band=12, beta=3)
SAVES = ["v(xjoniq.p0)", "v(xjoniq.n0)", "v(ck_s)", "v(vctrl)", "v(pd_up)", "v(pd_dn)", "i(vdd)"]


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
    library = folder / f"cells_{label}.spice"
    library.write_text(loopdeck.cell_library(corner.netlist.read_text(), behavioural))
    codes, frequency, gain = loopdeck.tune(corner, library, MULTIPLIER * loopdeck.F_REF, PRESET,
                                          folder / f"tune_{label}", log=lambda text: None)
    edges = [5e-9 + index * loopdeck.T_REF for index in range(PERIODS)]
    stimulus = loopdeck.Stimulus(edges, codes, edges[-1] + 0.9 * loopdeck.T_REF, saves=SAVES)
    wave, log = loopdeck.run_ngspice(loopdeck.loop_deck(corner, library, stimulus), folder, f"loop_{label}")
    columns = loopdeck.read_columns(wave)
    time = columns["time"]
    differential = columns["v(xjoniq.p0)"] - columns["v(xjoniq.n0)"]
    sampling = measure.crossings(time, columns["v(ck_s)"], corner.vdd / 2, "rise")
    errors = measure.phase_errors(measure.crossings(time, differential, 0.0, "both"), sampling, MULTIPLIER)
    counts = measure.cycles_per_period(measure.crossings(time, differential, 0.0, "rise"), sampling)
    errors = numpy.asarray(errors[:len(counts)])
    lock = measure.lock(counts, errors, MULTIPLIER)
    vctrl = numpy.interp(sampling[-1], time, columns["v(vctrl)"])
    return (f"| {label} | {codes.band} | {codes.vctrl:.4f} | {frequency / 1e6:.2f} | {gain / 1e6:.0f} | {lock} "
            f"| {numpy.mean(errors[-10:]):+.4f} | {numpy.ptp(errors[-10:]):.4f} | {vctrl:.4f} |")


def main():
    folder = Path(sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = loopdeck.Corner("typical", 1.8, header(folder), netlist(folder), folder)
    print("| transistor cells | band | preset v_ctrl (V) | free-running (MHz) | gain (MHz/V) | lock "
          "| mean error, last 10 (UI) | spread (UI) | final v_ctrl (V) |")
    print("|---|---|---|---|---|---|---|---|---|")
    behavioural = list(ORDER)
    print(run(folder, corner, behavioural, "none"), flush=True)
    for cell in ORDER:
        behavioural.remove(cell)
        label = "+" + cell
        try:
            print(run(folder, corner, behavioural, label), flush=True)
        except (loopdeck.SimulationError, measure.MeasurementError) as error:
            print(f"| {label} | failed: {str(error)[:160]} |||||||", flush=True)


if __name__ == "__main__":
    main()
