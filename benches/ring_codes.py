#!/usr/bin/env python3
import argparse
import csv
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import ring  # noqa: E402
from joniq.measure import MeasurementError  # noqa: E402

TABLE = HERE / "ring_codes.csv"
LIMITS = HERE.parent / "signoff" / "joniq.limits.toml"
GENERATOR = "make ring-codes (benches/ring_codes.py)"
CORNERS = ("typical", "slow", "fast")
TARGETS_MHZ = (600, 650, 700, 750, 800)
HEADER = ["corner", "temp_c", "target_mhz", "range", "band", "vctrl_v"]

VCTRL_MID = 0.9
VCTRL_LIMITS = (0.4, 1.4)
RANGE_TRIAL_BAND = 27      # band bits at 11011 while the range bits are tried
TUNING_GAIN = 0.1          # first secant step, share of the frequency per volt
TUNING_RUNS = 6            # bound on the fine-control runs
TOLERANCE = 0.001          # of the target
SLOWEST = 0.6              # a trial below this share of the target may show too few cycles
FASTEST = 1.5
CYCLES = 3


# READER

class MissingCode(KeyError):
    def __str__(self):
        return self.args[0]


def own_temperature(corner, limits=LIMITS):
    """The corner's temperature in the locked limits file."""
    corners = {entry.get("name"): entry.get("temp") for entry in tomllib.loads(Path(limits).read_text())["corner"]}
    if corner not in corners:
        raise MissingCode(f"no corner {corner} in {limits}")
    return float(corners[corner])


def run_temperature(corner):
    """SIGNOFF_TEMP where signoff runs this corner, since a crossing moves it; else the corner's own."""
    if os.environ.get("SIGNOFF_CORNER") == corner and os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return own_temperature(corner)


def read_table(path=TABLE):
    """Rows of the code table by (corner, temperature, target_mhz)."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path}: the first line must be the comment that names the generator")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or list(rows[0].keys()) != HEADER:
        raise ValueError(f"{path}: the header must be {','.join(HEADER)}")
    table = {}
    for row in rows:
        if None in row or None in row.values():
            raise ValueError(f"{path}: a row of {len(HEADER)} cells expected, got {row}")
        key = (row["corner"], float(row["temp_c"]), int(row["target_mhz"]))
        if key in table:
            raise ValueError(f"{path}: two rows for {key}")
        range_code, band, vctrl = int(row["range"]), int(row["band"]), float(row["vctrl_v"])
        if not (0 <= range_code <= 3 and 0 <= band <= 31 and VCTRL_LIMITS[0] <= vctrl <= VCTRL_LIMITS[1]):
            raise ValueError(f"{path}: code out of range in {row}")
        table[key] = (range_code, band, vctrl)
    return table


def codes(corner, target_mhz, temp_c=None, path=TABLE):
    """(range, band, vctrl) that tune the ring to target_mhz at corner and temp_c, by default the run's."""
    temp_c = run_temperature(corner) if temp_c is None else float(temp_c)
    table = read_table(path)
    key = (corner, temp_c, int(target_mhz))
    if key in table:
        return table[key]
    if not any(row[:2] == key[:2] for row in table):
        raise MissingCode(f"no code for {corner} at {temp_c:g} C in {display(path)}")
    raise MissingCode(f"no {target_mhz} MHz code for {corner} at {temp_c:g} C in {display(path)}")


def display(path):
    path = Path(path).resolve()
    return path.relative_to(HERE.parent) if path.is_relative_to(HERE.parent) else path


# SEARCH

class Ring:
    """Frequency of ring_core with its bias at one code, from one short transient a code."""

    def __init__(self, work, header, netlist, vdd, target_hz):
        self.work = work
        self.header = header
        self.netlist = netlist
        self.kit = ring.kit_cells(netlist)
        self.vdd = vdd
        self.target = target_hz
        self.runs = 0

    def frequency(self, range_code, band, vctrl):
        """Hz, or None when fewer than CYCLES cycles fit, which only a ring below SLOWEST of the target shows."""
        self.runs += 1
        period = 1 / (SLOWEST * self.target)
        step = 1 / (FASTEST * self.target) / ring.STEPS_PER_CYCLE
        segments = [ring.Segment(range_code, band, vctrl, 0.0, ring.WARM_UP),
                    ring.Segment(range_code, band, vctrl, ring.WARM_UP, (CYCLES + 1) * period, 0.0, CYCLES)]
        try:
            measured = ring.simulate(self.work, f"run{self.runs}", self.header, self.netlist, self.kit,
                                     segments, step, self.vdd)
        except MeasurementError:
            return None
        return measured[(range_code, band, vctrl)]


def search(probe, target_hz):
    """The logic's search: range bits at band 27, then band bits from the most significant down,
    keeping the slowest band at or above the target at mid vctrl; then vctrl for the target."""
    range_code = 0
    for bit in (1, 0):
        trial = range_code | (1 << bit)
        frequency = probe.frequency(trial, RANGE_TRIAL_BAND, VCTRL_MID)
        if frequency is None or frequency <= target_hz:
            range_code = trial

    band, last = 0, None
    for bit in (4, 3, 2, 1, 0):
        trial = band | (1 << bit)
        frequency = probe.frequency(range_code, trial, VCTRL_MID)
        if frequency is not None and frequency >= target_hz:
            band, last = trial, frequency
    if last is None:
        last = probe.frequency(range_code, band, VCTRL_MID)
    if last is None:
        raise MeasurementError(f"range {range_code}, band {band} runs below {SLOWEST} of the target")

    # Secant on vctrl, bracketed by the fine-control limits.
    points = [(VCTRL_MID, last)]
    vctrl = VCTRL_MID + (target_hz - last) / (TUNING_GAIN * last)
    for _ in range(TUNING_RUNS):
        vctrl = min(max(vctrl, VCTRL_LIMITS[0]), VCTRL_LIMITS[1])
        frequency = probe.frequency(range_code, band, vctrl)
        if frequency is None:
            raise MeasurementError(f"no frequency at range {range_code}, band {band}, vctrl {vctrl:.4f}")
        points.append((vctrl, frequency))
        if abs(frequency / target_hz - 1) < TOLERANCE:
            return range_code, band, vctrl, frequency
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        vctrl = v1 + (target_hz - f1) * (v1 - v0) / (f1 - f0)
        if vctrl < VCTRL_LIMITS[0] and v1 == VCTRL_LIMITS[0] or vctrl > VCTRL_LIMITS[1] and v1 == VCTRL_LIMITS[1]:
            break
    raise MeasurementError(f"vctrl does not reach {target_hz / 1e6:.0f} MHz at range {range_code}, band {band}: "
                           + ", ".join(f"{v:.3f} V {f / 1e6:.1f} MHz" for v, f in points))


def corner_run():
    """One corner, as a signoff command bench: rows in $SIGNOFF_DIR/ring_codes.csv."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ring.BenchError("missing environment " + " ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    def tune(target):
        probe = Ring(work / f"target{target}", header, netlist, vdd, target * 1e6)
        return target, search(probe, target * 1e6), probe.runs

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(tune, TARGETS_MHZ))
    with open(work / "ring_codes.csv", "w") as out:
        out.write(",".join(HEADER) + "\n")
        for target, (range_code, band, vctrl, _), _ in results:
            out.write(f"{corner},{temp_c:g},{target},{range_code},{band},{vctrl:.4f}\n")
    for target, (range_code, band, vctrl, frequency), runs in results:
        print(f"range_{target} = {range_code}")
        print(f"band_{target} = {band}")
        print(f"vctrl_{target}_v = {vctrl:.4f}")
        print(f"frequency_{target}_mhz = {frequency / 1e6:.2f}")
        print(f"runs_{target} = {runs}")


# TABLE

def write(corner_files, table=TABLE):
    """The table from the search's rows: every corner at its own temperature, then any other points."""
    rows = []
    for path in corner_files:
        lines = Path(path).read_text().splitlines()
        if not lines or lines[0] != ",".join(HEADER):
            raise ValueError(f"{path}: not a corner's code rows")
        for line in lines[1:]:
            if line.strip():
                row = line.split(",")
                if len(row) != len(HEADER):
                    raise ValueError(f"{path}: {len(HEADER)} cells expected in {line!r}")
                row[1] = f"{float(row[1]):g}"
                rows.append(row)

    points = {}
    for row in rows:
        corner, temp_c, target = row[0], float(row[1]), int(row[2])
        if corner not in CORNERS:
            raise ValueError(f"no corner {corner} in {CORNERS}")
        if target in points.setdefault((corner, temp_c), set()):
            raise ValueError(f"two rows for {corner} at {temp_c:g} C and {target} MHz")
        points[(corner, temp_c)].add(target)
    own = {(corner, own_temperature(corner)) for corner in CORNERS}
    if not own <= set(points):
        raise ValueError(f"corners missing at their own temperature: {sorted(own - set(points))}")
    short = {point: sorted(set(TARGETS_MHZ) - targets) for point, targets in points.items()
             if targets != set(TARGETS_MHZ)}
    if short:
        raise ValueError(f"targets missing: {short}")

    order = list(dict.fromkeys((row[0], float(row[1])) for row in rows))
    rows.sort(key=lambda row: ((row[0], float(row[1])) not in own, CORNERS.index(row[0]),
                               order.index((row[0], float(row[1]))), int(row[2])))
    with open(table, "w") as out:
        out.write(f"# Generated by {GENERATOR}: the ring's code for each corner, temperature and target at "
                  "mid vctrl, then vctrl for the target\n")
        out.write(",".join(HEADER) + "\n")
        for row in rows:
            out.write(",".join(row) + "\n")
    read_table(table)


def main():
    parser = argparse.ArgumentParser(description="Ring codes for 600 to 800 MHz at each corner.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corner", help="search one corner, as a signoff command bench")
    merge = commands.add_parser("write", help="write the table from the rows of the corners and points")
    merge.add_argument("files", nargs="+")
    args = parser.parse_args()
    try:
        if args.command == "corner":
            corner_run()
        else:
            write(args.files)
    except (ring.BenchError, MeasurementError, MissingCode, ValueError) as error:
        print(f"ring codes: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
