#!/usr/bin/env python3
import argparse
import csv
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loopdeck  # noqa: E402
import ring_codes  # noqa: E402
from joniq import measure  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
BAND_HZ = (10e3, 25e6)
OFFSETS = numpy.geomspace(BAND_HZ[0], BAND_HZ[1], 400)
SOURCES = ["ring", "starve_bias", "front_end", "pulse_gen", "pd_wander", "reference"]
EDGE = 100e-12

# IMPULSE SENSITIVITY RUN
KICK_CHARGE = 1.5e-15        # C, differential: into p3 and out of n3
KICK_WIDTH = 20e-12
KICKS = 40
KICK_SPACING = 3             # ring cycles between kicks
KICK_RECOVERY = 1.0          # cycles after a kick before crossings count
SETTLE = 20e-9
STEPS_PER_CYCLE = 200
STARVE_STEP = 3e-3           # V added to vbn_ring after the kicks
STEP_SETTLE = 3e-9
STEP_WINDOW = 6e-9

# NOISE RUN
STATES = 32                  # bias points of stage 3 over one cycle
NOISE_SWEEP = (1e3, 2e10, 10)    # start, stop, points a decade
SH_LOAD = 6e-15              # wire load on each held output, as ring_core
# Stage devices whose flicker is read one by one; the foot's devices go through the ring's gain instead
# (device: kit model); the drivers MNP and MNN are lvt
STAGE_DEVICES = {"xmpp": "pfet_01v8", "xmlpp": "pfet_01v8", "xmnp": "nfet_01v8_lvt", "xmlnp": "nfet_01v8",
                 "xmpn": "pfet_01v8", "xmlpn": "pfet_01v8", "xmnn": "nfet_01v8_lvt", "xmlnn": "nfet_01v8",
                 "xmholdp": "pfet_01v8", "xmdump": "pfet_01v8", "xmholdn": "nfet_01v8", "xmdumn": "nfet_01v8"}

# LOOP AND BUDGETS
MULTIPLIER = 16
RESET_CODE = {12: 5, 13: 4, 14: 4, 15: 3, 16: 3}
PD_THRESHOLD = 16
PD_PERIODS = 40000
PD_DISCARD = 8000
REFERENCE_JITTER_S = 1e-12   # crystal reference, an assumption
# Rising and falling crossing of I at the reset code, M = 16, from the injector note (schematic, 27d3fb7).
# The loop may hold either crossing, so the lower beta is used.
DEFAULT_BETA = {"typical": (0.2442, 0.2318), "slow": (0.1860, 0.1372), "fast": (0.2627, 0.2556)}
# PD pump step up times the ring gain at the 800 MHz code, from the pump bench (6bdafab) and the loop
# bench's tuning (c5cec8a), for runs without model parameters.
DEFAULT_PD_STEP_HZ = {"typical": 0.249e-3 * 164.7e6, "slow": 0.271e-3 * 97.4e6, "fast": 0.221e-3 * 281.9e6}
DEFAULT_PD_LATENCY = 1
# Blocks that these runs do not simulate, at their budget in the architecture's block table (mW)
BUDGET_MW = {"detector": 0.2, "prescaler": 0.4, "out_buffer": 1.3}


class JitterError(RuntimeError):
    pass


# SPECTRA

def check_spectrum(frequency, density, name):
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise JitterError(f"{name}: frequency and density must be matching lists of two or more points")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(density))):
        raise JitterError(f"{name}: not finite")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise JitterError(f"{name}: frequencies must be positive and increasing")
    if numpy.any(density < 0):
        raise JitterError(f"{name}: negative density")
    return frequency, density


def integrate(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of a density over [low, high], log-log interpolated between its points."""
    frequency, density = check_spectrum(frequency, density, "integrate")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise JitterError(f"band {low:g} to {high:g} Hz is outside the spectrum {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = numpy.geomspace(low, high, 2000)
    values = interpolate(frequency, density, grid)
    return float(numpy.trapezoid(values, grid))


def interpolate(frequency, density, at):
    """Density at the given frequencies, linear in log-log, zero where the density is zero."""
    floor = 1e-300
    logs = numpy.interp(numpy.log(at), numpy.log(frequency), numpy.log(numpy.maximum(density, floor)))
    values = numpy.exp(logs)
    return numpy.where(values <= 10 * floor, 0.0, values)


def bin_edges(frequency):
    """Edges of bins centred, on a log scale, on each point of a grid."""
    middle = numpy.sqrt(frequency[1:] * frequency[:-1])
    return numpy.concatenate(([frequency[0] ** 2 / middle[0]], middle, [frequency[-1] ** 2 / middle[-1]]))


def band_power(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral over [low, high] of a density held constant over each point's bin.

    Unlike integrate, this keeps the power of a tone carried onto one bin of the grid (banded).
    """
    frequency, density = check_spectrum(frequency, density, "band power")
    edges = bin_edges(frequency)
    if low < edges[0] * (1 - 1e-9) or high > edges[-1] * (1 + 1e-9):
        raise JitterError(f"band {low:g} to {high:g} Hz is outside the grid {frequency[0]:g} to {frequency[-1]:g} Hz")
    width = numpy.clip(numpy.minimum(edges[1:], high) - numpy.maximum(edges[:-1], low), 0.0, None)
    return float(numpy.sum(density * width))


def rms_jitter_s(frequency, phase_cycles2, carrier_hz, low=BAND_HZ[0], high=BAND_HZ[1]):
    """rms jitter in seconds from a single-sided phase density in cycles^2/Hz on a grid that spans the band."""
    return math.sqrt(band_power(frequency, phase_cycles2, low, high)) / carrier_hz


def phase_noise_dbc(phase_cycles2):
    """Single-sided phase noise L(f) in dBc/Hz from a phase density in cycles^2/Hz."""
    return 10 * numpy.log10((2 * math.pi) ** 2 * numpy.asarray(phase_cycles2) / 2)


def phase_density_from_dbc(dbc):
    return 2 * 10 ** (numpy.asarray(dbc, dtype=float) / 10) / (2 * math.pi) ** 2


def fom_db(jitter_s, power_mw):
    if not (jitter_s > 0 and power_mw > 0):
        raise JitterError(f"the figure of merit needs positive jitter and power, got {jitter_s} s and {power_mw} mW")
    return 10 * math.log10(jitter_s ** 2 * power_mw)


# LOOP TRANSFERS
# The sampled loop seen at the sampling instants, z = exp(j 2 pi f / f_ref).

def unit_circle(frequency, f_ref=F_REF):
    return numpy.exp(2j * math.pi * numpy.asarray(frequency, dtype=float) / f_ref)


def high_pass(frequency, beta, f_ref=F_REF):
    """|(z - 1) / (z - (1 - beta))|^2, from the ring's own phase to the output."""
    check_beta(beta)
    z = unit_circle(frequency, f_ref)
    return numpy.abs((z - 1) / (z - (1 - beta))) ** 2


def low_pass(frequency, beta, f_ref=F_REF):
    """|beta / (z - (1 - beta))|^2, from an error in the sampled phase to the output."""
    check_beta(beta)
    z = unit_circle(frequency, f_ref)
    return numpy.abs(beta / (z - (1 - beta))) ** 2


def check_beta(beta):
    if not 0 < beta < 1:
        raise JitterError(f"beta must lie between 0 and 1, got {beta}")


def free_phase(frequency, frequency_density):
    """Phase density in cycles^2/Hz of a ring whose frequency has the given density (Hz^2/Hz)."""
    frequency = numpy.asarray(frequency, dtype=float)
    return numpy.asarray(frequency_density) / (2 * math.pi * frequency) ** 2


def sampled_density(frequency, density, at, f_ref=F_REF, window_s=0.0):
    """Single-sided density of a noise sampled once a reference period, seen below f_ref / 2.

    With window_s the noise is averaged over that time before it is sampled. The part below f_ref / 2
    passes as it is; the rest folds down, spread evenly.
    """
    frequency, density = check_spectrum(frequency, density, "sampled noise")
    if window_s > 0:
        density = density * numpy.sinc(frequency * window_s) ** 2
    nyquist = f_ref / 2
    above = frequency >= nyquist
    folded = 0.0
    if numpy.count_nonzero(above) >= 2:
        folded = float(numpy.trapezoid(density[above], frequency[above])) * 2 / f_ref
    return interpolate(frequency, density, numpy.asarray(at, dtype=float)) + folded


def white_level(frequency, density, around):
    """Density at a frequency, log-log interpolated."""
    frequency, density = check_spectrum(frequency, density, "white level")
    return float(interpolate(frequency, density, numpy.array([around]))[0])


# IMPULSE SENSITIVITY

def kick_shifts(series, kicks, period_guess, recovery=KICK_RECOVERY):
    """Phase shift of each kick in cycles (lead positive), and the ring's period.

    series maps a name to crossing times that repeat once a cycle (one stage, one direction). Every
    series shares one period, with a slow drift, and each kick delays all of them alike, so one
    least-squares fit over every crossing gives each kick's delay. Crossings from just before a kick
    to recovery cycles after it are left out, because the ring's amplitude is still settling there.
    """
    kicks = numpy.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or numpy.any(numpy.diff(kicks) <= 0):
        raise JitterError("kick times must be increasing")
    if not series:
        raise JitterError("no crossings")
    names = sorted(series)
    start = min(float(numpy.min(series[name])) for name in names)
    rows, times = [], []
    for column, name in enumerate(names):
        edges = numpy.asarray(series[name], dtype=float)
        if edges.ndim != 1 or edges.size < 4 or not numpy.all(numpy.isfinite(edges)):
            raise JitterError(f"crossings {name} are too few or not finite")
        spacing = numpy.diff(edges) / period_guess
        if numpy.any(numpy.abs(spacing - numpy.rint(spacing)) > 0.2) or numpy.any(spacing < 0.8):
            raise JitterError(f"crossings {name} skip or repeat a cycle")
        cycle = numpy.rint((edges - edges[0]) / period_guess) + numpy.rint((edges[0] - start) / period_guess)
        for edge, count in zip(edges, cycle):
            before = int(numpy.searchsorted(kicks, edge))
            if before < kicks.size and kicks[before] - edge < 0.1 * period_guess:
                continue
            if before > 0 and edge - kicks[before - 1] < recovery * period_guess:
                continue
            row = numpy.zeros(len(names) + 2 + kicks.size)
            row[column] = 1.0
            row[len(names)] = count
            row[len(names) + 1] = (count / 100.0) ** 2
            row[len(names) + 2:len(names) + 2 + before] = 1.0
            rows.append(row)
            times.append(edge - start)
    matrix = numpy.array(rows)
    if matrix.ndim != 2 or matrix.shape[0] < matrix.shape[1] + 8:
        raise JitterError("too few crossings between the kicks")
    if numpy.any(matrix[:, len(names) + 2:].sum(axis=0) == 0):
        raise JitterError("a kick has no crossings after it")
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.array(times), rcond=None)
    period = float(solution[len(names)])
    residual = numpy.array(times) - matrix @ solution
    delays = solution[len(names) + 2:]
    shifts = -delays / period
    scatter = float(numpy.std(residual) / period)
    if scatter > 0.1 * numpy.sqrt(numpy.mean(shifts ** 2)):
        raise JitterError(f"the crossings scatter by {scatter:.2e} cycle about the fit, too much beside the shifts")
    return shifts, period, scatter


def kick_phases(kicks, reference_rises, period):
    """Phase of each kick after the last rising crossing of the reference stage before it, in cycles."""
    reference_rises = numpy.asarray(reference_rises, dtype=float)
    index = numpy.searchsorted(reference_rises, kicks) - 1
    if numpy.any(index < 0):
        raise JitterError("a kick comes before the first crossing of the reference stage")
    return numpy.mod((numpy.asarray(kicks) - reference_rises[index]) / period, 1.0)


def periodic_profile(phase, values, points=200):
    """Values on an even grid over one cycle, linear between the measured phases and wrapping round."""
    phase = numpy.asarray(phase, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if phase.size < 8 or phase.shape != values.shape:
        raise JitterError("at least 8 phases with one value each are needed")
    order = numpy.argsort(phase)
    grid = (numpy.arange(points) + 0.5) / points
    return grid, numpy.interp(grid, phase[order], values[order], period=1.0)


# DECKS

@dataclass
class Setup:
    corner: str
    vdd: float
    header: Path
    library: Path
    workdir: Path
    codes: tuple                 # range, band, v_ctrl of the 800 MHz code
    beta_code: int


def code_sources(setup):
    range_code, band, _ = setup.codes
    levels = {f"range{bit}": (range_code >> bit) & 1 for bit in range(2)}
    levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(5)})
    levels.update({f"beta{bit}": (setup.beta_code >> bit) & 1 for bit in range(3)})
    return "\n".join(f"v{name} {name} 0 {setup.vdd if level else 0}" for name, level in levels.items())


def kick_times(period):
    """Kicks KICK_SPACING cycles apart, each a golden-ratio step further round the cycle."""
    first = SETTLE + 3 * period
    return numpy.array([first + index * KICK_SPACING * period + ((index * 0.6180339887) % 1.0) * period
                        for index in range(KICKS)])


def plan(period):
    kicks = kick_times(period)
    step = kicks[-1] + 4 * period
    stop = step + STEP_SETTLE + STEP_WINDOW
    references = numpy.arange(SETTLE + 5e-9, step, T_REF)
    return kicks, step, stop, references


TRAN_COLUMNS = ["v(p0)", "v(n0)", "v(p1)", "v(n1)", "v(p2)", "v(n2)", "v(p3)", "v(n3)",
                "v(xpulse.net1)", "v(ck_pulse)", "v(ref)", "v(vbn_ring)",
                "v(hi_p)", "v(hi_n)", "vdd#branch", "vdd_pulse#branch", "v.xcore.xring.vsupply#branch"]


def kick_deck(setup, period):
    _, _, vctrl = setup.codes
    vdd = setup.vdd
    kicks, step, stop, references = plan(period)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    kick_points = [(0.0, 0.0)]
    for time in kicks:
        kick_points += [(time - KICK_WIDTH / 2, 0.0), (time, peak), (time + KICK_WIDTH / 2, 0.0)]
    reference_points = [(0.0, 0.0)]
    for time in references:
        reference_points += [(time, 0.0), (time + EDGE, vdd), (time + T_REF / 2, vdd), (time + T_REF / 2 + EDGE, 0.0)]
    reference_points.append((stop, 0.0))
    time_step = period / STEPS_PER_CYCLE
    return f"""* ring impulse sensitivity, {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC on p3 and n3, then a starve step
.include {setup.header}
.include {setup.library}
.include {loopdeck.TOP}
.options method=trap

** supplies, enables and codes
vdd vdd 0 {vdd}
vdd_pulse vdd_pulse 0 {vdd}
vdd_load vdd_load 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vctrl vctrl 0 {vctrl:.6f}
{code_sources(setup)}

** bias and ring core, sampling clock held low through 50 ohm
xbias vdd 0 vdd vbn vbp vbn_bias vbn_pulse bias
* The starve line steps by {STARVE_STEP * 1e3:g} mV after the kicks, which gives the ring's gain from vbn_ring.
vstarve_step vbn_ring vbn_bias pwl(0 0 {step:.6e} 0 {step + 0.5e-9:.6e} {STARVE_STEP})
xcore vdd 0 en vbn_ring vbn vctrl range1 range0 band4 band3 band2 band1 band0 beta2 beta1 beta0
+ ck_s pulse hi_p hi_n hq_p hq_n p0 p1 p2 p3 n0 n1 n2 n3
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_n0 tap_n1 tap_n2 tap_n3 ring_core
vck_s ck_s_source 0 0
rck_s ck_s_source ck_s 50
vpulse pulse 0 0
cw_ck_s ck_s 0 10f
cw_pulse pulse 0 6f
cw_vbn vbn 0 10f

** kicks
ikick n3 p3 pwl(
{loopdeck.pwl_lines(kick_points)})

** pulse generator on tap_p1 with its own supply and the loads of its outputs
vref_source ref_source 0 pwl(
{loopdeck.pwl_lines(reference_points)})
rref ref_source ref 50
xpulse vdd_pulse 0 ref vbn_pulse tap_p1 ck_pulse pulse_out strobe_out pulse_gen
* Each sample-and-hold's clock input is a kit inv_1. The first of the four drives a copy of its ck inverter.
xload_ck1 ck_pulse 0 0 vdd_load vdd_load ckb_load sky130_fd_sc_hd__inv_1
xcopy_ck ckb_load 0 0 vdd_load vdd_load ck_load sky130_fd_sc_hd__inv_1
xload_ck2 ck_pulse 0 0 vdd_load vdd_load load_ck2 sky130_fd_sc_hd__inv_1
xload_ck3 ck_pulse 0 0 vdd_load vdd_load load_ck3 sky130_fd_sc_hd__inv_1
xload_ck4 ck_pulse 0 0 vdd_load vdd_load load_ck4 sky130_fd_sc_hd__inv_1
cload_ckb ckb_load 0 5f
cload_ck ck_load 0 5f
cw_ck_pulse ck_pulse 0 13f
cw_pulse_out pulse_out 0 8f
xload_pulse pulse_out 0 0 vdd_load vdd_load load_pulse sky130_fd_sc_hd__inv_1
cw_strobe_out strobe_out 0 8f
xload_strobe strobe_out 0 0 vdd_load vdd_load load_strobe sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran {time_step:.4e} {stop:.6e} 0 {time_step:.4e}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{wave_file}} {" ".join(TRAN_COLUMNS + ["v(ckb_load)", "v(ck_load)"])}
.endc
.end
"""


# KICK RUN MEASUREMENT

# Gates of the sampling edge after a reference rise: (name, input, output, output direction, line)
GATES = [("reference_inverter", "v(ref)", "v(xpulse.net1)", "fall", "pulse_gen"),
         ("clock_driver", "v(xpulse.net1)", "v(ck_pulse)", "rise", "pulse_gen"),
         ("sample_clock_inverter", "v(ck_pulse)", "v(ckb_load)", "fall", "front_end"),
         ("sample_clock_driver", "v(ckb_load)", "v(ck_load)", "rise", "front_end")]
GATE_CELLS = {"reference_inverter": "sky130_fd_sc_hd__inv_2", "clock_driver": "sky130_fd_sc_hd__inv_4",
              "sample_clock_inverter": "sky130_fd_sc_hd__inv_1", "sample_clock_driver": "sky130_fd_sc_hd__inv_1"}


def differential(columns, stage):
    return columns[f"v(p{stage})"] - columns[f"v(n{stage})"]


def value_at(columns, name, time):
    return float(numpy.interp(time, columns["time"], columns[name]))


def edge_duration(time, signal, vdd, direction, after, before):
    """10 to 90 % time of the first edge of one direction in (after, before), stretched to the full swing."""
    low = measure.crossings(time, signal, 0.1 * vdd, direction)
    high = measure.crossings(time, signal, 0.9 * vdd, direction)
    first, last = (low, high) if direction == "rise" else (high, low)
    first = first[(first > after) & (first < before)]
    last = last[(last > after) & (last < before)]
    if first.size == 0 or last.size == 0 or last[0] <= first[0]:
        raise JitterError("an edge of the sampling clock path is missing")
    return (last[0] - first[0]) / 0.8


def measure_kick_run(columns, setup, period_guess):
    vdd = setup.vdd
    time = columns["time"]
    kicks, step, stop, references = plan(period_guess)
    if time[-1] < 0.999 * stop:
        raise JitterError(f"the kick run stopped at {time[-1]:.4g} s")

    # phase shift of each kick
    series = {}
    for stage in range(4):
        for direction in ("rise", "fall"):
            edges = measure.crossings(time, differential(columns, stage), 0.0, direction)
            series[f"{stage}{direction}"] = edges[(edges > SETTLE) & (edges < step)]
    shifts, period, residual = kick_shifts(series, kicks, period_guess)
    phases = kick_phases(kicks, series["3rise"], period)
    sensitivity = shifts / KICK_CHARGE

    # gain from the starve line
    rises = series["0rise"]
    before = rises[rises > kicks[-1] + (KICK_RECOVERY + 0.5) * period]
    after = measure.crossings(time, differential(columns, 0), 0.0, "rise")
    after = after[(after > step + STEP_SETTLE) & (after < stop)]
    if before.size < 2 or after.size < 3:
        raise JitterError("too few cycles either side of the starve step")
    frequency = 1 / period
    starve_gain = (measure.frequency(after) - measure.frequency(before)) / STARVE_STEP

    # bias points of stage 3 over one cycle before the first kick
    quiet = series["3rise"][series["3rise"] < kicks[0] - 1.2 * period]
    if quiet.size == 0:
        raise JitterError("no full cycle before the first kick")
    start = quiet[-1]
    state_times = start + (numpy.arange(STATES) + 0.5) / STATES * period
    states = [{node: value_at(columns, f"v({node})", moment) for node in ("p2", "n2", "p3", "n3")}
              for moment in state_times]
    i_rise = series["0rise"][series["0rise"] > start][0]
    window_open = series["2fall"][series["2fall"] < start]
    if window_open.size == 0:
        raise JitterError("no stage-2 crossing before the stage-3 crossing")

    # sampling clock path, at every reference rise
    gates = {}
    for name, source, output, direction, line in GATES:
        durations, inputs = [], []
        for edge in references:
            crossing = measure.crossings(time, columns[output], vdd / 2, direction)
            crossing = crossing[(crossing > edge) & (crossing < edge + 2e-9)]
            if crossing.size == 0:
                raise JitterError(f"{name}: no {direction} edge after the reference edge at {edge:.4g} s")
            inputs.append(value_at(columns, source, crossing[0]))
            durations.append(edge_duration(time, columns[output], vdd, direction, edge, edge + 2e-9))
        gates[name] = {"input_v": float(numpy.mean(inputs)), "edge_s": float(numpy.mean(durations)), "line": line}

    # supply power in the same run
    quiet_end = kicks[0]
    core_mw = measure.power_mw(time, -columns["vdd#branch"], vdd, SETTLE, quiet_end)
    ring_mw = measure.power_mw(time, columns["v.xcore.xring.vsupply#branch"], vdd, SETTLE, quiet_end)
    whole = references[0] + T_REF * max(1, references.size - 1)
    if references.size < 2 or whole > stop:
        raise JitterError("the kick run holds no whole reference period")
    pulse_mw = measure.power_mw(time, -columns["vdd_pulse#branch"], vdd, references[0], whole)

    return {
        "phases": phases, "sensitivity": sensitivity, "period": period, "frequency": frequency,
        "fit_residual_cycles": residual, "starve_gain_hz_per_v": starve_gain, "states": states,
        "vbn_ring_v": value_at(columns, "v(vbn_ring)", start),
        "held_common_v": 0.5 * (value_at(columns, "v(hi_p)", start) + value_at(columns, "v(hi_n)", start)),
        "i_crossing_v": value_at(columns, "v(p0)", i_rise),
        "stage3_crossing_v": value_at(columns, "v(p3)", start), "window_cycles": (start - window_open[-1]) / period,
        "gates": gates, "core_mw": core_mw, "ring_mw": ring_mw, "pulse_gen_mw": pulse_mw,
    }


# NOISE RUNS
# Each circuit sits at its bias point on its own ideal sources, with one .noise each. Current noise is
# read through zero-volt holds and noiseless transresistances of 1 ohm.

def sweep():
    start, stop, points = NOISE_SWEEP
    return f"dec {points} {start:g} {stop:g}"


def noise_deck(setup, kick):
    vdd = setup.vdd
    _, _, vctrl = setup.codes
    half = vdd / 2
    lines, analyses = [], []

    # starve foot of one stage, both halves sinking into held outputs
    lines.append(f"""vstarve_gate vbn_starve 0 dc {kick['vbn_ring_v']:.6f} ac 1
vfoot_p foot_p 0 dc {half:.6f}
vfoot_n foot_n 0 dc {half:.6f}
xstarve vdd 0 vdd 0 vbn_starve vctrl range1 range0 vdd vdd foot_p foot_n foot_n foot_p vdd vdd ring_stage
hfoot_p sense_starve foot_mid vfoot_p 1
hfoot_n foot_mid 0 vfoot_n 1""")
    analyses.append(("starve", "v(sense_starve)", "vstarve_gate"))

    # bias line
    lines.append(f"""vdd_bias vdd_bias 0 dc {vdd} ac 1
xbias vdd_bias 0 vdd_bias vbn_b vbp_b vbn_ring_b vbn_pulse_b bias
* about the gate area of the four stages' starve units and the tail replica
cload_vbn_ring vbn_ring_b 0 2p""")
    analyses.append(("bias", "v(vbn_ring_b)", "vdd_bias"))

    # sample-and-hold: master tracking (a) and slave tracking (b)
    # They have their own supply and bias, because the .ac for the buffer's gain must see only vd_sh_a.
    lines.append(f"""vdd_sh vdd_sh 0 dc {vdd}
xbias_sh vdd_sh 0 vdd_sh vbn_sh vbp_sh vbn_ring_sh vbn_pulse_sh bias""")
    for name, clock in (("sh_a", 0.0), ("sh_b", vdd)):
        lines.append(f"""vck_{name} ck_{name} 0 dc {clock}
vcm_{name} cm_{name} 0 dc {kick['i_crossing_v']:.6f}
vd_{name} d_{name} 0 dc 0 ac 1
ep_{name} in_p_{name} cm_{name} d_{name} 0 0.5
en_{name} in_n_{name} cm_{name} d_{name} 0 -0.5
x{name} vdd_sh 0 ck_{name} vbn_sh in_p_{name} in_n_{name} out_p_{name} out_n_{name} sample_hold
cout_p_{name} out_p_{name} 0 {SH_LOAD}
cout_n_{name} out_n_{name} 0 {SH_LOAD}""")
    analyses.append(("sh_master", "v(xsh_a.m_p,xsh_a.m_n)", "vd_sh_a"))
    analyses.append(("sh_slave", "v(out_p_sh_b,out_n_sh_b)", "vd_sh_b"))

    # injector with its window open (n2 high, p3 low), outputs held at the stage-3 crossing
    lines.append(f"""vinj_in inj_in 0 dc {kick['held_common_v']:.6f} ac 1
vinj_p inj_out_p 0 dc {kick['stage3_crossing_v']:.6f}
vinj_n inj_out_n 0 dc {kick['stage3_crossing_v']:.6f}
xinj vdd 0 vdd beta2 beta1 beta0 range1 range0 vbn_fixed inj_in inj_in inj_out_p inj_out_n vdd 0 injector
hinj_p sense_inj inj_mid vinj_p 0.5
hinj_n inj_mid 0 vinj_n -0.5""")
    analyses.append(("injector", "v(sense_inj)", "vinj_in"))

    # gates of the sampling clock path, input where the output crosses half supply
    for name, gate in kick["gates"].items():
        lines.append(f"""vgate_in_{name} gate_in_{name} 0 dc {gate['input_v']:.6f} ac 1
vgate_out_{name} gate_out_{name} 0 dc {half:.6f}
x{name} gate_in_{name} 0 0 vdd vdd gate_out_{name} {GATE_CELLS[name]}
hgate_{name} sense_{name} 0 vgate_out_{name} 1""")
        analyses.append((name, f"v(sense_{name})", f"vgate_in_{name}"))

    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op"]
    control += [f"let op_{name} = vgate_out_{name}#branch" for name in kick["gates"]]
    control += ["let op_starve = vfoot_p#branch + vfoot_n#branch"]
    control += [f'echo "op_{name} = $&op_{name}"' for name in list(kick["gates"]) + ["starve"]]
    control += [f"alter vstarve_gate = {kick['vbn_ring_v'] + STARVE_STEP:.6f}", "op",
                "let op_starve_step = vfoot_p#branch + vfoot_n#branch", 'echo "op_starve_step = $&op_starve_step"',
                f"alter vstarve_gate = {kick['vbn_ring_v']:.6f}",
                "ac lin 1 1meg 1meg",
                "let sh_gain = abs(v(xsh_a.b_p) - v(xsh_a.b_n)) / abs(v(xsh_a.m_p) - v(xsh_a.m_n))",
                'echo "op_sh_gain = $&sh_gain"']
    for name, output, source in analyses:
        # noise leaves its integrated plot current, and the spectrum is the plot before it
        control += [f"noise {output} {source} {sweep()}", "setplot previous",
                    f"wrdata {{noise_dir}}/{name}.dat onoise_spectrum"]
    return f"""* noise of the ring stage over its cycle, the starve line, the front end and the sampling clock path
.include {setup.header}
.include {setup.library}
.include {loopdeck.TOP}

** supplies and codes
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl:.6f}
vbn_fixed vbn_fixed 0 dc {kick['vbn_ring_v']:.6f}
{code_sources(setup)}

{chr(10).join(lines)}

* The default sparse solver is kept on purpose, because KLU breaks .noise.
.control
{chr(10).join(control)}
.endc
.end
""", [name for name, _, _ in analyses]


def state_deck(setup, kick, index):
    """Stage 3 held at one bias point of its cycle, with each device's share of the noise kept.

    Each state has a deck of its own: the shares of every device in a deck stay in memory, which
    reached 11 GB with all 32 states in one deck.
    """
    vdd = setup.vdd
    _, _, vctrl = setup.codes
    state = kick["states"][index]
    shares = "".join(f" onoise.m.xstage.{device}.msky130_fd_pr__{model}" for device, model in STAGE_DEVICES.items())
    return f"""* ring stage 3 held at bias point {index} of {STATES} over its cycle
.include {setup.header}
.include {setup.library}

vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl:.6f}
vbn_fixed vbn_fixed 0 dc {kick['vbn_ring_v']:.6f}
{code_sources(setup)}
vin_p in_p 0 dc {state['p2']:.6f} ac 1
vin_n in_n 0 dc {state['n2']:.6f}
vhold_p out_p 0 dc {state['p3']:.6f}
vhold_n out_n 0 dc {state['n3']:.6f}
xstage vdd 0 vdd 0 vbn_fixed vctrl range1 range0 in_p in_n out_p out_n out_n out_p vdd vdd ring_stage
hp sense mid vhold_p 0.5
hn mid 0 vhold_n -0.5

* The default sparse solver is kept on purpose, because KLU breaks .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(sense) vin_p {sweep()} 1
setplot previous
wrdata {{wave_file}} onoise_spectrum{shares}
.endc
.end
"""


def read_noise(path):
    """Densities (squared) of every column of a noise file, by column name, with the frequency."""
    lines = Path(path).read_text().splitlines()
    header = lines[0].split() if lines else []
    if len(lines) < 3 or header[:2] != ["frequency", "onoise_spectrum"]:
        raise JitterError(f"{path}: not a noise spectrum")
    try:
        rows = numpy.array([[float(cell) for cell in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise JitterError(f"{path}: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise JitterError(f"{path}: a line does not hold one number for each of {len(header)} columns")
    frequency = rows[:, 0]
    columns = {}
    for index, name in enumerate(header[1:], start=1):
        columns[name] = check_spectrum(frequency, rows[:, index] ** 2, f"{path} {name}")[1]
    return frequency, columns


def read_spectrum(path):
    frequency, columns = read_noise(path)
    return frequency, columns["onoise_spectrum"]


def device_spectra(path):
    """Each stage device's share of a state's noise, by device."""
    frequency, columns = read_noise(path)
    shares = {}
    for device, model in STAGE_DEVICES.items():
        name = f"onoise.m.xstage.{device}.msky130_fd_pr__{model}"
        if name not in columns:
            raise JitterError(f"{path}: no column for {device}")
        shares[device] = columns[name]
    return frequency, shares


def read_operating_points(log):
    found = {}
    for match in re.finditer(r"^op_(\w+) = ([-+0-9.eE]+)\s*$", log, flags=re.M):
        found[match.group(1)] = float(match.group(2))
    return found


# PD LIMIT CYCLE

def pd_wander(beta, step_cycles, threshold=PD_THRESHOLD, latency=DEFAULT_PD_LATENCY, periods=PD_PERIODS,
              discard=PD_DISCARD, offset_cycles=0.37):
    """Phase error (cycles) of the sampled loop with the bang-bang PD path alone, once a period.

    The ring starts offset_cycles of a PD step fast. The sign of the error is read latency periods late
    and accumulated, and each time the sum reaches +-threshold the ring's frequency moves one step.
    """
    check_beta(beta)
    if step_cycles <= 0 or threshold < 1 or latency < 0 or periods <= discard + 1024:
        raise JitterError("the PD limit cycle needs a positive step, a threshold of at least 1 and enough periods")
    error = numpy.zeros(periods)
    drift = offset_cycles * step_cycles
    total = 0
    for period in range(1, periods):
        error[period] = (1 - beta) * error[period - 1] + drift
        seen = error[period - 1 - latency] if period - 1 - latency >= 0 else 0.0
        total += 1 if seen > 0 else -1
        if abs(total) >= threshold:
            drift -= step_cycles * numpy.sign(total)
            total = 0
    return error[discard:]


def sequence_density(samples, f_ref=F_REF):
    """Single-sided density (unit^2/Hz) of a sequence taken once a reference period, Hann window."""
    samples = numpy.asarray(samples, dtype=float)
    samples = samples - numpy.mean(samples)
    window = numpy.hanning(samples.size)
    spectrum = numpy.fft.rfft(samples * window)
    density = 2 * numpy.abs(spectrum) ** 2 / (f_ref * numpy.sum(window ** 2))
    frequency = numpy.fft.rfftfreq(samples.size, 1 / f_ref)
    return frequency[1:], density[1:]


def banded(frequency, density, at):
    """A measured density carried onto the offset grid, each grid point holding the mean of its bin."""
    edges = bin_edges(at)
    values = numpy.zeros(at.size)
    for index in range(at.size):
        inside = (frequency >= edges[index]) & (frequency < edges[index + 1])
        if numpy.any(inside):
            values[index] = numpy.sum(density[inside]) * (frequency[1] - frequency[0]) / (edges[index + 1] - edges[index])
        else:
            values[index] = float(numpy.interp(at[index], frequency, density))
    return values


# ESTIMATE

# Held-I slope (V/cycle) and window centre against the p3/n3 crossing (cycles) at M = 16, from the
# injector note (schematic, 27d3fb7), for runs without model parameters
DEFAULT_HELD_SLOPE = {"typical": 15.57, "slow": 14.00, "fast": 10.02}
DEFAULT_CENTRE = {"typical": -0.0041, "slow": 0.0129, "fast": -0.0287}


@dataclass
class LoopFigures:
    beta: float
    pd_step_hz: float
    pd_latency: int
    held_slope: float
    centre: float
    source: str


def loop_figures(corner, parameters, multiplier, codes, beta=None):
    """beta at the reset code (the lower crossing), PD step, latency, held slope and window centre."""
    if parameters is None:
        if corner not in DEFAULT_BETA:
            raise JitterError(f"no default loop figures for corner {corner!r}; give model parameters")
        return LoopFigures(beta if beta is not None else min(DEFAULT_BETA[corner]), DEFAULT_PD_STEP_HZ[corner],
                           DEFAULT_PD_LATENCY, DEFAULT_HELD_SLOPE[corner], DEFAULT_CENTRE[corner],
                           "injector note, pump bench and loop bench figures")
    try:
        code = parameters.reset_code(multiplier)
        if beta is None:
            beta = min(parameters.beta(multiplier, code, "rise"), parameters.beta(multiplier, code, "fall"))
        range_code, band, vctrl = codes
        pump = parameters.pump
        step_v = 0.5 * (float(pump["pd_up_v"]) + float(pump["pd_dn_v"]))
        pd_step = step_v * parameters.gain_hz_per_v(range_code, band, vctrl)
        point = parameters.injector[multiplier] if multiplier in parameters.injector else None
        held_slope = float(point["held_slope_v_per_cycle"]) if point else DEFAULT_HELD_SLOPE[corner]
        centre = float(point["centre_cycles"]) if point and "centre_cycles" in point else DEFAULT_CENTRE[corner]
        latency = int(parameters.pd_latency_periods)
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise JitterError(f"model parameters lack a figure the estimate needs: {error!r}") from error
    return LoopFigures(float(beta), float(pd_step), latency, held_slope, centre, "model parameters")


def window_sensitivity(grid, profile, centre, width):
    """rms sensitivity over a window of the given width and centre, both in cycles from the p3/n3 rise."""
    distance = numpy.mod(grid - centre + 0.5, 1.0) - 0.5
    inside = numpy.abs(distance) <= width / 2
    if numpy.count_nonzero(inside) < 3:
        raise JitterError("the injection window holds too few points of the sensitivity")
    return float(numpy.sqrt(numpy.mean(profile[inside] ** 2)))


def gate_timing(spectrum, current, edge_s, at):
    """Timing error density (s^2/Hz) of a gate edge, its charge noise over the edge over its drive current."""
    frequency, density = spectrum
    if current == 0:
        raise JitterError("a clock gate drives no current at its bias point")
    return sampled_density(frequency, density, at, window_s=edge_s) * (edge_s / current) ** 2


def phase_curves(kick, spectra, devices, points, loop, frequency_hz, at=OFFSETS):
    """Output phase density (cycles^2/Hz) of each source on the offset grid."""
    curves, details = {}, {}
    high = high_pass(at, loop.beta)
    low = low_pass(at, loop.beta)

    # ring: device noise at stage 3's bias points, through the impulse sensitivity, on all four stages
    grid, profile = periodic_profile(kick["phases"], kick["sensitivity"])
    state_phase = (numpy.arange(STATES) + 0.5) / STATES
    state_sensitivity = numpy.interp(state_phase, grid, profile, period=1.0)
    white = numpy.array([white_level(*spectra[f"state{index}"], frequency_hz) for index in range(STATES)])
    mean_sensitivity = float(numpy.mean(profile))
    ring_white = 4 * numpy.mean(state_sensitivity ** 2 * white) * numpy.ones(at.size)

    # A device's flicker is one slow current whose gain into the stage's outputs changes over the cycle,
    # so it moves the phase by the cycle's mean of the sensitivity times that gain.
    ring_flicker = numpy.zeros(at.size)
    for device in STAGE_DEVICES:
        coherent = numpy.zeros(at.size)
        for index in range(STATES):
            frequency, shares = devices[f"state{index}"]
            share = shares[device]
            excess = numpy.maximum(interpolate(frequency, share, at) - white_level(frequency, share, frequency_hz), 0.0)
            coherent += state_sensitivity[index] * numpy.sqrt(excess) / STATES
        ring_flicker += 4 * coherent ** 2

    # each stage's own starve units, as frequency noise through the ring's gain from vbn_ring
    starve_frequency, starve_density = spectra["starve"]
    current = abs(points["starve"])
    relative_gain = (abs(points["starve_step"]) - current) / current / STARVE_STEP
    if relative_gain <= 0:
        raise JitterError("the starve current does not rise with vbn_ring")
    starve_white = white_level(starve_frequency, starve_density, frequency_hz)
    own = numpy.maximum(interpolate(starve_frequency, starve_density, at) - starve_white, 0.0) / current ** 2
    own_frequency = (kick["starve_gain_hz_per_v"] / relative_gain) ** 2 * own / 4
    ring_free = (ring_white + ring_flicker) / (2 * math.pi * at) ** 2 + free_phase(at, own_frequency)
    curves["ring"] = high * ring_free

    # starve bias line, common to every stage
    bias = interpolate(*spectra["bias"], at)
    curves["starve_bias"] = high * free_phase(at, kick["starve_gain_hz_per_v"] ** 2 * bias)

    # front end: sampled held-I noise, injector charge noise and the sample-and-hold's clock inverters
    gain = points["sh_gain"]
    held = (sampled_density(*spectra["sh_master"], at) * gain ** 2 + sampled_density(*spectra["sh_slave"], at))
    measured_error = held / loop.held_slope ** 2
    window_s = kick["window_cycles"] * kick["period"]
    kick_sensitivity = window_sensitivity(grid, profile, loop.centre, kick["window_cycles"])
    injector_kicks = sampled_density(*spectra["injector"], at, window_s=window_s) * (kick_sensitivity * window_s) ** 2
    clocks = {name: gate_timing(spectra[name], points[name], gate["edge_s"], at) * frequency_hz ** 2
              for name, gate in kick["gates"].items()}
    front_clock = sum(value for name, value in clocks.items() if kick["gates"][name]["line"] == "front_end")
    curves["front_end"] = low * (measured_error + front_clock) + low * injector_kicks / loop.beta ** 2

    # pulse generator: the reference buffer's edge
    curves["pulse_gen"] = low * sum(value for name, value in clocks.items()
                                    if kick["gates"][name]["line"] == "pulse_gen")

    # PD path limit cycle, a deterministic wander at the reset code
    wander = pd_wander(loop.beta, loop.pd_step_hz * T_REF, latency=loop.pd_latency)
    curves["pd_wander"] = banded(*sequence_density(wander), at)

    # crystal reference, an assumed flat budget line
    curves["reference"] = numpy.full(at.size, (REFERENCE_JITTER_S * frequency_hz) ** 2 / (BAND_HZ[1] - BAND_HZ[0]))

    line_noise = [white_level(*spectra["bias"], offset) * relative_gain ** 2 for offset in (10e3, 1e6)]
    own_noise = [white_level(starve_frequency, starve_density, offset) / current ** 2 for offset in (10e3, 1e6)]
    free_ring = numpy.interp(1e6, at, ring_free + free_phase(at, kick["starve_gain_hz_per_v"] ** 2 * bias))
    details.update(starve_line_10khz_db_hz=10 * math.log10(line_noise[0]),
                   starve_line_1mhz_db_hz=10 * math.log10(line_noise[1]),
                   starve_own_10khz_db_hz=10 * math.log10(own_noise[0]),
                   starve_own_1mhz_db_hz=10 * math.log10(own_noise[1]),
                   free_ring_1mhz_dbc_hz=float(phase_noise_dbc(free_ring)))
    details.update(isf_rms_cycles_per_fc=float(numpy.sqrt(numpy.mean(profile ** 2))) * 1e-15,
                   isf_mean_cycles_per_fc=mean_sensitivity * 1e-15,
                   isf_peak_cycles_per_fc=float(profile[numpy.argmax(numpy.abs(profile))]) * 1e-15,
                   isf_peak_phase_cycles=float(grid[numpy.argmax(numpy.abs(profile))]),
                   window_sensitivity_cycles_per_fc=kick_sensitivity * 1e-15,
                   starve_gain_mhz_per_v=kick["starve_gain_hz_per_v"] / 1e6,
                   starve_relative_gain_per_v=relative_gain, sh_gain=gain)
    return curves, details


def write_curves(path, at, curves):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{name}_dbc_hz" for name in SOURCES] + ["total_dbc_hz"])
        total = sum(curves[name] for name in SOURCES)
        for index, offset in enumerate(at):
            row = [f"{offset:.6e}"] + [f"{phase_noise_dbc(max(curves[name][index], 1e-300)):.3f}" for name in SOURCES]
            writer.writerow(row + [f"{phase_noise_dbc(total[index]):.3f}"])


def cpu_seconds():
    """CPU time of this process and of the simulations it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def estimate(corner, library, workdir, parameters, multiplier=MULTIPLIER, log=print, beta=None):
    """Integrated jitter by source at one corner, from the kick run and the noise run."""
    name = corner.name if hasattr(corner, "name") else str(corner)
    if multiplier not in RESET_CODE:
        raise JitterError(f"M must be 12 to 16, got {multiplier}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        codes = ring_codes.codes(name, 50 * multiplier)
    except (KeyError, ValueError) as error:
        raise JitterError(f"no ring code for {name} at {50 * multiplier} MHz: {error}") from error
    setup = Setup(name, float(corner.vdd), Path(corner.header), Path(library), workdir, codes,
                  RESET_CODE[multiplier])
    loop = loop_figures(name, parameters, multiplier, codes, beta)
    frequency_hz = multiplier * F_REF

    started = cpu_seconds()
    wave, kick_log = loopdeck.run_ngspice(kick_deck(setup, 1 / frequency_hz), workdir, "jitter_kicks")
    kick_seconds = cpu_seconds() - started
    columns = measure.read_wrdata(wave, TRAN_COLUMNS + ["v(ckb_load)", "v(ck_load)"])
    kick = measure_kick_run(columns, setup, 1 / frequency_hz)
    log(f"jitter: kick run {kick_seconds:.0f} CPU s, ring at {kick['frequency'] / 1e6:.2f} MHz, "
        f"fit residual {kick['fit_residual_cycles']:.2e} cycle")

    noise_dir = workdir / "noise"
    noise_dir.mkdir(exist_ok=True)
    deck, names = noise_deck(setup, kick)
    deck = deck.replace("{noise_dir}", str(noise_dir)).replace(
        ".endc", "wrdata {wave_file} onoise_spectrum\n.endc")
    noise_started = cpu_seconds()
    # two ngspice processes at a time: the other circuits, then the states
    with ThreadPoolExecutor(max_workers=2) as pool:
        others = pool.submit(loopdeck.run_ngspice, deck, workdir, "jitter_noise")
        states = [pool.submit(loopdeck.run_ngspice, state_deck(setup, kick, index), noise_dir, f"state{index}")
                  for index in range(STATES)]
        _, noise_log = others.result()
        state_files = [future.result()[0] for future in states]
    noise_seconds = cpu_seconds() - noise_started
    spectra = {analysis: read_spectrum(noise_dir / f"{analysis}.dat") for analysis in names}
    devices = {}
    for index, path in enumerate(state_files):
        spectra[f"state{index}"] = read_spectrum(path)
        devices[f"state{index}"] = device_spectra(path)
    points = read_operating_points(noise_log)
    missing = [key for key in list(kick["gates"]) + ["starve", "starve_step", "sh_gain"] if key not in points]
    if missing:
        raise JitterError("the noise run printed no operating point for " + ", ".join(missing))

    curves, details = phase_curves(kick, spectra, devices, points, loop, frequency_hz)
    by_source = {source: rms_jitter_s(OFFSETS, curves[source], frequency_hz) * 1e12 for source in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    power = kick["core_mw"] + kick["pulse_gen_mw"] + sum(BUDGET_MW.values())
    curves_path = workdir / f"phase_noise_{name}.csv"
    write_curves(curves_path, OFFSETS, curves)
    details.update(beta=loop.beta, pd_step_khz=loop.pd_step_hz / 1e3, held_slope_v_per_cycle=loop.held_slope,
                   ring_mhz=kick["frequency"] / 1e6, core_mw=kick["core_mw"], ring_mw=kick["ring_mw"],
                   pulse_gen_mw=kick["pulse_gen_mw"], kick_cpu_s=kick_seconds, noise_cpu_s=noise_seconds,
                   cpu_s=cpu_seconds() - started,
                   fit_residual_cycles=kick["fit_residual_cycles"], loop_source=loop.source)
    return {"jitter_ps": total, "by_source_ps": by_source, "power_mw": power,
            "fom_db": fom_db(total * 1e-12, power), "curves": str(curves_path), "details": details}


# PLOT

def plot(curves_csv, png, corner="slow"):
    with open(curves_csv) as handle:
        rows = list(csv.DictReader(handle))
    expected = ["offset_hz"] + [f"{name}_dbc_hz" for name in SOURCES] + ["total_dbc_hz"]
    if not rows or list(rows[0]) != expected:
        raise JitterError(f"{curves_csv}: the columns must be {', '.join(expected)}")
    offset = numpy.array([float(row["offset_hz"]) for row in rows])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=90)
    for name in SOURCES + ["total"]:
        values = numpy.array([float(row[f"{name}_dbc_hz"]) for row in rows])
        axes.semilogx(offset, values, label=name.replace("_", " "), linewidth=2.2 if name == "total" else 1.2,
                      color="black" if name == "total" else None)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {corner} corner (estimate from simulated noise)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(png)


# BENCH

def main():
    parser = argparse.ArgumentParser(description="integrated jitter by source at one corner, 10 kHz to 25 MHz")
    parser.add_argument("--beta", type=float, help="beta at the reset code for M = 16 (the injector note's by default)")
    parser.add_argument("--plot", nargs=3, metavar=("CSV", "PNG", "CORNER"), help="draw a curves file and exit")
    arguments = parser.parse_args()
    if arguments.plot:
        try:
            plot(*arguments.plot)
        except (OSError, ValueError, KeyError, JitterError) as error:
            print(f"jitter plot failed: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        corner = loopdeck.Corner.from_environment()
        corner.workdir.mkdir(parents=True, exist_ok=True)
        library = corner.workdir / "jitter_cells.spice"
        library.write_text(loopdeck.cell_library(corner.netlist.read_text()))
        result = estimate(corner, library, corner.workdir, None, beta=arguments.beta)
    except (JitterError, loopdeck.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1
    print(f"jitter_ps = {result['jitter_ps']:.3f}")
    for source in SOURCES:
        print(f"jitter_{source}_ps = {result['by_source_ps'][source]:.3f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"fom_db = {result['fom_db']:.2f}")
    for key, value in result["details"].items():
        if isinstance(value, float):
            print(f"{key} = {value:.6g}")
    print(f"curves: {result['curves']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
