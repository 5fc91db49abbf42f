#!/usr/bin/env python3
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loopdeck  # noqa: E402
import ring_codes as ring_code_table  # noqa: E402
from joniq import measure  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
EDGE = 100e-12
SETTLE = 18e-9            # bias and ring settle before the first reference edge
FIT_WINDOW = 8e-9         # free-running crossings that give the frequency
SKIP = 1e-9               # after a clock edge, before crossings count for the phase
FREE_START = 6e-9         # free-running crossings that place the first edge
FREE_END = 14e-9          # before the earliest first edge
ERROR_UI = 0.015          # phase error either side of the zero of the held I
# The loop's late ring after its -0.03 UI step reaches 0.043 to 0.049 cycle, beyond the pairs.
CURVE_ERRORS = (-0.05, -0.03, 0.03)   # cycle from the zero at the rising crossing
WINDOW_MARGIN = 0.02      # cycle, switch edges beyond the window's half-supply points
TUNING_RUNS = 6            # secant runs a band; the ring flattens near the top of v_ctrl at slow
BAND_MOVES = 2           # band moves when v_ctrl rails, on top of the ring's table
BAND_STEP = 0.0096        # share of the frequency a band, the ring's mean step at typical
ZERO_RUNS = 4
FREQUENCY_TOLERANCE = 0.4e6
HELD_TOLERANCE = 0.04     # V, held I that counts as zero
HELD_SLOPE = 15.0         # V/cycle, first guess for the zero search only
HELD_LIMIT = 0.4          # V, larger held I is taken as saturated in the zero search
TUNING_GAIN = 0.1         # share of the frequency per volt, first secant step only
VCTRL_LIMITS = (0.4, 1.4)     # the ring's fine-control range
RESET_CODE = {12: 5, 13: 4, 14: 4, 15: 3, 16: 3}
BETA_BOUNDS = (0.118, 0.311)
CENTRE_BOUNDS = (-0.06, 0.0)  # cycle against the p3/n3 crossing
STEPS_PER_CYCLE = {"frequency": 50, "kick": 200}

COLUMNS = ["v(p0)", "v(n0)", "v(p3)", "v(n3)", "v(hi_p)", "v(hi_n)", "v(hq_p)", "v(hq_n)", "v(ck_s)",
           "v(xcore.xfrontend.x_inj.win)", "v(xcore.xfrontend.x_inj.win_b)",
           "v.xcore.xring.vinj_p#branch", "v.xcore.xring.vinj_n#branch"]


class BenchError(RuntimeError):
    pass


def ring_codes(corner, target_mhz):
    """The ring's (range, band, v_ctrl) for the target, from its code table; the bench tunes v_ctrl itself."""
    try:
        return ring_code_table.codes(corner, target_mhz)
    except KeyError as error:
        raise BenchError(str(error)) from error


# MEASUREMENT
# Arithmetic on the waveforms that joniq.measure does not hold yet.

def crossing_line(edges):
    """Period and offset of a straight line through consecutive crossings."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.size < 3:
        raise measure.MeasurementError(f"{edges.size} crossings, at least 3 needed for a line")
    if numpy.any(numpy.diff(edges) <= 0):
        raise measure.MeasurementError("crossings are not increasing")
    period, offset = numpy.polyfit(numpy.arange(edges.size), edges, 1)
    return period, offset


def lead_over(edge, line):
    """Phase of the ring over a time, in cycles within half a cycle, positive when the crossing came first."""
    period, offset = line
    nearest = offset + numpy.rint((edge - offset) / period) * period
    return (edge - nearest) / period


def phase_difference(first, second, period):
    """Mean time by which each crossing of one run lags the nearest crossing of another, in cycles."""
    first, second = numpy.asarray(first, dtype=float), numpy.asarray(second, dtype=float)
    if first.size < 3 or second.size < 3:
        raise measure.MeasurementError(f"{min(first.size, second.size)} crossings to compare, at least 3 needed")
    index = numpy.clip(numpy.searchsorted(second, first), 1, second.size - 1)
    nearest = numpy.where(numpy.abs(second[index] - first) < numpy.abs(second[index - 1] - first),
                          second[index], second[index - 1])
    lag = (first - nearest) / period
    paired = numpy.abs(lag) < 0.4
    if numpy.count_nonzero(paired) < 3:
        raise measure.MeasurementError("the two runs share fewer than 3 crossings")
    lag = lag[paired]
    if numpy.ptp(lag) > 0.02:
        raise measure.MeasurementError(f"the two runs drift apart by {numpy.ptp(lag):.4f} cycle")
    return float(numpy.mean(lag))


def window_centre(time, control, control_b, level, after, crossings):
    """Centre of the switch window (control high, control_b low) against the nearest crossing, and its width."""
    rises = measure.crossings(time, control, level, "rise")
    rises = rises[rises > after]
    falls_b = measure.crossings(time, control_b, level, "fall")
    falls_b = falls_b[falls_b > after]
    if rises.size == 0 or falls_b.size == 0:
        raise measure.MeasurementError("no window after the reference edge")
    falls = measure.crossings(time, control, level, "fall")
    falls = falls[falls > rises[0]]
    rises_b = measure.crossings(time, control_b, level, "rise")
    rises_b = rises_b[rises_b > falls_b[0]]
    if falls.size == 0 or rises_b.size == 0:
        raise measure.MeasurementError("the window does not close")
    opening = (rises[0] + falls_b[0]) / 2
    closing = (falls[0] + rises_b[0]) / 2
    centre = (opening + closing) / 2
    nearest = crossings[numpy.argmin(numpy.abs(crossings - centre))]
    return centre, nearest, closing - opening


def cycle_charge(time, current, start, stop):
    """Charge of a current over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 3:
        raise measure.MeasurementError("too few samples to integrate the charge")
    return float(numpy.trapezoid(current[inside], time[inside]))


# DECKS

@dataclass
class Setup:
    corner: str
    vdd: float
    header: Path
    library: Path
    workdir: Path
    cpu: dict = field(default_factory=dict)


def kit_cells(text):
    """Kit standard cells that the netlist and the top level use and do not define."""
    blocks, _ = loopdeck.split_subcircuits(text)
    defined = {name.lower() for name in blocks}
    used = {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text, flags=re.I)}
    used |= {"sky130_fd_sc_hd__inv_1"}
    missing = sorted(used - defined)
    kit, _ = loopdeck.split_subcircuits(loopdeck.KIT_CELLS.read_text())
    kit = {name.lower(): body for name, body in kit.items()}
    absent = [name for name in missing if name not in kit]
    if absent:
        raise BenchError("kit cells not found: " + " ".join(absent))
    return "\n\n".join(kit[name] for name in missing) + "\n"


def ring_core_only(text=None):
    """The ring_core subcircuit of the top level, the loads that the ring carries in the clock generator,
    after the top level's own subcircuits that it instances."""
    blocks, _ = loopdeck.split_subcircuits(loopdeck.TOP.read_text() if text is None else text)
    if "ring_core" not in blocks:
        raise BenchError(f"no ring_core in {loopdeck.TOP}")
    wanted, queue = [], ["ring_core"]
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        wanted.append(name)
        cards = re.sub(r"\n\+", " ", blocks[name]).splitlines()[1:]
        for card in cards:
            words = card.split()
            if words and words[0].lower().startswith("x") and words[-1] in blocks:
                queue.append(words[-1])
    return "\n\n".join(blocks[name] for name in reversed(wanted))


def deck(setup, codes, beta, edges, tstop, period, steps):
    range_code, band, vctrl = codes
    vdd = setup.vdd
    levels = {f"range{bit}": (range_code >> bit) & 1 for bit in range(2)}
    levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(5)})
    levels.update({f"beta{bit}": (beta >> bit) & 1 for bit in range(3)})
    sources = "\n".join(f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items())
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + EDGE, 0.0)]
    points.append((max(tstop, points[-1][0] + EDGE), 0.0))
    reference = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    step = period / steps
    return f"""* injector beta, window and common-mode charge, {len(edges)} reference edges
.include {setup.header}
.include {setup.library}
.options method=trap

** supply, enables and codes
vdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vctrl vctrl 0 {vctrl:.6f}
{sources}

** reference through the pad resistance
vref_source ref_source 0 pwl({reference})
rref ref_source ref 50

** bias, ring core and pulse generator
xbias vdd 0 en_bias vbn vbp vbn_ring vbn_pulse bias
xcore vdd 0 en vbn_ring vbn vctrl range1 range0 band4 band3 band2 band1 band0 beta2 beta1 beta0
+ ck_s pulse hi_p hi_n hq_p hq_n p0 p1 p2 p3 n0 n1 n2 n3
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_n0 tap_n1 tap_n2 tap_n3 ring_core
xpulse_gen vdd 0 ref vbn_pulse tap_p1 ck_s pulse strobe pulse_gen

** loads of the top level
* Kit inverters on the held outputs stand in for the detector's comparator inputs.
xload_hi_p hi_p 0 0 vdd vdd load_hi_p sky130_fd_sc_hd__inv_1
xload_hi_n hi_n 0 0 vdd vdd load_hi_n sky130_fd_sc_hd__inv_1
xload_hq_p hq_p 0 0 vdd vdd load_hq_p sky130_fd_sc_hd__inv_1
xload_hq_n hq_n 0 0 vdd vdd load_hq_n sky130_fd_sc_hd__inv_1
cw_ck_s ck_s 0 10f
cw_pulse pulse 0 6f
cw_strobe strobe 0 8f
cw_vbn vbn 0 10f

.control
set num_threads=1
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{wave_file}} {" ".join(COLUMNS)}
rusage trantime
.endc
.end
"""


def simulate(setup, name, codes, beta, edges, tstop, period, steps):
    wave, log = loopdeck.run_ngspice(deck(setup, codes, beta, edges, tstop, period, steps), setup.workdir, name)
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+]+)", log)
    if not seconds:
        raise BenchError(f"{name}: ngspice printed no analysis time")
    setup.cpu[name] = float(seconds.group(1))
    columns = measure.read_wrdata(wave, COLUMNS)
    if columns["time"][-1] < 0.999 * tstop:
        raise BenchError(f"{name}: the run stopped at {columns['time'][-1]:.4g} s")
    return columns


# ONE MULTIPLIER

@dataclass
class Kick:
    lead_in: float             # the reference edge before the kick
    edge: float
    free: numpy.ndarray        # crossings of I before the run's first edge
    before: numpy.ndarray      # crossings of I between the first period's fall and the kick
    after: numpy.ndarray       # crossings of I after the kick period's fall
    held: float
    held_q: float              # held Q at the same instant, a quarter cycle from the zero of I
    centre: float              # window centre less the nearest p3/n3 crossing, cycles
    width: float
    charge_p: float
    charge_n: float
    current: numpy.ndarray     # held-I dependent current is the difference between two kicks
    period: float


class Multiplier:
    def __init__(self, setup, multiplier):
        self.setup = setup
        self.multiplier = multiplier
        self.beta = RESET_CODE[multiplier]
        self.period = 1 / (multiplier * F_REF)
        range_code, band, vctrl = ring_codes(setup.corner, multiplier * 50)
        self.codes = (range_code, band, vctrl)
        self.clock_delay = None

    def name(self, tag):
        return f"m{self.multiplier}_{tag}"

    def tune(self):
        """v_ctrl for M times the reference, free-running ring with one reference edge for the clock delay.

        When v_ctrl reaches a limit on the wrong side of the target, the band moves by the steps that the
        remaining ratio needs and the search starts again from the table's v_ctrl, as the logic's band step
        on the v_ctrl flags would."""
        target = self.multiplier * F_REF
        tried = []
        range_code, band, vctrl = self.codes
        start = vctrl
        points = []
        for run in range(TUNING_RUNS + BAND_MOVES * TUNING_RUNS):
            probe = SETTLE + FIT_WINDOW
            columns = simulate(self.setup, self.name(f"tune{run}"), (range_code, band, vctrl), self.beta,
                               [probe], probe + 1e-9, self.period, STEPS_PER_CYCLE["frequency"])
            time = columns["time"]
            rises = measure.crossings(time, columns["v(p0)"] - columns["v(n0)"], 0.0, "rise")
            rises = rises[(rises > SETTLE) & (rises < probe)]
            if rises.size < 4:
                raise BenchError(f"M{self.multiplier}: the ring gave {rises.size} cycles after start-up")
            frequency = measure.frequency(rises)
            clock = measure.crossings(time, columns["v(ck_s)"], self.setup.vdd / 2, "rise")
            clock = clock[clock > probe]
            if clock.size != 1:
                raise BenchError(f"M{self.multiplier}: {clock.size} clock edges after the probe edge")
            self.clock_delay = clock[0] - probe
            every = measure.crossings(time, columns["v(p0)"] - columns["v(n0)"], 0.0, "rise")
            self.free_line = crossing_line(every[(every > FREE_START) & (every < FREE_END)])
            tried.append((vctrl, frequency))
            points.append((band, vctrl, frequency))
            if abs(frequency - target) < FREQUENCY_TOLERANCE:
                self.codes = (range_code, band, vctrl)
                return frequency
            railed = (vctrl >= VCTRL_LIMITS[1] and frequency < target) or (vctrl <= VCTRL_LIMITS[0] and frequency > target)
            if railed or len(tried) == TUNING_RUNS:
                moves = sum(1 for a, b in zip(points, points[1:]) if a[0] != b[0])
                if not railed or moves == BAND_MOVES:
                    break
                # A lower band is faster; one band is about BAND_STEP of the frequency.
                steps = int(numpy.ceil(abs(numpy.log(target / frequency)) / BAND_STEP)) + 1
                band = int(numpy.clip(band + (-steps if frequency < target else steps), 0, 31))
                vctrl, tried = start, []
                continue
            if len(tried) == 1:
                step = (target - frequency) / (TUNING_GAIN * target)
            else:
                (v0, f0), (v1, f1) = tried[-2:]
                if f1 == f0:
                    break
                step = (target - f1) * (v1 - v0) / (f1 - f0)
            vctrl = float(numpy.clip(vctrl + numpy.clip(step, -0.3, 0.3), *VCTRL_LIMITS))
        raise BenchError(f"M{self.multiplier}: no v_ctrl gives {target / 1e6:.0f} MHz, tried " +
                         ", ".join(f"band {b} {v:.3f} V {f / 1e6:.2f} MHz" for b, v, f in points))

    def run(self, tag, lead, line):
        """A first period and a kick period, both at the same advance of the ring over the reference edge."""
        period, offset = line
        first = offset + numpy.ceil((SETTLE - offset) / period) * period + lead * period
        edges = [first, first + T_REF]
        tstop = edges[-1] + T_REF / 2 + 8e-9
        columns = simulate(self.setup, self.name(tag), self.codes, self.beta, edges, tstop, self.period,
                           STEPS_PER_CYCLE["kick"])
        return self.kick(columns, edges)

    def kick(self, columns, edges):
        vdd = self.setup.vdd
        time = columns["time"]
        rises = measure.crossings(time, columns["v(p0)"] - columns["v(n0)"], 0.0, "rise")
        stage3 = measure.crossings(time, columns["v(p3)"] - columns["v(n3)"], 0.0, "both")
        lead_in, edge = edges
        free = rises[(rises > FREE_START) & (rises < lead_in)]
        before = rises[(rises > lead_in + T_REF / 2 + SKIP) & (rises < edge)]
        after = rises[rises > edge + T_REF / 2 + SKIP]
        period = crossing_line(before)[0]
        centre, nearest, width = window_centre(time, columns["v(xcore.xfrontend.x_inj.win)"],
                                               columns["v(xcore.xfrontend.x_inj.win_b)"], vdd / 2, edge, stage3)
        opening = nearest - 0.5 * period
        held = numpy.interp(opening, time, columns["v(hi_p)"] - columns["v(hi_n)"])
        held_q = numpy.interp(opening, time, columns["v(hq_p)"] - columns["v(hq_n)"])
        # Charge over the ring cycle that holds the window, less the cycle before, so the ring's own swing
        # on the switch junctions cancels.
        index = int(numpy.searchsorted(stage3, nearest))
        if index < 3 or index + 1 >= stage3.size:
            raise measure.MeasurementError("the window is too close to the end of the run")
        start, middle, stop = stage3[index - 3], stage3[index - 1], stage3[index + 1]
        charge = {}
        for side in ("p", "n"):
            current = columns[f"v.xcore.xring.vinj_{side}#branch"]
            charge[side] = (cycle_charge(time, current, middle, stop) - cycle_charge(time, current, start, middle))
        grid = nearest + numpy.linspace(-0.5, 0.5, 401) * period
        differential = (numpy.interp(grid, time, columns["v.xcore.xring.vinj_p#branch"]) -
                        numpy.interp(grid, time, columns["v.xcore.xring.vinj_n#branch"])) / 2
        return Kick(lead_in, edge, free, before, after, float(held), float(held_q), (centre - nearest) / period,
                    width / period, charge["p"], charge["n"], differential, period)

    def zero(self):
        """Lead at which the held I at the kick edge is near zero, with the shift of one period measured.

        The first run is placed on the free-running crossings of the last tuning run. Those ran at the
        coarser step of the frequency runs, so the kick runs' own crossings before the first edge, the same
        in every kick run, place the later runs."""
        line = self.free_line
        lead = -(self.clock_delay - 20e-12) / self.period
        shift = 0.0
        tried = []
        for run in range(1, ZERO_RUNS + 1):
            kick = self.run(f"zero{run}", lead - shift, line)
            line = crossing_line(kick.free)
            lead_in_lead = lead_over(kick.lead_in, line)
            kick_lead = lead_over(kick.edge, crossing_line(kick.before))
            shift = kick_lead - lead_in_lead
            tried.append((kick_lead, kick.held))
            print(f"M{self.multiplier} zero run {run}: lead {kick_lead:+.4f} cycle, held I {kick.held:+.3f} V",
                  file=sys.stderr, flush=True)
            if abs(kick.held) < HELD_TOLERANCE:
                return line, lead, shift, kick
            slope = HELD_SLOPE
            if len(tried) > 1 and tried[-1][0] != tried[-2][0]:
                # Secant slope of the last two kicks, bounded so that one odd run cannot throw the search.
                (x0, v0), (x1, v1) = tried[-2:]
                slope = float(numpy.clip((v1 - v0) / (x1 - x0), HELD_SLOPE / 4, HELD_SLOPE * 3))
            lead = kick_lead - float(numpy.clip(kick.held, -HELD_LIMIT, HELD_LIMIT)) / slope
        if abs(tried[-1][1]) < 2 * HELD_TOLERANCE:
            return line, lead, shift, kick
        raise BenchError(f"M{self.multiplier}: the held I found no zero, " +
                         ", ".join(f"{x:+.4f} cycle {v:+.3f} V" for x, v in tried))

    def kick_leads(self, lead, shift, crossing):
        """Advances of the late and early kicks either side of the zero at one crossing of I."""
        offset = 0.0 if crossing == "rise" else 0.5
        return {"late": lead - shift + offset + ERROR_UI, "early": lead - shift + offset - ERROR_UI}

    def pair(self, late, early, crossing, zero=None):
        """beta and the centroid of the held-I dependent current from kicks either side of the zero.

        With the zero run given (rising crossing), each kick's own phase move against it is returned too,
        as g at both signs of the error."""
        lag_before = phase_difference(late.before[-6:], early.before, late.period)
        lag_after = phase_difference(late.after, early.after, late.period)
        lead_difference = (late.edge - early.edge) / late.period - lag_before
        shift_difference = -(lag_after - lag_before)
        if abs(lead_difference) < ERROR_UI:
            raise BenchError(f"M{self.multiplier} {crossing}: the kicks are only {lead_difference:.4f} cycle apart")
        # Both lags are taken against the early kick, so its own shift and error are zero.
        beta = measure.injection_beta(shift_difference, 0.0, lead_difference, 0.0)
        phase = numpy.linspace(-0.5, 0.5, 401)
        difference = late.current - early.current
        inside = numpy.abs(phase) < 0.3
        area = numpy.trapezoid(difference[inside], phase[inside])
        if area == 0:
            raise measure.MeasurementError("no held-I dependent current in the window")
        centroid = numpy.trapezoid(phase[inside] * difference[inside], phase[inside]) / area
        window = numpy.abs(phase - late.centre) < late.width / 2 + WINDOW_MARGIN
        outside = numpy.trapezoid(numpy.where(window, 0.0, difference), phase) * late.period
        charge = numpy.trapezoid(difference, phase) * late.period
        slope = (late.held - early.held) / lead_difference
        result = dict(beta=beta, centroid=float(centroid), slope=slope, held=(late.held, early.held),
                      centre=(late.centre + early.centre) / 2, outside=float(outside),
                      sensitivity=shift_difference / charge)
        if zero is not None:
            result["moves"] = {name: move_against(kick, zero) for name, kick in (("late", late), ("early", early))}
        return result

    def curve_leads(self, lead, shift, errors):
        """Advances of the extra kicks at the rising crossing, keyed by run tag."""
        return {f"{'ahead' if error > 0 else 'behind'}{round(abs(error) * 1000):03d}": lead - shift + error
                for error in errors}

    def measure(self, crossings=("rise", "fall"), curve_errors=()):
        frequency = self.tune()
        line, lead, shift, zero = self.zero()
        results = {"frequency_mhz": frequency / 1e6, "held_zero_v": zero.held,
                   "cm_charge_fc": (zero.charge_p + zero.charge_n) / 2 * 1e15,
                   "static_charge_fc": (zero.charge_p - zero.charge_n) / 2 * 1e15,
                   "window_width_cycles": zero.width, "centre_cycles": zero.centre,
                   "held_limit_v": abs(zero.held_q)}
        # The kick runs are independent, so they run side by side.
        runs = {(crossing, side): advance for crossing in crossings
                for side, advance in self.kick_leads(lead, shift, crossing).items()}
        extra = self.curve_leads(lead, shift, curve_errors) if "rise" in crossings else {}
        runs.update({("rise", tag): advance for tag, advance in extra.items()})
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            kicks = {key: pool.submit(self.run, f"{key[0]}_{key[1]}", advance, line) for key, advance in runs.items()}
            kicks = {key: future.result() for key, future in kicks.items()}
        for crossing in crossings:
            results[crossing] = self.pair(kicks[crossing, "late"], kicks[crossing, "early"], crossing,
                                          zero if crossing == "rise" else None)
        if extra:
            results["rise"]["moves"].update({tag: move_against(kicks["rise", tag], zero) for tag in extra})
        return results


def move_against(kick, zero):
    """The ring's advance over the zero run at the kick edge, and the phase that the kick moved it by
    against the zero run's own kick, both in cycles (positive: the ring ahead, moved ahead)."""
    lag_before = phase_difference(kick.before[-6:], zero.before, kick.period)
    lag_after = phase_difference(kick.after, zero.after, kick.period)
    return (kick.edge - zero.edge) / kick.period - lag_before, -(lag_after - lag_before)


def injection_both_signs(moves, static_kick):
    """Phase moved by the rising-crossing kicks with the ring ahead and behind by the same error.

    Each move is taken against the zero run, whose own kick is the static kick of a window at zero held I,
    so that kick is added back. The two kicks sit at slightly different errors, so each move is scaled to
    their mean error, which the injector's response is linear enough over."""
    (advance_late, move_late), (advance_early, move_early) = moves["late"], moves["early"]
    if advance_late <= 0 or advance_early >= 0:
        raise measure.MeasurementError(
            f"the kicks are not either side of the zero run ({advance_late:+.4f}, {advance_early:+.4f} cycle)")
    error = (advance_late - advance_early) / 2
    return {"kick_error_cycles": error, "shift_advance_cycles": static_kick + move_late * error / advance_late,
            "shift_retard_cycles": static_kick + move_early * error / -advance_early}


def kick_curve(moves):
    """g against the error at the rising crossing, as [error, g] pairs in cycles sorted by error.

    Each kick run's move is taken against the zero run, so g is the phase that the window takes off the
    ring beyond what it takes at zero held I, the model's g (lead positive, g positive for a ring pulled
    back)."""
    return sorted([float(advance), float(-move)] for advance, move in moves.values())


def zero_kick(results):
    """Phase kick of the differential charge at zero held I, from the ring's response to the kick pairs."""
    sensitivity = numpy.mean([results[c]["sensitivity"] for c in ("rise", "fall")])
    return float(results["static_charge_fc"] * 1e-15 * sensitivity)


def environment():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(key)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    blocks, _ = loopdeck.split_subcircuits(text)
    for cell in ("bias", "ring", "frontend", "injector", "sample_hold", "pulse_gen"):
        if cell not in blocks:
            raise BenchError(f"no subcircuit {cell} in {netlist}")
    core = ring_core_only()
    library = workdir / "injector_cells.spice"
    library.write_text(text + "\n" + core + "\n" + kit_cells(text + core))
    return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), header, library, workdir)


def measure_all(setup, multipliers, workers):
    """Every multiplier side by side, one ngspice process each. A multiplier that fails does not stop the
    others; its figures are missing and its reason is in the list of failures."""
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {m: pool.submit(lambda m=m: Multiplier(setup, m).measure()) for m in multipliers}
        for m, future in futures.items():
            try:
                results[m] = future.result()
            except (BenchError, loopdeck.SimulationError, measure.MeasurementError) as error:
                failures.append(f"M{m}: {error}" if not str(error).startswith(f"M{m}") else str(error))
    return results, failures


def figures(results, multipliers):
    """The bench's figures by name, in print order, for the multipliers that finished."""
    lines = []
    for m in multipliers:
        if m not in results:
            continue
        r = results[m]
        for crossing in ("rise", "fall"):
            lines.append((f"beta_m{m}_{crossing}", f"{r[crossing]['beta']:.4f}"))
        lines.append((f"centre_m{m}_cycles", f"{r['centre_cycles']:.4f}"))
        lines.append((f"cm_charge_m{m}_fc", f"{abs(r['cm_charge_fc']):.3f}"))
        lines.append((f"zero_kick_m{m}_cycles", f"{zero_kick(r):.4f}"))
        lines.append((f"injection_centroid_m{m}_cycles",
                      f"{(r['rise']['centroid'] + r['fall']['centroid']) / 2:.4f}"))
        lines.append((f"static_charge_m{m}_fc", f"{r['static_charge_fc']:.3f}"))
        lines.append((f"outside_charge_m{m}_fc",
                      f"{measure.largest_magnitude([r['rise']['outside'], r['fall']['outside']]) * 1e15:.3f}"))
        lines.append((f"held_zero_m{m}_v", f"{r['held_zero_v']:.3f}"))
        lines.append((f"held_slope_m{m}_v_per_cycle", f"{r['rise']['slope']:.2f}"))
        lines.append((f"held_limit_m{m}_v", f"{r['held_limit_v']:.3f}"))
        both = injection_both_signs(r['rise']['moves'], zero_kick(r))
        lines.append((f"shift_advance_m{m}_cycles", f"{both['shift_advance_cycles']:.4f}"))
        lines.append((f"shift_retard_m{m}_cycles", f"{both['shift_retard_cycles']:.4f}"))
        lines.append((f"kick_error_m{m}_cycles", f"{both['kick_error_cycles']:.4f}"))
        lines.append((f"window_width_m{m}_cycles", f"{r['window_width_cycles']:.4f}"))
    return lines


def main():
    parser = argparse.ArgumentParser(description="beta, window centre and common-mode charge of the injector")
    parser.add_argument("--multipliers", default=os.environ.get("INJECTOR_MULTIPLIERS", "16,12"),
                        help="comma-separated list of M, default 16,12")
    arguments = parser.parse_args()
    try:
        multipliers = [int(m) for m in arguments.multipliers.split(",")]
    except ValueError:
        print(f"injector bench: bad multiplier list {arguments.multipliers!r}", file=sys.stderr)
        return 2
    if not multipliers or any(m not in RESET_CODE for m in multipliers):
        print(f"injector bench: multipliers must be among {sorted(RESET_CODE)}", file=sys.stderr)
        return 2
    try:
        workers = int(os.environ.get("INJECTOR_WORKERS", "2"))
    except ValueError:
        workers = 0
    if workers < 1:
        print(f"injector bench: bad INJECTOR_WORKERS {os.environ.get('INJECTOR_WORKERS')!r}", file=sys.stderr)
        return 2
    try:
        setup = environment()
    except (BenchError, loopdeck.SimulationError) as error:
        print(f"injector bench failed: {error}", file=sys.stderr)
        return 1
    results, failures = measure_all(setup, multipliers, workers)
    try:
        lines = figures(results, multipliers)
    except measure.MeasurementError as error:
        lines = []
        failures.append(str(error))
    for name, value in lines:
        print(f"{name} = {value}")

    # WORST OF THE MULTIPLIERS RUN
    if results:
        done = [results[m] for m in multipliers if m in results]
        print(f"beta_least_margin = "
              f"{measure.least_margin([r[c]['beta'] for r in done for c in ('rise', 'fall')], *BETA_BOUNDS):.4f}")
        print(f"centre_least_margin_cycles = "
              f"{measure.least_margin([r['centre_cycles'] for r in done], *CENTRE_BOUNDS):.4f}")
        print(f"cm_charge_largest_fc = {abs(measure.largest_magnitude([r['cm_charge_fc'] for r in done])):.3f}")
        print(f"zero_kick_largest_cycles = {measure.largest_magnitude([zero_kick(r) for r in done]):.4f}")
    print(f"cpu_s = {sum(setup.cpu.values()):.0f}")
    for failure in failures:
        print(f"injector bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
