#!/usr/bin/env python3
"""Whole JONIQ loop on transistors at one corner, with the PD filter in d_cosim.

Run by signoff once a corner. Standalone: --header, --netlist and --dir stand in for the SIGNOFF_
variables, and --behavioural swaps cells for the models in benches/behavioural/blocks.spice.
"""

import argparse
import csv
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import injector
import loopdeck
import model as model_bench
from joniq import measure, slots

MULTIPLIER = 16
TARGET = MULTIPLIER * loopdeck.F_REF
UI = loopdeck.T_REF / MULTIPLIER
BETA_CODE = 3              # reset code for M = 16
STEP_UI = 0.03
FIRST_ERROR_UI = -0.03
SETTLE_BAND = 0.2          # of the step
LOCK_PERIODS = 10

# Beta at the reset code for M = 16, rising crossing of I, by corner, from the model bench's injector runs in
# signoff sim on 9cafe7d (schematic). It sets the run's length and the tuning's offset, so the transient need
# not wait for the bench's own injector run.
BETA = {"typical": 0.1889, "slow": 0.1596, "fast": 0.1360}

# The spur row is at slow only. Typical and fast run no fine window and print no spur_dbc.
SPUR_CORNERS = ("slow",)
SPUR_PERIODS = 8
# ngspice cuts the first step after a breakpoint to a tenth of the gap and then doubles it, so each gap
# takes about four steps and the largest is about half the gap. A breakpoint every T/120 keeps every
# step at or below T/200 with about 530 points a cycle; one every T/200 would take about 880.
SPUR_BREAKPOINTS = 120
# Largest time step, in steps a ring cycle, for every run of the bench. The schematic ring runs about
# 1.5 MHz faster at slow with steps of T/200 than with T/50, more than the realignment holds, so a run that
# reads the spur (--spur, and the long run) stays at T/200 from its tuning to its end at the spur corners.
# That run took 2,258 CPU s at slow, too long beside the rest of CI, so the run in signoff stays at T/50
# and prints no spur; make loop-spur runs it.
STEPS_PER_CYCLE = 50
SPUR_STEPS_PER_CYCLE = 200

# START OF THE SHORT RUN
LOGIC_RESET = 0.8e-9       # after the burst's reset pulse
PD_MODE = 0.9e-9           # before the burst's 26 pulses
RELEASE_LEAD = 2e-9        # pump out of reset this long before the first edge, after the burst
# The ring's frequency moves for a while after en_ring rises at 2 ns, so the first reference edge comes
# no earlier than this, and the tuning runs measure the ring over the window just before it. make
# loop-steps on the ring with band-bank keepers put the ring within 0.1 MHz of its 400 ns frequency from
# 60 ns on at typical and from 40 ns on at slow.
RING_SETTLE = 80e-9
TUNING_WINDOW = 20e-9
# First guesses only: from the reference edge to the instant that the master samples, and from the
# master's clock to that instant (the master lags the ring).
SAMPLING_DELAY_GUESS = 0.19e-9
APERTURE_GUESS = -0.12e-9
PLACEMENT_TOLERANCE = 0.01 # UI from zero
LINEAR_FRACTION = 0.5      # of the held I's largest value, where the aperture is taken
# The held I is about 0.55 of its largest value at a 0.03 UI error, and the ring is still monotonic
# through 0.7 of it, where the aperture is still found.
PLACEMENT_LINEAR = 0.7

# TUNING
# Free runs with the reference held bring v_ctrl near the target, then short loop runs from the first
# edge tune the frequency that the ring keeps in the loop, with the sample-and-holds and the injector
# switching. Each search is bounded by its count of runs.
FREE_RUNS = 5
FREE_TOLERANCE = 1e6
LOOP_RUNS = 4
LOOP_TOLERANCE = 0.1e6
TUNING_PERIODS = 2
TUNING_LINEAR_UI = 0.06    # periods that start or end beyond this give no offset
GAIN_GUESS = 100e6         # Hz/V, until two runs measure it
SMALLEST_STEP = 0.005      # V
VCTRL_LIMITS = (0.4, 1.4)
BAND_STEP = 0.01           # of the frequency, a band's step at the target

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
    steps_per_cycle: int = STEPS_PER_CYCLE
    crossing: str = "rising"     # crossing of I that the first error is taken from
    from_rest: bool = False      # no operating point, for behavioural blocks


def table_beta(corner_name):
    if corner_name not in BETA:
        raise loopdeck.SimulationError(f"no beta for corner {corner_name}")
    return BETA[corner_name]


def settle_periods(beta):
    """ceil(3 / beta), and never fewer periods than a lock window, so no window reaches back past a step."""
    return max(math.ceil(3 / beta), LOCK_PERIODS)


def short_plan(corner_name, spur_run=False, beta=None):
    settle = settle_periods(table_beta(corner_name) if beta is None else beta)
    spur = SPUR_PERIODS if spur_run and corner_name in SPUR_CORNERS else 0
    return Plan(3 * settle, [(settle, STEP_UI), (2 * settle, -STEP_UI)], settle, spur_periods=spur)


def long_plan():
    settle = LONG_PD_MODE_PERIODS + LONG_FAST_PERIODS + 1
    periods = settle + 2 * LONG_STEP_PERIODS + LONG_SPUR_PERIODS + 1
    steps = [(settle, STEP_UI), (settle + LONG_STEP_PERIODS, -STEP_UI)]
    return Plan(periods, steps, settle, short_start=False, spur_periods=LONG_SPUR_PERIODS)


def hold_plan(corner_name, hold_periods, crossing):
    settle = settle_periods(table_beta(corner_name))
    return Plan(settle + hold_periods, [], settle, crossing=crossing)


# STIMULUS

def reference_edges(first, plan):
    """Rising edges every T_ref, each moved later by the sum of the steps at or before its index."""
    edges = []
    for index in range(plan.periods + 1):
        shift = sum(size for start, size in plan.steps if index >= start)
        edges.append(first + index * loopdeck.T_REF + shift * UI)
    return edges


def release_time(edges, tstop):
    """The pump leaves reset RELEASE_LEAD before the first edge, or before the end of a free run."""
    return (edges[0] if edges else tstop) - RELEASE_LEAD


def largest_step(plan):
    return UI / plan.steps_per_cycle


def stimulus(plan, codes, edges, tstop, saves, step, progress=(), fine=(), logic=True):
    if plan.short_start:
        return loopdeck.Stimulus(edges, codes, tstop, release=release_time(edges, tstop), logic_reset=LOGIC_RESET,
                                 pd_mode=PD_MODE, burst=True, step_coarse=step, fine=list(fine),
                                 progress=list(progress), logic=logic, saves=saves, from_rest=plan.from_rest)
    # PD mode mid-period, away from the clock edges
    pd_mode = edges[0] + (LONG_PD_MODE_PERIODS - 0.5) * loopdeck.T_REF
    return loopdeck.Stimulus(edges, codes, tstop, pd_mode=pd_mode, step_coarse=step, fine=list(fine),
                             progress=list(progress), logic=logic, saves=saves, from_rest=plan.from_rest)


def check_burst(columns, vdd, first_edge):
    """The PD filter must pulse through its N = 1 periods in the burst and be quiet by the first edge."""
    time = columns["time"]
    burst = (time > PD_MODE) & (time < first_edge - RELEASE_LEAD)
    for name in ("v(pd_up)", "v(pd_dn)"):
        if numpy.interp(first_edge, time, columns[name]) > vdd / 2:
            raise loopdeck.SimulationError(f"{name} is still high at the first reference edge")
    if max(columns["v(pd_up)"][burst].max(), columns["v(pd_dn)"][burst].max()) < vdd / 2:
        raise loopdeck.SimulationError("the PD filter made no pulse in its burst, so it never left reset")


# TUNING

@dataclass
class Trial:
    codes: loopdeck.Codes
    free_hz: float               # ring running free over the window before the first edge
    crossings: dict              # crossings of I before the first edge, by direction
    edge: float = None           # first reference edge of a loop run
    first_error: float = None    # UI at the first edge from the chosen crossing
    delay: float = None          # first edge to the master's sampling instant
    loop_hz: float = None        # frequency that the ring keeps in the loop, held I at zero
    errors: numpy.ndarray = None # UI at every edge of a loop run


def free_trial(corner, library, codes, plan, workdir, name, logic=True):
    """The loop deck up to its first edge with the reference held: the ring's frequency and crossings."""
    tstop = RING_SETTLE
    saves = [RING_P, RING_N]
    deck = loopdeck.loop_deck(corner, library, stimulus(plan, codes, [], tstop, saves, largest_step(plan),
                                                         logic=logic),
                              title="JONIQ whole loop up to its first edge, reference held")
    wave, _ = loopdeck.run_ngspice(deck, workdir, name)
    columns = loopdeck.read_columns(wave, saves)
    time = columns["time"]
    ring = columns[RING_P] - columns[RING_N]
    crossings = {direction: measure.crossings(time, ring, 0.0, direction) for direction in ("rise", "fall")}
    window = crossings["rise"][crossings["rise"] > tstop - TUNING_WINDOW]
    if window.size < 6:
        raise loopdeck.SimulationError(f"{name}: the ring does not oscillate ({window.size} edges in the window)")
    return Trial(codes, measure.frequency(window), crossings)


def predicted_edge(trials, vctrl, band, direction, delay):
    """First edge whose sampling instant falls on a crossing just before RING_SETTLE at this v_ctrl.

    Until the first edge the ring runs free from en, so a given crossing moves almost linearly with
    v_ctrl. A crossing three cycles before RING_SETTLE is taken from the two runs on the band whose v_ctrl
    is nearest, and the instant is two cycles after it.
    """
    runs = sorted((trial for trial in trials if trial.codes.band == band),
                  key=lambda trial: abs(trial.codes.vctrl - vctrl))
    cycle = 1 / TARGET
    first = runs[0].crossings[direction]
    index = numpy.searchsorted(first, RING_SETTLE - 3 * cycle) - 1
    if index < 1:
        raise loopdeck.SimulationError("no crossing of I before the first edge")
    crossing, frequency = first[index], runs[0].free_hz
    others = [trial for trial in runs[1:] if trial.codes.vctrl != runs[0].codes.vctrl]
    if others:
        second = others[0].crossings[direction]
        if second.size <= index:
            raise loopdeck.SimulationError("a tuning run ends before the crossing that places the first edge")
        change = vctrl - runs[0].codes.vctrl
        span = others[0].codes.vctrl - runs[0].codes.vctrl
        crossing += (second[index] - crossing) * change / span
        frequency += (others[0].free_hz - frequency) * change / span
    return crossing + 2 / frequency - delay


def loop_trial(corner, library, codes, plan, edge, workdir, name, logic=True):
    """A short loop run from the first edge: the first error, the delay to the sampling instant and, where
    the errors stay in the held I's linear range, the frequency that the ring keeps in the loop."""
    direction = "fall" if plan.crossing == "falling" else "rise"
    edges = [edge + index * loopdeck.T_REF for index in range(TUNING_PERIODS + 1)]
    tstop = edges[-1] + 2.5e-9
    deck = loopdeck.loop_deck(corner, library, stimulus(plan, codes, edges, tstop, PLACEMENT_SAVES,
                                                         largest_step(plan), logic=logic),
                              title="JONIQ whole loop, first periods")
    wave, _ = loopdeck.run_ngspice(deck, workdir, name)
    columns = loopdeck.read_columns(wave, PLACEMENT_SAVES)
    if logic:
        check_burst(columns, corner.vdd, edge)
    time = columns["time"]
    ring = columns[RING_P] - columns[RING_N]
    held = columns[MASTER_P] - columns[MASTER_N]
    clock = measure.crossings(time, columns[SAMPLING], corner.vdd / 2, "rise")
    clock = clock[clock > edge]
    if clock.size != len(edges):
        raise loopdeck.SimulationError(f"{name}: {clock.size} sampling edges, {len(edges)} expected")
    aperture = None
    for fraction in (LINEAR_FRACTION, PLACEMENT_LINEAR):
        try:
            aperture = measure.sampling_aperture(time, ring, held, clock, linear_fraction=fraction, minimum=1)
            break
        except measure.MeasurementError:
            continue
    if aperture is None:
        aperture = APERTURE_GUESS
    sampling = clock + aperture
    chosen = measure.crossings(time, ring, 0.0, direction)
    free = {key: measure.crossings(time, ring, 0.0, key) for key in ("rise", "fall")}
    free = {key: value[value < edge] for key, value in free.items()}
    window = free["rise"][free["rise"] > edge - TUNING_WINDOW]
    trial = Trial(codes, measure.frequency(window), free, edge=edge,
                  first_error=(chosen[numpy.argmin(numpy.abs(chosen - sampling[0]))] - sampling[0]) / UI,
                  delay=sampling[0] - edge)
    errors = measure.phase_errors(measure.crossings(time, ring, 0.0, "both"), sampling, MULTIPLIER)
    trial.errors = numpy.asarray(errors, dtype=float)
    try:
        offset = measure.offset_per_period(errors, BETA[corner.name], TUNING_LINEAR_UI)
    except measure.MeasurementError:
        return trial
    # A ring that runs fast gains on the reference, so its error falls each period.
    trial.loop_hz = (MULTIPLIER - offset) * loopdeck.F_REF
    return trial


def secant(points, target, gain, smallest=SMALLEST_STEP):
    """Next v_ctrl from the last two (v_ctrl, Hz) points, or from one point and the gain.

    A first step is at least smallest, so that two runs always measure the gain.
    """
    if len(points) >= 2 and points[-1][0] != points[-2][0] and points[-1][1] != points[-2][1]:
        (v_first, f_first), (v_last, f_last) = points[-2], points[-1]
        gain = (f_last - f_first) / (v_last - v_first)
    v_last, f_last = points[-1]
    step = (target - f_last) / gain
    if abs(step) < smallest and len(points) < 2:
        step = numpy.copysign(SMALLEST_STEP, step or 1.0)
    return v_last + max(-0.3, min(0.3, step)), gain


def fitted_gain(points):
    """Fine-control gain in Hz/V, the slope of a line through every (v_ctrl, Hz) point on one band.

    The last two points of a converged secant can sit a fraction of a millivolt apart, where the ring's
    own wander sets their slope, so the whole span of the runs is used.
    """
    vctrl, frequency = numpy.array(points).T
    if numpy.ptp(vctrl) < SMALLEST_STEP:
        raise loopdeck.SimulationError(f"the tuning runs span {numpy.ptp(vctrl) * 1e3:.1f} mV of v_ctrl, "
                                       f"too little to measure the gain")
    return float(numpy.polyfit(vctrl, frequency, 1)[0])


def tune_free(corner, library, target, preset, plan, workdir, log, logic=True):
    """v_ctrl within FREE_TOLERANCE of the target on the ring running free before the first edge.

    A band step is taken where v_ctrl would leave the fine control's range. Returns the runs, the last
    on the band chosen, and the fine-control gain.
    """
    codes = loopdeck.Codes(preset.range_code, preset.band, preset.beta, preset.vctrl)
    trials, gain = [], GAIN_GUESS
    for run in range(FREE_RUNS):
        trial = free_trial(corner, library, codes, plan, workdir, f"free_{run}", logic)
        trials.append(trial)
        log(f"tuning run {run + 1}, reference held: range {codes.range_code}, band {codes.band}, "
            f"v_ctrl {codes.vctrl:.4f} V, {trial.free_hz / 1e6:.3f} MHz over the {TUNING_WINDOW * 1e9:.0f} ns "
            f"before {RING_SETTLE * 1e9:.0f} ns")
        on_band = [(t.codes.vctrl, t.free_hz) for t in trials if t.codes.band == codes.band]
        if len(on_band) >= 2 and abs(trial.free_hz - target) < FREE_TOLERANCE:
            return trials, fitted_gain(on_band)
        vctrl, gain = secant(on_band, target, gain)
        if not VCTRL_LIMITS[0] <= vctrl <= VCTRL_LIMITS[1]:
            # A higher band is slower.
            bands = int(round((trial.free_hz - target) / (BAND_STEP * target)))
            bands = bands or (1 if trial.free_hz > target else -1)
            band = min(31, max(0, codes.band + bands))
            if band == codes.band:
                raise loopdeck.SimulationError(f"band {band} cannot reach {target / 1e6:.1f} MHz")
            codes = loopdeck.Codes(codes.range_code, band, codes.beta, codes.vctrl)
            continue
        codes = loopdeck.Codes(codes.range_code, codes.band, codes.beta, vctrl)
    raise loopdeck.SimulationError(f"{FREE_RUNS} tuning runs with the reference held came no nearer than "
                                   f"{(trials[-1].free_hz - target) / 1e6:+.3f} MHz")


def tune_in_loop(corner, library, target, trials, gain, plan, workdir, log, logic=True, retune=True):
    """v_ctrl for the target in the loop, and the first edge that puts the first error at FIRST_ERROR_UI.

    Each short loop run starts on a crossing predicted from the runs before it. Its offset gives the
    frequency that the ring keeps in the loop, and the next v_ctrl comes by secant steps on it. With
    retune false v_ctrl stays, and the runs only place the first edge. Returns the chosen run, the gain
    that the free runs measured over their whole span, and the number of runs.
    """
    direction = "fall" if plan.crossing == "falling" else "rise"
    codes = trials[-1].codes
    free_gain = gain
    delay = SAMPLING_DELAY_GUESS
    runs, points = [], []
    for run in range(LOOP_RUNS):
        edge = predicted_edge(trials + runs, codes.vctrl, codes.band, direction, delay)
        trial = loop_trial(corner, library, codes, plan, edge, workdir, f"tune_loop_{run}", logic)
        runs.append(trial)
        delay = trial.delay
        in_loop = "errors beyond the linear range" if trial.loop_hz is None else f"{trial.loop_hz / 1e6:.3f} MHz"
        log(f"tuning run {len(trials) + run + 1}, in the loop: v_ctrl {codes.vctrl:.4f} V, first edge "
            f"{edge * 1e9:.4f} ns, first error {trial.first_error:+.4f} UI, {in_loop}")
        placed = abs(trial.first_error) < PLACEMENT_TOLERANCE
        if trial.loop_hz is None:
            continue
        points.append((codes.vctrl, trial.loop_hz))
        if placed and (not retune or abs(trial.loop_hz - target) < LOOP_TOLERANCE):
            break
        if retune:
            # The free runs have measured the gain, so the first step here can be as small as it needs.
            vctrl, gain = secant(points, target, gain, smallest=0.0)
            if not VCTRL_LIMITS[0] <= vctrl <= VCTRL_LIMITS[1]:
                raise loopdeck.SimulationError(f"the loop needs v_ctrl {vctrl:.3f} V on band {codes.band}")
            codes = loopdeck.Codes(codes.range_code, codes.band, codes.beta, vctrl)
    usable = [trial for trial in runs if trial.loop_hz is not None and abs(trial.first_error) < 2 * PLACEMENT_TOLERANCE]
    if not usable:
        raise loopdeck.SimulationError(f"{LOOP_RUNS} short loop runs gave no first error near zero "
                                       "with the errors in the linear range")
    best = min(usable, key=lambda trial: abs(trial.loop_hz - target))
    return best, free_gain, len(runs)


def place_first_edge(corner, library, codes, plan, workdir, log, logic=True):
    """First edge at the given codes, for runs that take their v_ctrl as given."""
    trial = free_trial(corner, library, codes, plan, workdir, "free_0", logic)
    log(f"free run: {trial.free_hz / 1e6:.3f} MHz over the {TUNING_WINDOW * 1e9:.0f} ns before "
        f"{RING_SETTLE * 1e9:.0f} ns")
    chosen, _, _ = tune_in_loop(corner, library, TARGET, [trial], GAIN_GUESS, plan, workdir, log, logic,
                                retune=False)
    return chosen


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
    """Lock and its faults, then the figures that are printed only in lock.

    A step response that had not settled by the next step or the end of the run leaves settle_ns out and
    is listed under "unsettled". One that cannot give a settling time at all (a step that did not move
    the error) is listed under "settle_failures", and the bench fails once the other figures are printed.
    """
    window_ends = [index for index, _ in plan.steps] + [record.errors.size]
    faults = measure.lock_faults(record.counts, record.errors, multiplier, plan.counted_from, window_ends,
                                 LOCK_PERIODS)
    figures = {"lock": int(not faults)}
    if faults:
        return figures, faults

    if plan.steps:
        settle, unsettled, failures = [], [], []
        for number, (index, size) in enumerate(plan.steps):
            stop = plan.steps[number + 1][0] if number + 1 < len(plan.steps) else record.errors.size
            # A later reference makes the ring early against it.
            try:
                settle.append(measure.settle_time(record.sampling, record.errors, index, -size,
                                                  SETTLE_BAND * abs(size), stop))
            except measure.NotSettled as error:
                unsettled.append(f"step of {size:+.2f} UI at edge {index}: {error}")
            except measure.MeasurementError as error:
                failures.append(f"step of {size:+.2f} UI at edge {index}: {error}")
        figures["steps_settled"] = len(settle)
        if failures:
            figures["settle_failures"] = failures
        if unsettled:
            figures["unsettled"] = unsettled
        if not failures and not unsettled:
            figures["settle_ns"] = 1e9 * max(settle)

    columns = record.columns
    if plan.spur_periods:
        out_edges = measure.crossings(columns["time"], columns["v(out)"], vdd / 2, "rise")
        figures["spur_dbc"] = measure.spur_dbc(out_edges, loopdeck.F_REF, plan.spur_periods)
    start, stop = record.sampling[-LOCK_PERIODS - 1], record.sampling[-1]
    figures["analog_power_mw"] = measure.power_mw(columns["time"], -columns["i(vdd)"], vdd, start, stop)
    return figures, []


def run_whole(corner, library, codes, plan, workdir, log, first=None, logic=True):
    """Run the loop from the given first edge, placed here when none is given. Returns its record and cost."""
    if first is None:
        if plan.short_start:
            chosen = place_first_edge(corner, library, codes, plan, workdir, log, logic)
            first = chosen.edge + (chosen.first_error - FIRST_ERROR_UI) * UI
        else:
            first = LONG_FIRST_EDGE
    edges = reference_edges(first, plan)
    tstop = edges[-1] + 2e-9
    step = largest_step(plan)
    spur_start = edges[-plan.spur_periods - 1] - 1e-9 if plan.spur_periods else None
    fine = []
    if plan.spur_periods and step > UI / 200:
        fine.append((spur_start, tstop, UI / SPUR_BREAKPOINTS))
    progress = [edge + 0.7 * loopdeck.T_REF for edge in edges[:-1]]
    deck = loopdeck.loop_deck(corner, library, stimulus(plan, codes, edges, tstop, SAVES, step, progress, fine,
                                                         logic))

    def report(line):
        done, _, rest = line.partition(":")[2].strip().partition(" of ")
        log(f"loop: period {done} of {rest}")

    wave, ngspice_log = loopdeck.run_ngspice(deck, workdir, "loop", progress=report)
    points, seconds = loopdeck.simulation_cost(ngspice_log)
    record = analyse(wave, corner.vdd, len(edges))
    if plan.short_start and logic:
        check_burst(record.columns, corner.vdd, first)
    cost = {"periods": plan.periods, "sim_points": points, "loop_cpu_s": seconds}
    time = record.columns["time"]
    looped = time[time >= first]
    cost["points_per_cycle"] = (looped.size - 1) / ((looped[-1] - looped[0]) / UI)
    if plan.spur_periods:
        start = spur_start + 1e-9
        inside = time[(time >= start) & (time <= tstop)]
        cost["spur_points_per_cycle"] = (inside.size - 1) / ((inside[-1] - inside[0]) / UI)
        cost["spur_max_step_ps"] = 1e12 * numpy.max(numpy.diff(inside))
    return record, cost


# BLOCK MEASUREMENTS
# The model's step response at M = 16 is fitted to the model bench's own runs of the blocks that it reads,
# made here at this corner one ngspice process at a time beside the loop's runs. The ring comes from the
# loop's own tuning runs.

LOGIC_POWER = loopdeck.ROOT / "benches" / "logic_power.py"


def measure_injector(corner, workdir, multiplier, log):
    workdir.mkdir(parents=True, exist_ok=True)
    text = corner.netlist.read_text()
    core = injector.ring_core_only()
    library = workdir / "injector_cells.spice"
    library.write_text(text + "\n" + core + "\n" + injector.kit_cells(text + core))
    setup = injector.Setup(corner.name, corner.vdd, corner.header, library, workdir)
    results = injector.Multiplier(setup, multiplier).measure(curve_errors=injector.CURVE_ERRORS)
    log(f"injector at M = {multiplier}: beta {results['rise']['beta']:.4f} at the rising crossing of I, "
        f"{results['fall']['beta']:.4f} at the falling one")
    log(f"injector at M = {multiplier}, g at the rising crossing: " +
        ", ".join(f"{error:+.4f} cycle {kick:+.5f}" for error, kick in injector.kick_curve(results["rise"]["moves"])))
    return {"results": results}


def block_deck(corner, workdir, name, log):
    workdir.mkdir(parents=True, exist_ok=True)
    library = workdir / "deck_cells.spice"
    model_bench.deck_library(corner.netlist.read_text(), library)
    figures = model_bench.run_deck(name, corner.header, library, workdir)
    log(f"{name}: " + ", ".join(f"{key} {value:g}" for key, value in figures.items()))
    return figures


# The comparators deck runs too, because the PD latency of one period is stated only where its PD comparator
# decides in time.
STEP_DECKS = ("pump", "comparators")
NOT_RUN = ("ring", "vctrl_flags", "bias_settle") + tuple(f"injector_m{multiplier}"
                                                       for multiplier in model_bench.MEASURED_MULTIPLIERS
                                                       if multiplier != MULTIPLIER)


def submit_blocks(pool, corner, workdir):
    """The block runs of the step response, in the order that the pool runs them, keyed as the model
    bench's parts."""
    futures = {"injector_m16": pool.submit(measure_injector, corner, workdir / "injector_m16", MULTIPLIER, note)}
    for name in STEP_DECKS:
        futures[name] = pool.submit(block_deck, corner, workdir, name, note)
    return futures


def collect(futures, failures):
    """The parts as the model bench keeps them; a part that failed has no data."""
    parts = {}
    for name, future in futures.items():
        data, error = None, ""
        try:
            data = future.result()
        except (injector.BenchError, model_bench.BenchError, loopdeck.SimulationError,
                measure.MeasurementError) as failure:
            error = f"{name}: {failure}"
            failures.append(error)
        parts[name] = model_bench.Part(name, 0 if data is not None else 1, 0.0, 0.0, data, error)
    return parts


# MODEL

def lean_measured(corner, parts, codes, trial, gain):
    """The model bench's measured dict of the parts run here, with the ring's tuned point and gain, and the
    errors of the chosen short loop run, which give the model its frequency in the loop."""
    skipped = {name: model_bench.Part(name, 1, 0.0, 0.0, None, "not run by the loop bench") for name in NOT_RUN}
    measured = model_bench.measured_dict(corner, dict(parts, **skipped))
    measured["run"] = (f"benches/loop.py at {corner.name} on the schematic netlists, the model bench's block runs "
                       f"at M = {MULTIPLIER} and the loop's tuning runs, commit {model_bench.commit()}")
    measured["ring_tuned"] = {"range": codes.range_code, "band": codes.band, "vctrl": codes.vctrl,
                              "f_hz": trial.loop_hz, "gain_hz_per_v": gain,
                              "loop_errors_ui": [float(error) for error in trial.errors]}

    # INJECTOR G AT LARGER ERRORS
    injector_part = parts.get(f"injector_m{MULTIPLIER}")
    entry = measured.get("injector", {}).get(str(MULTIPLIER))
    if injector_part is not None and injector_part.data and entry is not None:
        entry["kick_curve"] = injector.kick_curve(injector_part.data["results"]["rise"]["moves"])
    return measured


def model_response(measured, record, plan, log):
    from joniq import model

    parameters = model.Parameters.fit_step(measured, MULTIPLIER)
    for line in parameters.assumed:
        log(f"model fit: {line}")
    ring_range, band = parameters.code_for(MULTIPLIER)
    vctrl = parameters.vctrl_for(TARGET, ring_range, band)
    crossing = "fall" if plan.crossing == "falling" else "rise"
    tuned = measured["ring_tuned"]
    offset_hz = parameters.loop_offset_hz(tuned["loop_errors_ui"], MULTIPLIER, BETA_CODE, crossing)
    log(f"model: range {ring_range}, band {band}, v_ctrl {vctrl:.4f} V, gain "
        f"{parameters.gain_hz_per_v(ring_range, band, vctrl) / 1e6:.1f} MHz/V from the tuning, "
        f"loop offset {offset_hz / 1e3:+.1f} kHz from the last period of the chosen tuning run "
        f"({(tuned['f_hz'] - TARGET) / 1e3:+.1f} kHz over both)")
    response = model.step_response(parameters, MULTIPLIER, BETA_CODE, float(record.errors[0]),
                                   [size for _, size in plan.steps], plan.counted_from,
                                   pd_threshold=16, frequency_offset_hz=offset_hz, crossing=crossing)
    response = numpy.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < plan.periods:
        raise measure.MeasurementError(f"the model gave {response.size} errors for {plan.periods} periods")
    return response[:record.errors.size]


def step_window(errors, index, periods):
    """The response to a step: the errors of the periods after it, less the error just before it."""
    return errors[index:index + periods] - errors[index - 1]


def response_beta(response):
    """Least-squares beta of a decaying response, from r[k + 1] = (1 - beta) r[k]."""
    first, second = response[:-1], response[1:]
    return float(1 - numpy.dot(first, second) / numpy.dot(first, first))


def compare(record, response, plan):
    """model_error_pct of each step and the beta that each response shows."""
    figures, table, absolute = {}, [], []
    periods = plan.counted_from
    for (index, size), name in zip(plan.steps, ("up", "down")):
        transistor = step_window(record.errors, index, periods)
        modelled = step_window(response, index, periods)
        figures[f"model_error_{name}_pct"] = measure.model_error_pct(transistor, modelled, size, periods)
        absolute.append(measure.model_error_pct(record.errors[index:index + periods],
                                                response[index:index + periods], size, periods))
        figures[f"response_beta_{name}"] = response_beta(transistor)
        figures[f"model_beta_{name}"] = response_beta(modelled)
        table += [(name, k, transistor[k], modelled[k]) for k in range(periods)]
    figures["model_error_pct"] = max(figures["model_error_up_pct"], figures["model_error_down_pct"])
    # The same without taking off each response's error before the step, so that it also holds the
    # difference of the two static errors.
    figures["model_error_absolute_pct"] = max(absolute)
    return figures, table


def write_responses(path, record, response, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["edge", "transistor_ui", "model_ui"])
        for index, (transistor, modelled) in enumerate(zip(record.errors, response)):
            writer.writerow([index, f"{transistor:.5f}", f"{modelled:.5f}"])
    with open(path.with_name("step_responses.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["step", "period", "transistor_ui", "model_ui"])
        for name, period, transistor, modelled in table:
            writer.writerow([name, period, f"{transistor:.5f}", f"{modelled:.5f}"])


# LOGIC POWER

def logic_power(corner, log):
    """logic_power_mw of the synthesised joniq_ctrl, from its own script in a folder of its own."""
    if not LOGIC_POWER.exists():
        raise loopdeck.SimulationError(f"{LOGIC_POWER.name} is missing")
    workdir = corner.workdir / "logic_power"
    workdir.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([sys.executable, str(LOGIC_POWER), str(workdir)], cwd=loopdeck.ROOT,
                          env=dict(os.environ, TMPDIR="/tmp"), capture_output=True, text=True)
    (workdir / "logic_power.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^logic_power_mw = (\S+)\s*$", done.stdout, flags=re.M)
    if done.returncode != 0 or len(found) != 1:
        raise loopdeck.SimulationError(f"{LOGIC_POWER.name} exited {done.returncode} with "
                                       f"{len(found)} logic_power_mw lines")
    return float(found[0])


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
    parser.add_argument("--spur", action="store_true",
                        help="at the spur corners, the whole run at 200 steps a cycle and spur_dbc from its "
                             "last 8 periods")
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
    started = time.monotonic()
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
        plan = short_plan(corner.name, args.spur)
        plan.crossing = args.crossing
    if (args.spur or args.long) and corner.name in SPUR_CORNERS:
        plan.steps_per_cycle = SPUR_STEPS_PER_CYCLE
    plan.from_rest = bool(behavioural)
    target = TARGET + args.offset_mhz * 1e6

    # BLOCKS FOR THE MODEL
    # The short run with its two steps is compared with the model, fitted to the block runs that its step
    # response at M = 16 reads, made beside the loop.
    compared = plan.short_start and bool(plan.steps) and not args.preset and not behavioural
    failures = []
    pool = ThreadPoolExecutor(max_workers=len(STEP_DECKS) + 1)
    futures = submit_blocks(pool, corner, corner.workdir / "blocks") if compared else {}

    # The tuning runs and the transient are the longest chain of a whole sign-off run, so they hold a
    # slot kept for them from the first tuning run to the end of the transient.
    chain = slots.slot("loop")
    chain.__enter__()

    # RING CODES AND V_CTRL
    tuning = {}
    first = None
    logic = not args.no_logic
    workdir = corner.workdir / "tune"
    if args.preset:
        range_code, band, vctrl = args.preset.split(",")
        codes = loopdeck.Codes(int(range_code), int(band), BETA_CODE, float(vctrl))
        note(f"preset given: range {codes.range_code}, band {codes.band}, v_ctrl {codes.vctrl:.4f} V")
    else:
        range_code, band, vctrl = loopdeck.starting_codes(corner.name)
        preset = loopdeck.Codes(range_code, band, BETA_CODE, vctrl)
        if args.long:
            codes, frequency, gain = loopdeck.tune(corner, library, target, preset, workdir, log=note,
                                                   from_rest=plan.from_rest)
            tuning = {"free_mhz": frequency / 1e6}
        else:
            trials, gain = tune_free(corner, library, target, preset, plan, workdir, note, logic)
            chosen, gain, loop_runs = tune_in_loop(corner, library, target, trials, gain, plan, workdir, note, logic)
            codes = chosen.codes
            first = chosen.edge + (chosen.first_error - FIRST_ERROR_UI) * UI
            tuning = {"free_mhz": chosen.free_hz / 1e6, "loop_offset_mhz": (chosen.loop_hz - target) / 1e6,
                      "tuning_runs": len(trials) + loop_runs}
        note(f"tuned: range {codes.range_code}, band {codes.band}, v_ctrl {codes.vctrl:.4f} V, "
             f"gain {gain / 1e6:.1f} MHz/V")
        tuning.update({"range_code": codes.range_code, "band_code": codes.band, "tuned_vctrl_v": codes.vctrl,
                       "ring_gain_mhz_per_v": gain / 1e6})

    # WHOLE LOOP
    # The run's length comes from the beta table, so the transient need not wait for the injector runs.
    plan_beta = table_beta(corner.name) if plan.short_start else math.nan
    note(f"loop: {plan.periods} periods, steps at edges {[index for index, _ in plan.steps]}, "
         f"{plan.spur_periods} spur periods")
    try:
        record, cost = run_whole(corner, library, codes, plan, corner.workdir, note, first, logic)
    finally:
        chain.__exit__(None, None, None)
    note(f"loop: {cost['sim_points']} time points, {cost['loop_cpu_s']:.0f} s of analysis, sampling "
         f"{record.aperture * 1e12:.0f} ps after the master's clock")
    for index, count in enumerate(record.counts):
        vctrl = numpy.interp(record.sampling[index], record.columns["time"], record.columns["v(vctrl)"])
        note(f"period {index}: {record.sampling[index] * 1e9:8.2f} ns, {count} cycles, "
             f"error {record.errors[index]:+.4f} UI, v_ctrl {vctrl:.4f} V")
    note(f"edge {record.errors.size - 1}: error {record.errors[-1]:+.4f} UI")
    figures, faults = judge(record, plan, corner.vdd)
    for fault in faults:
        note(f"no lock: {fault}")
    if plan.short_start and abs(record.errors[0] - FIRST_ERROR_UI) > 0.01:
        note(f"first error {record.errors[0]:+.4f} UI, not near {FIRST_ERROR_UI} UI")

    # MODEL AGREEMENT
    parts = collect(futures, failures)
    pool.shutdown()
    injector_results = parts["injector_m16"].data["results"] if compared and parts["injector_m16"].data else None
    comparison = {}
    if compared and figures["lock"]:
        measured = lean_measured(corner, parts, codes, chosen, gain)
        (corner.workdir / "model_measured.json").write_text(json.dumps(measured, indent=1) + "\n")
        try:
            response = model_response(measured, record, plan, note)
            comparison, table = compare(record, response, plan)
            write_responses(corner.workdir / "loop_responses.csv", record, response, table)
        except (ImportError, AttributeError, TypeError, KeyError, ValueError) as error:
            note(f"no model_error_pct, the model could not be fitted or run: {type(error).__name__}: {error}")

    # LOGIC POWER
    logic_mw = None
    if plan.short_start and figures["lock"] and "analog_power_mw" in figures and logic and not behavioural:
        try:
            logic_mw = logic_power(corner, note)
        except loopdeck.SimulationError as error:
            note(f"no logic_power_mw, so power_mw is not printed: {error}")

    # FIGURES
    print(f"lock = {figures['lock']}")
    for line in figures.get("unsettled", []):
        note(f"not settled: {line}")
    if "steps_settled" in figures:
        print(f"steps_settled = {figures['steps_settled']}")
    for name in ("settle_ns", "spur_dbc", "analog_power_mw"):
        if name in figures:
            print(f"{name} = {figures[name]:.3f}")
    if logic_mw is not None:
        print(f"logic_power_mw = {logic_mw:.3f}")
        print(f"power_mw = {figures['analog_power_mw'] + logic_mw:.3f}")
    for name in ("model_error_pct", "model_error_up_pct", "model_error_down_pct", "model_error_absolute_pct"):
        if name in comparison:
            print(f"{name} = {comparison[name]:.2f}")
    for name in ("response_beta_up", "response_beta_down", "model_beta_up", "model_beta_down"):
        if name in comparison:
            print(f"{name} = {comparison[name]:.4f}")
    if injector_results is not None:
        print(f"loop_beta_rise = {injector_results['rise']['beta']:.4f}")
        print(f"loop_beta_fall = {injector_results['fall']['beta']:.4f}")
        print(f"loop_held_slope_v_per_cycle = {injector_results['rise']['slope']:.2f}")
    if parts.get("pump") and parts["pump"].data:
        print(f"loop_pd_step_up_mv = {parts['pump'].data['pd_step_up_mv']:.4f}")
        print(f"loop_pd_step_dn_mv = {parts['pump'].data['pd_step_dn_mv']:.4f}")
    if args.hold_periods:
        print(f"slips = {int(numpy.sum(record.counts[plan.counted_from:] != MULTIPLIER))}")
    print(f"first_error_ui = {record.errors[0]:.4f}")
    print(f"beta_table = {BETA.get(corner.name, math.nan):.3f}")
    if plan.short_start:
        print(f"beta_plan = {plan_beta:.4f}")
    for name, value in tuning.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in cost.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"sim_cpu_s = {child_cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    if figures.get("settle_failures"):
        failures.append("no settling time: " + "; ".join(figures["settle_failures"]))
    if failures:
        raise measure.MeasurementError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (loopdeck.SimulationError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
