#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from joniq import slots  # noqa: E402
from joniq.measure import MeasurementError, band_overlap_pct, crossings, read_wrdata  # noqa: E402

TOP = ROOT / "design" / "joniq.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

RANGES = range(4)
BANDS = range(32)
VCTRL_LOW = 0.4
VCTRL_HIGH = 1.4
T_ENABLE = 0.5e-9
EDGE = 100e-12
STEPS_PER_CYCLE = 50

# vbn_ring takes about 15 ns to recover from the kick of the ring's start, so every run warms up first.
WARM_UP = 16e-9
PROBE_SEGMENT = 9e-9       # a cycle in its last two thirds down to 170 MHz
PROBE_TRIES = 3            # 9, 18 and 36 ns segments, down to 42 MHz
PROBE_STEP = 25e-12
# Bands are visited in Gray code, so one bit changes at a time. A bit that opens leaves its MIMs on a
# floating node that takes about two cycles to pump up to its working level.
SETTLE_CLOSE_CYCLES = 1
SETTLE_OPEN_CYCLES = 2
JUMP_CYCLES = 3            # after the fine control jumps from one end to the other
MEASURE_CYCLES = 2
MARGIN = 1.1               # room for a period longer than the estimate


class BenchError(RuntimeError):
    pass


class TooFewCrossings(MeasurementError):
    pass


# DECK

def kit_cells(netlist):
    """The kit's inv_2 tap buffer, which ring_core uses, unless the netlist already carries it."""
    if ".subckt sky130_fd_sc_hd__inv_2 " in netlist.read_text().lower():
        return ""
    text = KIT_CELLS.read_text()
    start = text.find(".subckt sky130_fd_sc_hd__inv_2 ")
    if start < 0:
        raise BenchError(f"no sky130_fd_sc_hd__inv_2 in {KIT_CELLS}")
    return text[start:text.index(".ends", start) + len(".ends")] + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def code_sources(segments, vdd, stop):
    """PWL sources that hold each segment's range, band and vctrl, with 100 ps edges between segments."""
    signals = {"vctrl": lambda segment: segment.vctrl}
    for bit in (1, 0):
        signals[f"range{bit}"] = lambda segment, bit=bit: vdd * ((segment.range_code >> bit) & 1)
    for bit in (4, 3, 2, 1, 0):
        signals[f"band{bit}"] = lambda segment, bit=bit: vdd * ((segment.band >> bit) & 1)
    lines = []
    for name, value in signals.items():
        points = [(0.0, value(segments[0]))]
        for segment in segments[1:]:
            if value(segment) != points[-1][1]:
                points += [(segment.start, points[-1][1]), (segment.start + EDGE, value(segment))]
        points.append((stop, points[-1][1]))
        lines.append(f"v{name} {name} 0 {pwl(points)}")
    return lines


def deck(header, netlist, kit, segments, step, stop, vdd, wave):
    lines = [
        "* ring tuning, ring_core with its bias, one code a segment of one transient",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        kit,
        "** supply and enable",
        "vdd vdd 0 {vdd}",
        f"ven en 0 {pwl([(0, 0), (T_ENABLE, 0), (T_ENABLE + EDGE, vdd)])}",
        "",
        "** codes",
        *code_sources(segments, vdd, stop),
        "",
        "** sampling clock held low through 50 ohm, pulse and beta low",
        "vclock clock 0 0",
        "rclock clock ck_s 50",
        "vlow low 0 0",
        "",
        "** ring core with its bias",
        "xbias vdd 0 vdd vbn vbp vbn_ring vbn_pulse bias",
        "xcore vdd 0 en vbn_ring vbn vctrl range1 range0 band4 band3 band2 band1 band0 low low low ck_s low",
        "+ hi_p hi_n hq_p hq_n p0 p1 p2 p3 n0 n1 n2 n3 tap_p0 tap_p1 tap_p2 tap_p3 tap_n0 tap_n1 tap_n2 tap_n3 ring_core",
        "",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "save v(p0) v(n0)",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata {wave} v(p0) v(n0)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SEGMENTS AND MEASUREMENT

class Segment:
    def __init__(self, range_code, band, vctrl, start, length, settle=None, least_cycles=MEASURE_CYCLES):
        self.range_code = range_code
        self.band = band
        self.vctrl = vctrl
        self.start = start
        self.length = length
        self.settle = settle       # from the segment's start to its measurement window; None: not measured
        self.least_cycles = least_cycles

    @property
    def code(self):
        return (self.range_code, self.band, self.vctrl)


def frequency_in_window(rises, start, stop, least_cycles):
    """Mean frequency from the rising crossings of I inside [start, stop]."""
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < least_cycles + 1:
        raise TooFewCrossings(
            f"{inside.size} rising crossings of I from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
            f"{least_cycles + 1} needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def simulate(folder, name, header, netlist, kit, segments, step, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    stop = segments[-1].start + segments[-1].length
    wave = folder / f"{name}.dat"
    wave.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck(header, netlist, kit, segments, step, stop, vdd, wave))
    with open(folder / f"{name}.log", "w") as log, slots.slot():
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower():
        raise BenchError(f"ngspice failed in {folder}/{name}.log")
    return segment_frequencies(wave, segments)


def segment_frequencies(wave, segments):
    """Frequency of every measured segment from the rising crossings of I in a wrdata file."""
    columns = read_wrdata(wave, ["v(p0)", "v(n0)"])
    rises = crossings(columns["time"], columns["v(p0)"] - columns["v(n0)"], 0.0, "rise")
    return {segment.code: frequency_in_window(rises, segment.start + segment.settle,
                                              segment.start + segment.length, segment.least_cycles)
            for segment in segments if segment.settle is not None}


def probe_segments(range_code, length=PROBE_SEGMENT):
    codes = [(0, VCTRL_LOW), (31, VCTRL_LOW), (31, VCTRL_HIGH), (0, VCTRL_HIGH)]
    segments = [Segment(range_code, 0, VCTRL_LOW, 0.0, WARM_UP)]
    for band, vctrl in codes:
        # The probe only sizes the table's segments, so one cycle in the last two thirds will do.
        segments.append(Segment(range_code, band, vctrl, segments[-1].start + segments[-1].length,
                                length, length / 3, least_cycles=1))
    return segments


def probe(run, range_code):
    """Probed frequencies of one range from run(segments).

    A probe that sees too few crossings of I runs again with segments twice as long, so a slow corner
    costs longer probes and the common case costs nothing. After PROBE_TRIES runs the range fails.
    """
    length = PROBE_SEGMENT
    for _ in range(PROBE_TRIES):
        try:
            return run(probe_segments(range_code, length))
        except TooFewCrossings as error:
            shortfall = error
            length *= 2
    longest = length / 2
    raise MeasurementError(f"range {range_code} is below {1.5 / longest / 1e6:.0f} MHz, the slowest ring "
                           f"that the probe's {longest * 1e9:.0f} ns segments measure: {shortfall}")


def period_estimate(probe, range_code, band, vctrl):
    """Period linear in the band code between the probed bands 0 and 31, as the MIM load is."""
    fastest = 1 / probe[(range_code, 0, vctrl)]
    slowest = 1 / probe[(range_code, 31, vctrl)]
    return fastest + (slowest - fastest) * band / 31


def gray(index):
    return index ^ (index >> 1)


def main_segments(probe, range_code):
    order = ([(gray(index), VCTRL_LOW) for index in BANDS]
             + [(gray(index), VCTRL_HIGH) for index in reversed(BANDS)])
    segments = [Segment(range_code, 0, VCTRL_LOW, 0.0, WARM_UP)]
    previous = (0, VCTRL_LOW)
    for band, vctrl in order:
        period = MARGIN * period_estimate(probe, range_code, band, vctrl)
        if vctrl != previous[1]:
            cycles = JUMP_CYCLES
        elif band < previous[0]:
            cycles = SETTLE_OPEN_CYCLES
        else:
            cycles = SETTLE_CLOSE_CYCLES
        settle = cycles * period
        length = settle + (MEASURE_CYCLES + 1) * period
        segments.append(Segment(range_code, band, vctrl, segments[-1].start + segments[-1].length, length, settle))
        previous = (band, vctrl)
    return segments


def measure_range(work, header, netlist, kit, vdd, range_code):
    folder = work / f"range{range_code}"

    def run(segments):
        name = f"probe_{segments[1].length * 1e9:.0f}ns"
        return simulate(folder, name, header, netlist, kit, segments, PROBE_STEP, vdd)

    probed = probe(run, range_code)
    step = 1 / max(probed.values()) / STEPS_PER_CYCLE
    return simulate(folder, "table", header, netlist, kit, main_segments(probed, range_code), step, vdd)


# FIGURES

def overlap_min(table):
    """Least overlap in percent of adjacent bands and ranges, over the two ends of the fine control."""
    return band_overlap_pct(table, VCTRL_LOW, VCTRL_HIGH)


def band_steps(table):
    """Step in percent from each band to the next slower code, at both ends of the fine control."""
    return [100 * (table[(range_code, band, vctrl)] / table[(range_code, band + 1, vctrl)] - 1)
            for range_code in RANGES for vctrl in (VCTRL_LOW, VCTRL_HIGH) for band in list(BANDS)[:-1]]


def fine_spans(table):
    """Change from vctrl 0.4 to 1.4 V in percent of the frequency at 0.4 V, every range and band."""
    return [100 * (table[(range_code, band, VCTRL_HIGH)] / table[(range_code, band, VCTRL_LOW)] - 1)
            for range_code in RANGES for band in BANDS]


def figures(table):
    missing = [(r, b, v) for r in RANGES for b in BANDS for v in (VCTRL_LOW, VCTRL_HIGH) if (r, b, v) not in table]
    if missing:
        raise MeasurementError(f"no frequency for {len(missing)} codes, first {missing[0]}")
    steps = band_steps(table)
    spans = fine_spans(table)
    return {
        "f_low_mhz": table[(0, 31, VCTRL_LOW)] / 1e6,
        "f_high_mhz": table[(3, 0, VCTRL_HIGH)] / 1e6,
        "overlap_min_pct": overlap_min(table),
        "band_step_mean_pct": sum(steps) / len(steps),
        "band_step_max_pct": max(steps),
        "band_step_min_pct": min(steps),
        "fine_span_min_pct": min(spans),
        "fine_span_max_pct": max(spans),
    }


def environment(args):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    work = args.dir or os.environ.get("SIGNOFF_DIR")
    vdd = args.vdd or os.environ.get("SIGNOFF_VDD")
    missing = [name for name, value in (("header", header), ("netlist", netlist), ("dir", work), ("vdd", vdd))
               if not value]
    if missing:
        raise BenchError("missing " + " ".join(missing) + " (SIGNOFF_HEADER, _NETLIST, _DIR, _VDD)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"no file {path}")
    return Path(header).resolve(), Path(netlist).resolve(), Path(work).resolve(), float(vdd)


def main():
    parser = argparse.ArgumentParser(description="Ring tuning table and range figures at one corner.")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()
    try:
        header, netlist, work, vdd = environment(args)
        work.mkdir(parents=True, exist_ok=True)
        kit = kit_cells(netlist)

        # Two workers, each with two ranges in turn.
        table = {}
        with ThreadPoolExecutor(max_workers=2) as pool:
            lanes = [pool.submit(lambda codes: [measure_range(work, header, netlist, kit, vdd, code)
                                                for code in codes], codes)
                     for codes in ((0, 1), (2, 3))]
            for lane in lanes:
                for measured in lane.result():
                    table.update(measured)

        with open(work / "ring_table.csv", "w") as out:
            out.write("range,band,vctrl_v,frequency_mhz\n")
            for (range_code, band, vctrl), value in sorted(table.items()):
                out.write(f"{range_code},{band},{vctrl},{value / 1e6:.2f}\n")
        results = figures(table)
    except (BenchError, MeasurementError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in results.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
