#!/usr/bin/env python3
"""PNG plots for the datasheet: the lock transient and the ring's tuning curves.

    python3 benches/plots.py lock RUN_FOLDER OUT.png       (a loop bench folder with loop.dat)
    python3 benches/plots.py tuning ring_table.csv OUT.png  (written by the ring bench)
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop


def lock_plot(folder, output, multiplier=loop.MULTIPLIER):
    """Error at each sampling instant of the loop, taken as the loop bench takes it, and v_ctrl."""
    columns, reference, errors, _, _ = loop.analyse(Path(folder) / "loop.dat")
    time = columns["time"]
    edges = reference
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(edges * 1e6, errors, ".-", markersize=3)
    top.axhspan(-0.05, 0.05, color="0.9")
    top.set_ylabel("phase error (UI)")
    top.set_title(f"Whole loop on transistors, M = {multiplier}, typical (schematic)")
    bottom.plot(time * 1e6, columns["v(vctrl)"])
    bottom.set_ylabel("v_ctrl (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, color="0.8")
    figure.tight_layout()
    figure.savefig(output)


def tuning_plot(table, output):
    """Each band's span from the lowest to the highest v_ctrl of the ring bench's table."""
    data = numpy.genfromtxt(table, delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    low, high = data["vctrl_v"].min(), data["vctrl_v"].max()
    for range_code in sorted(set(data["range"].astype(int))):
        rows = data[data["range"].astype(int) == range_code]
        bands = numpy.array(sorted(set(rows["band"].astype(int))))
        bottom = [rows[(rows["band"] == band) & (rows["vctrl_v"] == low)]["frequency_mhz"][0] for band in bands]
        top = [rows[(rows["band"] == band) & (rows["vctrl_v"] == high)]["frequency_mhz"][0] for band in bands]
        axis.fill_between(bands, bottom, top, alpha=0.4, label=f"range {range_code}")
    axis.axhline(600, color="k", linewidth=0.8)
    axis.axhline(800, color="k", linewidth=0.8)
    axis.set_xlabel("band code")
    axis.set_ylabel(f"frequency (MHz), v_ctrl {low:g} to {high:g} V")
    axis.set_title("Ring tuning at typical (schematic)")
    axis.legend()
    axis.grid(True, color="0.8")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    kind, source, output = sys.argv[1:4]
    {"lock": lock_plot, "tuning": tuning_plot}[kind](source, output)
