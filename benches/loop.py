#!/usr/bin/env python3
"""Whole JONIQ loop on transistors at one corner, with the PD filter in d_cosim.

Run by signoff once a corner. Standalone: --header, --netlist and --dir stand in for the SIGNOFF_
variables, and --behavioural swaps cells for the models in benches/behavioural/blocks.spice.
"""

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopdeck
from joniq import measure

MULTIPLIER = 16
TARGET = MULTIPLIER * loopdeck.F_REF
UI = loopdeck.T_REF / MULTIPLIER
BETA_CODE = 3              # reset code for M = 16
STEP_UI = 0.03
FIRST_ERROR_UI = -0.03
SETTLE_BAND = 0.2          # of the step
LOCK_PERIODS = 10

# Beta at the reset code for M = 16 by corner, which sets the run's length.
# Placeholder: 0.234 at every corner until the injector bench's recorded run gives each corner's figure.
BETA = {"typical": 0.234, "slow": 0.234, "fast": 0.234}

# The spur row is at slow only. Typical and fast run no fine window and print no spur_dbc.
SPUR_CORNERS = ("slow",)
SPUR_PERIODS = 8
# ngspice cuts the first step after a breakpoint to a tenth of the gap and then doubles it, so each gap
# takes about four steps and the largest is about half the gap. A breakpoint every T/120 keeps every
# step at or below T/200 with about 530 points a cycle; one every T/200 would take about 880.
SPUR_BREAKPOINTS = 120

# START OF THE SHORT RUN
LOGIC_RESET = 0.8e-9       # after the burst's reset pulse
PD_MODE = 0.9e-9           # before the burst's 26 pulses
RELEASE = 13e-9            # pump out of reset, after the burst and ahead of the first edge
FIRST_EDGE_GUESS = 15e-9   # the ring has run about ten cycles since en_ring rose at 2 ns
# First guesses only: from the reference edge to the instant that the master samples, and from the
# master's clock to that instant (the master lags the ring).
SAMPLING_DELAY_GUESS = 0.19e-9
APERTURE_GUESS = -0.12e-9
PLACEMENT_RUNS = 3
PLACEMENT_TOLERANCE = 0.01 # UI from zero
LINEAR_FRACTION = 0.5      # of the held I's largest value, where the aperture is taken
# The held I is about 0.55 of its largest value at a 0.03 UI error, and the ring is still monotonic
# through 0.7 of it, where the aperture is still found.
PLACEMENT_LINEAR = 0.7

# START OF THE LONG RUN
LONG_FIRST_EDGE = 5e-9
LONG_PD_MODE_PERIODS = 16  # periods with no quadrant change before PD mode
LONG_FAST_PERIODS = 25     # periods at N = 1 after PD mode starts (0.5 us)
LONG_STEP_PERIODS = 12
LONG_SPUR_PERIODS = 32

# The master of the I sample-and-hold opens on its own buffered clock, which is the loop's sampling edge.
SAMPLING = "v(xjoniq.xcore.xfrontend.x_i.ck)"
MASTER_P = "v(xjoniq.xcore.xfrontend.x_i.m_p)"
MASTER_N = "v(xjoniq.xcore.xfrontend.x_i.m_n)"
RING_P = "v(xjoniq.p0)"
RING_N = "v(xjoniq.n0)"
SAVES = [RING_P, RING_N, "v(ref)", "v(ck_s)", SAMPLING, MASTER_P, MASTER_N, "v(out)", "v(vctrl)", "v(pd_up)",
         "v(pd_dn)", "v(q_sign)", "v(pd_sign)", "i(vdd)"]
PLACEMENT_SAVES = [RING_P, RING_N, SAMPLING, MASTER_P, MASTER_N, "v(pd_up)", "v(pd_dn)"]


@dataclass
class Plan:
    periods: int
    steps: list                  # (edge index, reference step in UI, later positive)
    counted_from: int            # first period that must hold M cycles
    short_start: bool = True     # PD mode at N = 16 from the start, first edge placed by the ring's phase
    spur_periods: int = 0        # last periods forced to 200 steps a cycle for the spur
    crossing: str = "rising"     # crossing of I that the first error is taken from
    from_rest: bool = False      # no operating point, for behavioural blocks


def settle_periods(corner_name):
    """ceil(3 / beta), and never fewer periods than a lock window, so no window reaches back past a step."""
    if corner_name not in BETA:
        raise loopdeck.SimulationError(f"no beta for corner {corner_name}")
    return max(math.ceil(3 / BETA[corner_name]), LOCK_PERIODS)


def short_plan(corner_name):
    settle = settle_periods(corner_name)
    spur = SPUR_PERIODS if corner_name in SPUR_CORNERS else 0
    return Plan(3 * settle, [(settle, STEP_UI), (2 * settle, -STEP_UI)], settle, spur_periods=spur)


def long_plan():
    settle = LONG_PD_MODE_PERIODS + LONG_FAST_PERIODS + 1
    periods = settle + 2 * LONG_STEP_PERIODS + LONG_SPUR_PERIODS + 1
    steps = [(settle, STEP_UI), (settle + LONG_STEP_PERIODS, -STEP_UI)]
    return Plan(periods, steps, settle, short_start=False, spur_periods=LONG_SPUR_PERIODS)


def hold_plan(corner_name, hold_periods, crossing):
    settle = settle_periods(corner_name)
    return Plan(settle + hold_periods, [], settle, crossing=crossing)


# STIMULUS

def reference_edges(first, plan):
    """Rising edges every T_ref, each moved later by the sum of the steps at or before its index."""
    edges = []
    for index in range(plan.periods + 1):
        shift = sum(size for start, size in plan.steps if index >= start)
        edges.append(first + index * loopdeck.T_REF + shift * UI)
    return edges


def stimulus(plan, codes, edges, tstop, saves, progress=(), fine=None, logic=True):
    if plan.short_start:
        return loopdeck.Stimulus(edges, codes, tstop, release=RELEASE, logic_reset=LOGIC_RESET, pd_mode=PD_MODE,
                                 burst=True, fine=fine, progress=list(progress), logic=logic, saves=saves,
                                 from_rest=plan.from_rest)
    # PD mode mid-period, away from the clock edges
    pd_mode = edges[0] + (LONG_PD_MODE_PERIODS - 0.5) * loopdeck.T_REF
    return loopdeck.Stimulus(edges, codes, tstop, pd_mode=pd_mode, fine=fine, progress=list(progress),
                             logic=logic, saves=saves, from_rest=plan.from_rest)


def check_burst(columns, vdd, first_edge):
    """The PD filter must pulse through its N = 1 periods in the burst and be quiet by the first edge."""
    time = columns["time"]
    burst = (time > PD_MODE) & (time < RELEASE)
    for name in ("v(pd_up)", "v(pd_dn)"):
        if numpy.interp(first_edge, time, columns[name]) > vdd / 2:
            raise loopdeck.SimulationError(f"{name} is still high at the first reference edge")
    if max(columns["v(pd_up)"][burst].max(), columns["v(pd_dn)"][burst].max()) < vdd / 2:
        raise loopdeck.SimulationError("the PD filter made no pulse in its burst, so it never left reset")


def place_first_edge(corner, library, codes, plan, workdir, log, free_crossings=None, logic=True):
    """First reference edge for which the chosen crossing of I is FIRST_ERROR_UI from the sampling instant.

    Until the first sampling instant the ring runs free, so moving the edge moves the first error by the
    same amount. Each run holds one edge and aims at a zero error, because the master's lag changes with
    the held value and the loop analysis takes it near zero. A run close enough to zero gives the edge,
    moved by FIRST_ERROR_UI. The first guess comes from the tuning run's crossings where they are given.
    """
    direction = "fall" if plan.crossing == "falling" else "rise"
    edge = FIRST_EDGE_GUESS
    estimate = APERTURE_GUESS
    if free_crossings is not None and free_crossings[direction].size:
        chosen = free_crossings[direction]
        crossing = chosen[numpy.argmin(numpy.abs(chosen - FIRST_EDGE_GUESS - SAMPLING_DELAY_GUESS))]
        edge = crossing - SAMPLING_DELAY_GUESS
    for run in range(PLACEMENT_RUNS):
        deck = loopdeck.loop_deck(corner, library, stimulus(plan, codes, [edge], edge + 2.5e-9, PLACEMENT_SAVES,
                                                            logic=logic),
                                  title="JONIQ whole loop up to its first sampling instant")
        wave, _ = loopdeck.run_ngspice(deck, workdir, f"place_{run}")
        columns = loopdeck.read_columns(wave, PLACEMENT_SAVES)
        if logic:
            check_burst(columns, corner.vdd, edge)
        time = columns["time"]
        ring = columns[RING_P] - columns[RING_N]
        held = columns[MASTER_P] - columns[MASTER_N]
        clock = measure.crossings(time, columns[SAMPLING], corner.vdd / 2, "rise")
        clock = clock[clock > edge]
        if clock.size != 1:
            raise loopdeck.SimulationError(f"placement run {run + 1}: {clock.size} sampling edges, one expected")
        near_zero = False
        for fraction in (LINEAR_FRACTION, PLACEMENT_LINEAR):
            try:
                estimate = measure.sampling_aperture(time, ring, held, clock, linear_fraction=fraction, minimum=1)
            except measure.MeasurementError:
                continue
            near_zero = fraction == LINEAR_FRACTION
            break
        chosen = measure.crossings(time, ring, 0.0, direction)
        if chosen.size == 0:
            raise loopdeck.SimulationError(f"placement run {run + 1}: the ring has no crossing of I")
        instant = clock[0] + estimate
        error = (chosen[numpy.argmin(numpy.abs(chosen - instant))] - instant) / UI
        log(f"placement run {run + 1}: first edge {edge * 1e9:.4f} ns, error {error:+.4f} UI with the master "
            f"sampling {estimate * 1e12:.0f} ps after its clock")
        if near_zero and abs(error) < PLACEMENT_TOLERANCE:
            return edge + (error - FIRST_ERROR_UI) * UI
        edge += error * UI
    raise loopdeck.SimulationError(f"{PLACEMENT_RUNS} placement runs never brought the first error near zero")


# ANALYSIS

@dataclass
class Record:
    columns: dict
    sampling: numpy.ndarray      # instants whose ring voltage the master holds
    errors: numpy.ndarray        # UI at each sampling instant, positive when the ring is late
    counts: numpy.ndarray        # ring cycles between sampling instants
    aperture: float


def analyse(wave, vdd, edges=None, multiplier=MULTIPLIER):
    columns = loopdeck.read_columns(wave, SAVES)
    time = columns["time"]
    ring = columns[RING_P] - columns[RING_N]
    clock = measure.crossings(time, columns[SAMPLING], vdd / 2, "rise")
    if edges is not None and clock.size != edges:
        raise measure.MeasurementError(f"{clock.size} sampling edges in the run, {edges} expected")
    aperture = measure.sampling_aperture(time, ring, columns[MASTER_P] - columns[MASTER_N], clock,
                                         linear_fraction=LINEAR_FRACTION)
    sampling = clock + aperture
    errors = measure.phase_errors(measure.crossings(time, ring, 0.0, "both"), sampling, multiplier)
    # Cycles are counted in windows that open a quarter cycle after each sampling instant. A locked ring
    # has a crossing of I at the instant, so none sits on a window's edge, where a few picoseconds would
    # count it in the period before or after.
    unit = loopdeck.T_REF / multiplier
    counts = measure.cycles_per_period(measure.crossings(time, ring, 0.0, "rise"), sampling, unit / 4)
    return Record(columns, sampling, numpy.asarray(errors), numpy.asarray(counts), aperture)


def judge(record, plan, vdd, multiplier=MULTIPLIER):
    """Lock and its faults, then the figures that are printed only in lock."""
    window_ends = [index for index, _ in plan.steps] + [record.errors.size]
    faults = measure.lock_faults(record.counts, record.errors, multiplier, plan.counted_from, window_ends,
                                 LOCK_PERIODS)
    figures = {"lock": int(not faults)}
    if faults:
        return figures, faults

    if plan.steps:
        settle = []
        for number, (index, size) in enumerate(plan.steps):
            stop = plan.steps[number + 1][0] if number + 1 < len(plan.steps) else record.errors.size
            # A later reference makes the ring early against it.
            settle.append(measure.settle_time(record.sampling, record.errors, index, -size,
                                              SETTLE_BAND * abs(size), stop))
        figures["settle_ns"] = 1e9 * max(settle)

    columns = record.columns
    if plan.spur_periods:
        out_edges = measure.crossings(columns["time"], columns["v(out)"], vdd / 2, "rise")
        figures["spur_dbc"] = measure.spur_dbc(out_edges, loopdeck.F_REF, plan.spur_periods)
    start, stop = record.sampling[-LOCK_PERIODS - 1], record.sampling[-1]
    figures["analog_power_mw"] = measure.power_mw(columns["time"], -columns["i(vdd)"], vdd, start, stop)
    return figures, []


def run_whole(corner, library, codes, plan, workdir, log, free_crossings=None, logic=True):
    """Place the first edge and run the loop. Returns its record and its cost."""
    if plan.short_start:
        first = place_first_edge(corner, library, codes, plan, workdir, log, free_crossings, logic)
    else:
        first = LONG_FIRST_EDGE
    edges = reference_edges(first, plan)
    tstop = edges[-1] + 2e-9
    fine = None
    if plan.spur_periods:
        fine = (edges[-plan.spur_periods - 1] - 1e-9, tstop, UI / SPUR_BREAKPOINTS)
    progress = [edge + 0.7 * loopdeck.T_REF for edge in edges[:-1]]
    deck = loopdeck.loop_deck(corner, library, stimulus(plan, codes, edges, tstop, SAVES, progress, fine, logic))

    def report(line):
        done, _, rest = line.partition(":")[2].strip().partition(" of ")
        log(f"loop: period {done} of {rest}")

    wave, ngspice_log = loopdeck.run_ngspice(deck, workdir, "loop", progress=report)
    points, seconds = loopdeck.simulation_cost(ngspice_log)
    record = analyse(wave, corner.vdd, len(edges))
    if plan.short_start and logic:
        check_burst(record.columns, corner.vdd, first)
    cost = {"periods": plan.periods, "sim_points": points, "loop_cpu_s": seconds}
    if fine:
        time = record.columns["time"]
        inside = time[(time >= fine[0] + 1e-9) & (time <= fine[1])]
        cost["spur_points_per_cycle"] = (inside.size - 1) / ((inside[-1] - inside[0]) / UI)
        cost["spur_max_step_ps"] = 1e12 * numpy.max(numpy.diff(inside))
    return record, cost


# BENCH

def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", help="model header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell netlists (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--behavioural", default="", help="cells to replace by behavioural models")
    parser.add_argument("--long", action="store_true",
                        help="the 99-period run: band search, PD mode after 16 periods, fast PD periods, "
                             "steps, 32 spur periods at 200 steps a cycle")
    parser.add_argument("--hold-periods", type=int, default=0,
                        help="instead of the steps, hold this many periods and report slips")
    parser.add_argument("--crossing", choices=["rising", "falling"], default="rising",
                        help="crossing of I that the first error is taken from")
    parser.add_argument("--offset-mhz", type=float, default=0.0, help="tune the ring this much fast")
    parser.add_argument("--no-logic", action="store_true", help="leave the PD path open")
    parser.add_argument("--preset", help="RANGE,BAND,VCTRL to use as tuned, with no tuning runs")
    return parser.parse_args()


def corner_from(args):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    workdir = args.dir or os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not workdir:
        raise loopdeck.SimulationError("no header, netlist or run folder")
    return loopdeck.Corner(args.corner, args.vdd, Path(header).resolve(), Path(netlist).resolve(),
                           Path(workdir).resolve())


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def note(text):
    print(text, file=sys.stderr, flush=True)


def main():
    args = arguments()
    corner = corner_from(args)
    corner.workdir.mkdir(parents=True, exist_ok=True)
    library = corner.workdir / "cells_loop.spice"
    behavioural = [cell for cell in args.behavioural.split(",") if cell]
    library.write_text(loopdeck.cell_library(corner.netlist.read_text(), behavioural))
    if args.long:
        plan = long_plan()
    elif args.hold_periods:
        plan = hold_plan(corner.name, args.hold_periods, args.crossing)
    else:
        plan = short_plan(corner.name)
        plan.crossing = args.crossing
    plan.from_rest = bool(behavioural)
    target = TARGET + args.offset_mhz * 1e6

    # RING CODES AND V_CTRL
    tuning = {}
    free_crossings = None
    if args.preset:
        range_code, band, vctrl = args.preset.split(",")
        codes = loopdeck.Codes(int(range_code), int(band), BETA_CODE, float(vctrl))
        note(f"preset given: range {codes.range_code}, band {codes.band}, v_ctrl {codes.vctrl:.4f} V")
    else:
        range_code, band, vctrl = loopdeck.starting_codes(corner.name)
        preset = loopdeck.Codes(range_code, band, BETA_CODE, vctrl)
        if args.long:
            codes, frequency, gain = loopdeck.tune(corner, library, target, preset, corner.workdir / "tune", log=note,
                                                   from_rest=plan.from_rest)
        else:
            codes, frequency, gain, free_crossings = loopdeck.fine_tune(corner, library, target, preset,
                                                                        corner.workdir / "tune", log=note,
                                                                        from_rest=plan.from_rest)
        note(f"tuned: range {codes.range_code}, band {codes.band}, v_ctrl {codes.vctrl:.4f} V, "
             f"{frequency / 1e6:.3f} MHz, gain {gain / 1e6:.1f} MHz/V")
        tuning = {"range_code": codes.range_code, "band_code": codes.band, "tuned_vctrl_v": codes.vctrl,
                  "ring_gain_mhz_per_v": gain / 1e6}

    # WHOLE LOOP
    note(f"loop: {plan.periods} periods, steps at edges {[index for index, _ in plan.steps]}, "
         f"{plan.spur_periods} spur periods")
    record, cost = run_whole(corner, library, codes, plan, corner.workdir, note, free_crossings,
                             logic=not args.no_logic)
    note(f"loop: {cost['sim_points']} time points, {cost['loop_cpu_s']:.0f} s of analysis, sampling "
         f"{record.aperture * 1e12:.0f} ps after the master's clock")
    time = record.columns["time"]
    for index, count in enumerate(record.counts):
        vctrl = numpy.interp(record.sampling[index], time, record.columns["v(vctrl)"])
        note(f"period {index}: {record.sampling[index] * 1e9:8.2f} ns, {count} cycles, "
             f"error {record.errors[index]:+.4f} UI, v_ctrl {vctrl:.4f} V")
    note(f"edge {record.errors.size - 1}: error {record.errors[-1]:+.4f} UI")
    figures, faults = judge(record, plan, corner.vdd)
    for fault in faults:
        note(f"no lock: {fault}")
    if plan.short_start and abs(record.errors[0] - FIRST_ERROR_UI) > 0.01:
        note(f"first error {record.errors[0]:+.4f} UI, not near {FIRST_ERROR_UI} UI")

    # FIGURES
    print(f"lock = {figures['lock']}")
    for name in ("settle_ns", "spur_dbc", "analog_power_mw"):
        if name in figures:
            print(f"{name} = {figures[name]:.3f}")
    if args.hold_periods:
        print(f"slips = {int(numpy.sum(record.counts[plan.counted_from:] != MULTIPLIER))}")
    print(f"first_error_ui = {record.errors[0]:.4f}")
    print(f"beta_table = {BETA.get(corner.name, math.nan):.3f}")
    for name, value in tuning.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in cost.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"sim_cpu_s = {child_cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loopdeck.SimulationError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
