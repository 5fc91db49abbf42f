#!/usr/bin/env python3
"""PNG plots for the datasheet: the lock transient and the ring's tuning curves.

    python3 benches/plots.py lock RUN_FOLDER CORNER OUT.png
        a loop bench folder with loop.sp and loop.dat
    python3 benches/plots.py tuning TYPICAL.csv SLOW.csv OUT.png [CODES.csv]
        ring bench tables (ring_table.csv) and, where it exists, the ring code table
    python3 benches/plots.py cold-start MEASURED.json M RUN_FOLDER OUT.png
        joniq_ctrl against the model from reset release, with the measured dict of one corner
    python3 benches/plots.py temperature RUN_FOLDER OUT.png
        ring_temperature runs (folders CORNER_temp_T) at the 800 MHz code of each corner
"""

import csv
import json
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop
import loopdeck
import ring_codes
from joniq import measure

SIZE = (6.4, 4.4)
DPI = 90


def supply(deck):
    match = re.search(r"^vdd vdd 0 dc (\S+)", deck.read_text(), flags=re.M)
    if not match:
        raise SystemExit(f"{deck}: no supply source")
    return float(match.group(1))


def lock_plot(folder, corner, output):
    """Error at each sampling instant and v_ctrl, with the steps, the lock windows and the +-0.05 UI band."""
    folder = Path(folder)
    record = loop.analyse(folder / "loop.dat", supply(folder / "loop.sp"))
    periods = record.errors.size - 1
    plan = loop.long_plan() if periods == loop.long_plan().periods else loop.short_plan(corner)
    if periods != plan.periods:
        raise SystemExit(f"{folder}: {periods} periods, neither the short nor the long run")
    window_ends = [index for index, _ in plan.steps] + [record.errors.size]
    locked = measure.lock(record.counts, record.errors, loop.MULTIPLIER, plan.counted_from, window_ends,
                          loop.LOCK_PERIODS)
    sampling = record.sampling * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.axhspan(-0.05, 0.05, color="0.92", label="±0.05 UI")
    for end in [index for index, _ in plan.steps] + [record.errors.size]:
        top.axvspan(sampling[end - loop.LOCK_PERIODS], sampling[end - 1], color="tab:green", alpha=0.12,
                    label="lock windows" if end == plan.steps[0][0] else None)
    top.plot(sampling, record.errors, ".-", markersize=3, color="tab:blue")
    for index, size in plan.steps:
        for axis in (top, bottom):
            axis.axvline(sampling[index], color="tab:red", linewidth=0.8)
        top.annotate(f"reference {size:+.2f} UI", (sampling[index], 0.06), color="tab:red", fontsize=8,
                     xytext=(3, 0), textcoords="offset points")
    if plan.short_start:
        mode = "PD mode, N = 16 from the first edge"
    else:
        pd_start = sampling[loop.LONG_PD_MODE_PERIODS]
        fast_end = sampling[loop.LONG_PD_MODE_PERIODS + loop.LONG_FAST_PERIODS]
        for axis in (top, bottom):
            axis.axvspan(pd_start, fast_end, color="tab:orange", alpha=0.1)
        mode = "PD mode after 16 periods, N = 1 for 25 periods (orange), then 16"
    limit = max(0.1, 1.1 * numpy.max(numpy.abs(record.errors)))
    top.set_ylim(-limit, limit)
    top.set_ylabel("phase error (UI)")
    top.set_title(f"Whole loop on transistors, M = {loop.MULTIPLIER}, {corner} (schematic), lock {locked}",
                  fontsize=10)
    top.text(0.01, 0.92, mode, transform=top.transAxes, fontsize=8)
    top.legend(loc="lower right", fontsize=7)
    # v_ctrl at each sampling instant, where the ring's kicks on it have settled
    held_vctrl = numpy.interp(record.sampling, record.columns["time"], record.columns["v(vctrl)"])
    bottom.plot(sampling, held_vctrl * 1e3, ".-", markersize=3)
    bottom.set_ylabel("v_ctrl at sampling (mV)")
    bottom.ticklabel_format(axis="y", useOffset=False)
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, color="0.85", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(output)


def read_table(path):
    data = numpy.genfromtxt(path, delimiter=",", names=True)
    for column in ("range", "band", "vctrl_v", "frequency_mhz"):
        if column not in data.dtype.names:
            raise SystemExit(f"{path}: no column {column}")
    return data


def chosen_codes(corner, codes_file):
    """(range, band, target MHz) chosen at a corner's own temperature, from the code table or else the
    800 MHz preset."""
    if codes_file:
        own = ring_codes.own_temperature(corner)
        return [(range_code, band, float(target))
                for (name, temp_c, target), (range_code, band, _) in ring_codes.read_table(codes_file).items()
                if name == corner and temp_c == own]
    range_code, band, _ = loopdeck.starting_codes(corner)
    return [(range_code, band, 800.0)]


def tuning_panel(axis, data, corner, codes):
    low, high = data["vctrl_v"].min(), data["vctrl_v"].max()
    for range_code in sorted(set(data["range"].astype(int))):
        rows = data[data["range"].astype(int) == range_code]
        bands = numpy.array(sorted(set(rows["band"].astype(int))))
        bottom = [rows[(rows["band"] == band) & (rows["vctrl_v"] == low)]["frequency_mhz"][0] for band in bands]
        top = [rows[(rows["band"] == band) & (rows["vctrl_v"] == high)]["frequency_mhz"][0] for band in bands]
        axis.fill_between(bands, bottom, top, alpha=0.4, label=f"range {range_code}")
    for level in (600, 800):
        axis.axhline(level, color="k", linewidth=0.8)
        axis.annotate(f"{level} MHz", (1, level), xycoords=("axes fraction", "data"), fontsize=7,
                      ha="right", va="bottom")
    for range_code, band, target in codes:
        axis.plot(band, target, "k*", markersize=7)
        axis.annotate(f"r{range_code} b{band}", (band, target), fontsize=7, xytext=(4, 3),
                      textcoords="offset points")
    axis.set_title(f"{corner} (schematic)", fontsize=10)
    axis.set_xlabel("band code")
    axis.grid(True, color="0.85", linewidth=0.5)
    return low, high


def tuning_plot(typical, slow, output, codes_file=None):
    """Each band's span from the lowest to the highest v_ctrl of the ring bench, typical beside slow."""
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE, dpi=DPI)
    for axis, (corner, table) in zip(axes, (("typical", typical), ("slow", slow))):
        low, high = tuning_panel(axis, read_table(table), corner, chosen_codes(corner, codes_file))
    axes[0].set_ylabel(f"ring frequency (MHz), v_ctrl {low:g} to {high:g} V")
    axes[0].legend(fontsize=7, loc="upper right")
    figure.suptitle("Ring tuning; stars mark the chosen codes", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


TEMPERATURE_FOLDER = re.compile(r"^(typical|slow|fast)_temp_(-?[\d.]+)$")


def temperature_points(folder):
    """f_code_mhz of each ring_temperature run by corner, sorted by temperature."""
    points = {}
    for run in sorted(Path(folder).iterdir()):
        match = TEMPERATURE_FOLDER.match(run.name)
        if not match:
            continue
        log = run / "command.log"
        found = re.search(r"^f_code_mhz = (\S+)$", log.read_text(), flags=re.M) if log.exists() else None
        if not found:
            raise SystemExit(f"{run}: no f_code_mhz in command.log")
        points.setdefault(match.group(1), []).append((float(match.group(2)), float(found.group(1))))
    missing = [corner for corner in ring_codes.CORNERS if len(points.get(corner, [])) < 2]
    if missing:
        raise SystemExit(f"{folder}: fewer than two temperatures at {', '.join(missing)}")
    return {corner: sorted(values) for corner, values in points.items()}


def temperature_plot(folder, output):
    """The ring at each corner's own 800 MHz code against temperature, with the 5 % band around 800 MHz."""
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.axhspan(760, 840, color="0.92", label="800 MHz ± 5 %")
    for corner, values in temperature_points(folder).items():
        temps, frequencies = zip(*values)
        axis.plot(temps, frequencies, "o-", label=f"{corner}, code of {ring_codes.own_temperature(corner):g} C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title("Ring at its 800 MHz code over temperature (schematic, ring_temperature)", fontsize=10)
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


COLD_START_PERIODS = 600


def cold_start_plot(measured, multiplier, folder, output):
    """Frequency error, v_ctrl and band of the model's cold start under joniq_ctrl, with the sequence marked."""
    from joniq import cosim, model
    measured = json.loads(Path(measured).read_text())
    multiplier = int(multiplier)
    parameters = model.Parameters.fit(measured)
    result = cosim.cold_start(parameters, multiplier, folder, max_periods=COLD_START_PERIODS)
    with open(result["trace"], newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row["offset_mhz"] != ""]
    if not rows:
        raise SystemExit(f"{result['trace']}: the ring never ran")
    time = numpy.array([float(row["time_us"]) for row in rows])
    offset = numpy.array([float(row["offset_mhz"]) for row in rows])
    vctrl = numpy.array([float(row["vctrl"]) for row in rows])
    band = numpy.array([int(row["band"]) for row in rows])
    ring_range = numpy.array([int(row["ring_range"]) for row in rows])
    search = numpy.array([int(row["pump_rst"]) == 1 and int(row["mode_fd"]) == 1 for row in rows])
    pd_mode = numpy.array([int(row["mode_fd"]) == 0 for row in rows])
    fd_mode = ~search & ~pd_mode
    locked = numpy.array([int(row["lock"]) == 1 for row in rows])
    end_of_search = time[numpy.flatnonzero(search)[-1]] if search.any() else time[0]

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                                 gridspec_kw={"height_ratios": [3, 2, 2]})
    for axis in (top, middle, bottom):
        axis.axvspan(time[0], end_of_search, color="0.9", label="search" if axis is top else None)
        axis.fill_between(time, 0, 1, where=fd_mode & (time > end_of_search), transform=axis.get_xaxis_transform(),
                          color="tab:blue", alpha=0.08, linewidth=0, label="FD mode" if axis is top else None)
        axis.fill_between(time, 0, 1, where=pd_mode, transform=axis.get_xaxis_transform(), color="tab:orange",
                          alpha=0.2, linewidth=0, label="PD mode" if axis is top else None)
        axis.fill_between(time, 0, 1, where=locked, transform=axis.get_xaxis_transform(), color="tab:green",
                          alpha=0.3, linewidth=0, label="lock" if axis is top else None)
        axis.grid(True, color="0.85", linewidth=0.5)
    top.plot(time, offset, color="tab:blue", linewidth=0.8)
    top.set_ylim(-30, 30)
    top.set_ylabel("ring less M f_ref (MHz)", fontsize=8)
    lock_words = f"lock at {result['lock_time_us']:.2f} us" if result["locked"] else "no lock"
    top.set_title(f"Cold start under joniq_ctrl, model, M = {multiplier}, {measured['corner']}: {lock_words}",
                  fontsize=10)
    top.legend(loc="upper right", fontsize=7)
    middle.plot(time, vctrl, color="tab:purple", linewidth=0.8)
    middle.set_ylabel("v_ctrl (V)", fontsize=8)
    bottom.step(time, band, where="post", color="tab:red", linewidth=0.8, label="band")
    bottom.step(time, ring_range * 8, where="post", color="tab:gray", linewidth=0.8, label="range x 8")
    bottom.set_ylabel("code", fontsize=8)
    bottom.legend(loc="upper right", fontsize=7)
    bottom.set_xlabel("time from reset release (us)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"{output}: {lock_words}, trace {result['trace']}")


if __name__ == "__main__":
    if len(sys.argv) >= 5 and sys.argv[1] == "lock":
        lock_plot(*sys.argv[2:5])
    elif len(sys.argv) in (5, 6) and sys.argv[1] == "tuning":
        tuning_plot(*sys.argv[2:])
    elif len(sys.argv) == 6 and sys.argv[1] == "cold-start":
        cold_start_plot(*sys.argv[2:])
    elif len(sys.argv) == 4 and sys.argv[1] == "temperature":
        temperature_plot(*sys.argv[2:])
    else:
        raise SystemExit(__doc__)
