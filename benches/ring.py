#!/usr/bin/env python3
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joniq.measure import MeasurementError  # noqa: E402

BANDS = range(32)
VCTRL_LOW = 0.4
VCTRL_MID = 0.9
VCTRL_HIGH = 1.4
T_ENABLE = 0.5e-9
FIRST_EDGE = 2           # the first rising edge after the hold is left out
PERIODS = 4
STEPS_PER_CYCLE = 50
MARGIN = 1.2             # the next band may be this much slower than the last one measured

# Two lanes, each one ngspice process with one ring that runs a short transient for each code.
# Bands go from 0 (fastest) to 31, so the period just measured bounds the time step of the
# next code. The first period of a lane is a guess below any corner's fastest ring.
LANES = [
    ([(0, VCTRL_LOW), (0, VCTRL_MID), (0, VCTRL_HIGH), (1, VCTRL_LOW), (1, VCTRL_HIGH)], 1 / 1.4e9),
    ([(3, VCTRL_HIGH), (3, VCTRL_MID), (3, VCTRL_LOW), (2, VCTRL_HIGH), (2, VCTRL_LOW)], 1 / 2.0e9),
]
OUTPUTS = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]


def kit_tap(folder, netlist):
    """The kit's inv_2 tap buffer, unless the netlist already carries it."""
    path = folder / "kit_tap.spice"
    if ".subckt sky130_fd_sc_hd__inv_2 " in netlist.read_text().lower():
        path.write_text("* the netlist carries the tap buffer\n")
        return path
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = kit.read_text()
    start = text.find(".subckt sky130_fd_sc_hd__inv_2 ")
    if start < 0:
        fail(f"no sky130_fd_sc_hd__inv_2 in {kit}")
    path.write_text(text[start:text.index(".ends", start) + len(".ends")] + "\n")
    return path


def fail(message):
    print(f"ring bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing environment " + " ".join(missing))
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            fail(f"{name} names no file: {os.environ[name]}")
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]))


def deck(header, netlist, tap, vdd, codes, first_period):
    # codes: (range, band, vctrl, period) with period None where the last measured one serves
    lines = [
        "* ring tuning, one ring with its bias and real loads, a short transient for each code",
        f".include {header}",
        f".include {netlist}",
        f".include {tap}",
        "",
        "** supply, enable, codes",
        "vdd vdd 0 {vdd}",
        f"ven en 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 100e-12} {{vdd}})",
        "vctrl vctrl 0 0",
    ]
    lines += [f"vrange{bit} range{bit} 0 0" for bit in (1, 0)]
    lines += [f"vband{bit} band{bit} 0 0" for bit in (4, 3, 2, 1, 0)]
    lines += [
        "",
        "** sampling clock held low, so every sample_hold input shows its sampling capacitor",
        "vck clock 0 0",
        "rck clock ck_s 50",
        "",
        "** ring with its bias and loads",
        "xbias vdd 0 vdd vbn vbp vbn_ring vbn_pulse bias",
        "xring vdd 0 en vbn_ring vctrl range1 range0 band4 band3 band2 band1 band0 "
        + " ".join(OUTPUTS) + " inj_p inj_n ring",
    ]
    # The front end on stages 0 and 2 (its injector on stage 3, pulse low) and a dummy on 1 and 3,
    # as in the top level.
    lines.append("xfront vdd 0 ck_s 0 0 0 0 vbn p0 n0 p2 n2 held_p0 held_n0 held_p2 held_n2 p3 n3 frontend")
    lines.append("xdummy vdd 0 ck_s 0 0 0 0 vbn p1 n1 p3 n3 held_p1 held_n1 held_p3 held_n3 vdd vdd frontend")
    for name in OUTPUTS:
        lines.append(f"xtap_{name} {name} 0 0 vdd vdd tap_{name} sky130_fd_sc_hd__inv_2")
    lines += [
        "",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "save v(p0)",
        f"let period = {first_period:.6g}",
    ]
    edges = FIRST_EDGE + PERIODS
    for rng, band, vctrl, period in codes:
        lines.append("")
        lines += [f"alter vrange{bit} dc = {vdd if (rng >> bit) & 1 else 0}" for bit in (1, 0)]
        lines += [f"alter vband{bit} dc = {vdd if (band >> bit) & 1 else 0}" for bit in (4, 3, 2, 1, 0)]
        lines.append(f"alter vctrl dc = {vctrl}")
        if period is None:
            lines += [f"let step = period / {STEPS_PER_CYCLE}",
                      f"let stop = {T_ENABLE} + {(edges + 0.5) * MARGIN} * period"]
        else:
            lines += [f"let step = {period[0] / STEPS_PER_CYCLE:.6g}",
                      f"let stop = {T_ENABLE + (edges + 0.5) * period[1]:.6g}"]
        lines += [
            "tran $&step $&stop 0 $&step",
            "let t_first = -1",
            "let t_next = -1",
            "let t_last = -1",
            f"meas tran t_first when v(p0)={vdd / 2} rise={FIRST_EDGE} > /dev/null",
            f"meas tran t_next when v(p0)={vdd / 2} rise={FIRST_EDGE + 1} > /dev/null",
            f"meas tran t_last when v(p0)={vdd / 2} rise={edges} > /dev/null",
            f"echo \"{rng} {band} {vctrl} $&step $&t_first $&t_last\" >> edges.txt",
            "if t_last gt 0",
            f"  let period = (t_last - t_first) / {PERIODS}",
            "else",
            "  if t_next gt 0",
            "    let period = t_next - t_first",
            "  else",
            "    let period = 2 * period",
            "  end",
            "end",
        ]
    lines += ["", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, header, netlist, vdd, codes, first_period):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "edges.txt").unlink(missing_ok=True)
    tap = kit_tap(folder, netlist)
    (folder / "ring.sp").write_text(deck(header, netlist, tap, vdd, codes, first_period))
    with open(folder / "ring.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    # A failed measure is expected where a code runs slower than planned; it is run again.
    errors = [line for line in (folder / "ring.log").read_text(errors="replace").splitlines()
              if "error" in line.lower() and "measure" not in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}, see ring.log")
    if not (folder / "edges.txt").is_file():
        raise RuntimeError(f"no results in {folder}")
    measured, redo = {}, []
    for line in (folder / "edges.txt").read_text().splitlines():
        cells = line.split()
        if len(cells) != 6:
            raise RuntimeError(f"{folder}/edges.txt: cannot read {line!r}")
        rng, band, vctrl = int(cells[0]), int(cells[1]), float(cells[2])
        step, first, last = (float(cell) for cell in cells[3:])
        period = (last - first) / PERIODS
        if first > 0 and last > first and step <= period / STEPS_PER_CYCLE * (1 + 1e-6):
            measured[(rng, band, vctrl)] = 1e-6 / period
        else:
            redo.append((rng, band, vctrl))
    missing = [code[:3] for code in codes if code[:3] not in measured and code[:3] not in redo]
    if missing:
        raise RuntimeError(f"{folder}: no result for {missing}")
    return measured, redo


def lane(work, header, netlist, vdd, groups, first_period, name):
    codes = [(rng, band, vctrl, None) for rng, vctrl in groups for band in BANDS]
    measured, redo = run(work / name, header, netlist, vdd, codes, first_period)
    if not redo:
        return measured

    # Second pass, with the step of the group's fastest ring and room for its slowest.
    again = []
    for rng, band, vctrl in redo:
        group = [value for (r, b, v), value in measured.items() if r == rng and v == vctrl]
        fastest = 1.3 * max(group) * 1e6 if group else 1 / first_period
        slowest = 0.5 * min(group) * 1e6 if group else 0.1e9
        again.append((rng, band, vctrl, (1 / fastest, 1 / slowest)))
    more, still = run(work / (name + "_again"), header, netlist, vdd, again, first_period)
    if still:
        raise MeasurementError(f"no frequency for range, band, vctrl {still}")
    measured.update(more)
    return measured


def overlap_min(table):
    # Faster item first: each band against the next slower band of its range,
    # and each range against the next slower range, as spans of their own.
    overlaps = []
    for rng in range(4):
        order = sorted(BANDS, key=lambda band: -table[(rng, band, VCTRL_LOW)])
        for faster, slower in zip(order, order[1:]):
            bottom = table[(rng, faster, VCTRL_LOW)]
            top = table[(rng, slower, VCTRL_HIGH)]
            overlaps.append(100 * (top - bottom) / bottom)
    for rng in range(3):
        bottom = min(table[(rng + 1, band, VCTRL_LOW)] for band in BANDS)
        top = max(table[(rng, band, VCTRL_HIGH)] for band in BANDS)
        overlaps.append(100 * (top - bottom) / bottom)
    return min(overlaps)


def main():
    header, netlist, work, vdd = environment()
    work.mkdir(parents=True, exist_ok=True)

    # SIMULATE AND MEASURE
    table = {}
    with ThreadPoolExecutor(max_workers=len(LANES)) as pool:
        jobs = [pool.submit(lane, work, header, netlist, vdd, groups, first, f"lane{index}")
                for index, (groups, first) in enumerate(LANES)]
        for job in jobs:
            try:
                table.update(job.result())
            except (RuntimeError, MeasurementError) as error:
                fail(str(error))

    with open(work / "ring_table.csv", "w") as out:
        out.write("range,band,vctrl_v,frequency_mhz\n")
        for (rng, band, vctrl), value in sorted(table.items()):
            out.write(f"{rng},{band},{vctrl},{value:.2f}\n")

    # FIGURES
    print(f"f_low_mhz = {table[(0, 31, VCTRL_LOW)]:.1f}")
    print(f"f_high_mhz = {table[(3, 0, VCTRL_HIGH)]:.1f}")
    print(f"overlap_min_pct = {overlap_min(table):.2f}")
    print(f"centre_low_mhz = {table[(0, 31, VCTRL_MID)]:.1f}")
    print(f"centre_high_mhz = {table[(3, 0, VCTRL_MID)]:.1f}")


if __name__ == "__main__":
    main()
