#!/usr/bin/env python3
import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import ring  # noqa: E402
from joniq.measure import MeasurementError  # noqa: E402

TABLE = HERE / "ring_codes.csv"
PARAMETERS = HERE / "ring_codes.spice"
GENERATOR = "make ring-codes (benches/ring_codes.py)"
CORNERS = ("typical", "slow", "fast")
TARGETS_MHZ = (600, 650, 700, 750, 800)
HEADER = ["corner", "target_mhz", "range", "band", "vctrl_v"]

VCTRL_MID = 0.9
VCTRL_LIMITS = (0.4, 1.4)
RANGE_TRIAL_BAND = 20      # band bits at 10100 while the range bits are tried
TUNING_GAIN = 0.1          # first secant step, share of the frequency per volt
TUNING_RUNS = 6            # bound on the fine-control runs
TOLERANCE = 0.001          # of the target
SLOWEST = 0.6              # a trial below this share of the target may show too few cycles
FASTEST = 1.5
CYCLES = 3


# READER

def read_table(path=TABLE):
    """Rows of the code table by (corner, target_mhz)."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path}: the first line must be the comment that names the generator")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or list(rows[0].keys()) != HEADER:
        raise ValueError(f"{path}: the header must be {','.join(HEADER)}")
    table = {}
    for row in rows:
        key = (row["corner"], int(row["target_mhz"]))
        if key in table:
            raise ValueError(f"{path}: two rows for {key}")
        range_code, band, vctrl = int(row["range"]), int(row["band"]), float(row["vctrl_v"])
        if not (0 <= range_code <= 3 and 0 <= band <= 31 and VCTRL_LIMITS[0] <= vctrl <= VCTRL_LIMITS[1]):
            raise ValueError(f"{path}: code out of range in {row}")
        table[key] = (range_code, band, vctrl)
    return table


def codes(corner, target_mhz, path=TABLE):
    """(range, band, vctrl) that tune the ring to target_mhz at corner."""
    table = read_table(path)
    key = (corner, int(target_mhz))
    if key not in table:
        raise KeyError(f"no ring code for {target_mhz} MHz at corner {corner} in {path}")
    return table[key]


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
    """The logic's search: range bits at band 20, then band bits from the most significant down,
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
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ring.BenchError("missing environment " + " ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]

    def tune(target):
        probe = Ring(work / f"target{target}", header, netlist, vdd, target * 1e6)
        return target, search(probe, target * 1e6), probe.runs

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(tune, TARGETS_MHZ))
    with open(work / "ring_codes.csv", "w") as out:
        out.write(",".join(HEADER) + "\n")
        for target, (range_code, band, vctrl, _), _ in results:
            out.write(f"{corner},{target},{range_code},{band},{vctrl:.4f}\n")
    for target, (range_code, band, vctrl, frequency), runs in results:
        print(f"range_{target} = {range_code}")
        print(f"band_{target} = {band}")
        print(f"vctrl_{target}_v = {vctrl:.4f}")
        print(f"frequency_{target}_mhz = {frequency / 1e6:.2f}")
        print(f"runs_{target} = {runs}")


# TABLE AND PARAMETERS

def write(corner_files):
    rows = []
    for path in corner_files:
        lines = Path(path).read_text().splitlines()
        if not lines or lines[0] != ",".join(HEADER):
            raise ValueError(f"{path}: not a corner's code rows")
        rows += [line.split(",") for line in lines[1:] if line.strip()]
    found = {(row[0], int(row[1])) for row in rows}
    wanted = {(corner, target) for corner in CORNERS for target in TARGETS_MHZ}
    if found != wanted:
        raise ValueError(f"rows missing: {sorted(wanted - found)}, rows extra: {sorted(found - wanted)}")
    rows.sort(key=lambda row: (CORNERS.index(row[0]), int(row[1])))

    with open(TABLE, "w") as out:
        out.write(f"# Generated by {GENERATOR}: the ring's code for each corner and target at mid vctrl, "
                  "then vctrl for the target\n")
        out.write(",".join(HEADER) + "\n")
        for row in rows:
            out.write(",".join(row) + "\n")

    # The same rows as parameters for the decks, which cannot read a table: bits of each code and vctrl.
    lines = [f"* Generated by {GENERATOR} from the same search as benches/ring_codes.csv"]
    for corner, target, range_code, band, vctrl in rows:
        prefix = f"{corner}_{target}"
        bits = [f"{prefix}_r{bit}={(int(range_code) >> bit) & 1}" for bit in (1, 0)]
        bits += [f"{prefix}_b{bit}={(int(band) >> bit) & 1}" for bit in (4, 3, 2, 1, 0)]
        lines.append(".param " + " ".join(bits) + f" {prefix}_vctrl={vctrl}")
    PARAMETERS.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Ring codes for 600 to 800 MHz at each corner.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corner", help="search one corner, as a signoff command bench")
    merge = commands.add_parser("write", help="write the table and the deck parameters from the corners' rows")
    merge.add_argument("files", nargs="+")
    args = parser.parse_args()
    try:
        if args.command == "corner":
            corner_run()
        else:
            write(args.files)
    except (ring.BenchError, MeasurementError, ValueError) as error:
        print(f"ring codes: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
