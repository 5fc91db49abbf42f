import math
import numbers
from pathlib import Path

import numpy as np


OVERSAMPLE = 16  # spur spectrum points per bin


class MeasurementError(ValueError):
    """A waveform or a figure that cannot be measured as asked."""


# INPUT CHECKS

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise MeasurementError(f"{name} must be positive, got {value}")
    return value


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasurementError(f"{name} must be a whole number, got {value!r}")
    if value < 1:
        raise MeasurementError(f"{name} must be at least 1, got {value}")
    return int(value)


def _signal(values, name, minimum=1):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} values, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasurementError(f"{name} is not finite at index {bad[0]}")
    return array


def _time(values, name="time", minimum=2):
    array = _signal(values, name, minimum)
    backwards = np.flatnonzero(np.diff(array) < 0)
    if backwards.size:
        raise MeasurementError(f"{name} goes backwards at index {backwards[0] + 1}")
    return array


def _edges(values, name, minimum):
    array = _signal(values, name, minimum)
    repeated = np.flatnonzero(np.diff(array) <= 0)
    if repeated.size:
        raise MeasurementError(f"{name} are not strictly increasing at index {repeated[0] + 1}")
    return array


def _same_length(first, second, first_name, second_name):
    if first.size != second.size:
        raise MeasurementError(
            f"{first_name} has {first.size} values and {second_name} has {second.size}")


# WAVEFORMS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as arrays, 'time' included."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = [column.lower() for column in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: the first column must be time, got {lines[0].strip()!r}")
    if len(set(header)) != len(header):
        raise MeasurementError(
            f"{path}: repeated column names, written without wr_singlescale?")

    if isinstance(names, str):
        names = [names]
    if names is None or not all(isinstance(name, str) for name in names):
        raise MeasurementError("names must be a list of column names")
    wanted = {}
    for name in names:
        if name.lower() not in header:
            raise MeasurementError(f"{path}: no column {name!r} in {header}")
        wanted[name] = header.index(name.lower())

    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(header):
            raise MeasurementError(
                f"{path}:{line_number}: {len(cells)} cells, {len(header)} expected")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError as error:
            raise MeasurementError(f"{path}:{line_number}: {error}") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        raise MeasurementError(f"{path}:{bad[0][0] + 2}: value is not finite")
    columns = {"time": _time(data[:, 0], f"{path}: time")}
    for name, index in wanted.items():
        columns[name] = data[:, index]
    return columns


def crossings(time, value, level, direction):
    """Times at which value crosses level, linearly interpolated ('rise', 'fall' or 'both')."""
    time = _time(time)
    value = _signal(value, "value", 2)
    _same_length(time, value, "time", "value")
    level = _number(level, "level")
    if direction not in ("rise", "fall", "both"):
        raise MeasurementError(f"direction must be 'rise', 'fall' or 'both', got {direction!r}")

    # A sample at the level counts as above it, so rises and falls alternate.
    above = value >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]

    start, end = value[change], value[change + 1]
    fraction = (level - start) / (end - start)
    return time[change] + fraction * (time[change + 1] - time[change])


# FREQUENCY AND PHASE

def frequency(edge_times):
    """Mean frequency in Hz from consecutive edges of one direction."""
    edges = _edges(edge_times, "edge times", 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycles_per_period(ring_edges, reference_edges):
    """Ring rising edges in each reference period [t_k, t_k+1)."""
    ring = _edges(ring_edges, "ring edges", 1)
    reference = _edges(reference_edges, "reference edges", 2)
    first = np.searchsorted(ring, reference, side="left")
    return np.diff(first)


def phase_errors(crossings_of_i, reference_edges, multiplier):
    """Error in UI at each reference edge from the nearest crossing of I, positive when the ring is late."""
    crossings_of_i = _edges(crossings_of_i, "crossings of I", 2)
    reference = _edges(reference_edges, "reference edges", 2)
    multiplier = _count(multiplier, "multiplier")
    if reference[0] < crossings_of_i[0] or reference[-1] > crossings_of_i[-1]:
        raise MeasurementError(
            "the crossings of I must surround every reference edge "
            f"({crossings_of_i[0]:.4g} to {crossings_of_i[-1]:.4g} s against "
            f"{reference[0]:.4g} to {reference[-1]:.4g} s)")

    unit_interval = np.mean(np.diff(reference)) / multiplier
    after = np.searchsorted(crossings_of_i, reference, side="left")
    before = np.maximum(after - 1, 0)
    late = crossings_of_i[after] - reference
    early = crossings_of_i[before] - reference
    nearest = np.where(late <= -early, late, early)
    return nearest / unit_interval


def lock(cycle_counts, errors, multiplier, periods=10, tolerance_ui=0.05):
    """1 when each of the last periods holds exactly multiplier cycles with its error within tolerance, else 0.

    errors[k] is the phase error at the reference edge that opens period k.
    """
    counts = _signal(cycle_counts, "cycle counts", 1)
    if np.any(counts != np.round(counts)) or np.any(counts < 0):
        raise MeasurementError("cycle counts must be whole numbers")
    errors = _signal(errors, "phase errors", 1)
    multiplier = _count(multiplier, "multiplier")
    periods = _count(periods, "periods")
    tolerance_ui = _positive(tolerance_ui, "tolerance")
    _same_length(counts, errors, "cycle counts", "phase errors")
    if counts.size < periods:
        raise MeasurementError(f"{counts.size} periods, {periods} needed")

    counts_held = np.all(counts[-periods:] == multiplier)
    errors_held = np.all(np.abs(errors[-periods:]) <= tolerance_ui)
    return int(counts_held and errors_held)


# STEP RESPONSE

def settle_time(times, errors, t_step, final, band, samples_inside=3):
    """Seconds from t_step until the error enters final +- band for the last time, 0 if it never leaves."""
    times = _time(times, "times")
    errors = _signal(errors, "errors", 2)
    _same_length(times, errors, "times", "errors")
    t_step = _number(t_step, "t_step")
    final = _number(final, "final")
    band = _positive(band, "band")
    samples_inside = _count(samples_inside, "samples_inside")

    after = times >= t_step
    time = times[after]
    offset = errors[after] - final
    if time.size < samples_inside + 1:
        raise MeasurementError(f"{time.size} samples after the step, too few to judge settling")

    outside = np.flatnonzero(np.abs(offset) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time.size - 1 - last < samples_inside:
        raise MeasurementError(
            f"the record ends {time.size - 1 - last} samples after the error was last "
            f"outside the band, {samples_inside} needed")

    edge = math.copysign(band, offset[last])
    fraction = (offset[last] - edge) / (offset[last] - offset[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - t_step)


def model_error_pct(transistor_response, model_response, step, periods):
    """Largest difference of two responses over the first periods samples, in percent of the step."""
    transistor = _signal(transistor_response, "transistor response", 1)
    model = _signal(model_response, "model response", 1)
    _same_length(transistor, model, "transistor response", "model response")
    step = _number(step, "step")
    if step == 0:
        raise MeasurementError("step must not be zero")
    periods = _count(periods, "periods")
    if transistor.size < periods:
        raise MeasurementError(f"{transistor.size} samples, {periods} periods needed")
    difference = np.abs(transistor[:periods] - model[:periods])
    return float(100 * difference.max() / abs(step))


# SPUR AND POWER

def spur_dbc(edge_times, reference_frequency, periods=32):
    """Largest phase-modulation tone within one reference frequency of the carrier, in dBc."""
    edges = _edges(edge_times, "output edges", 3)
    reference_frequency = _positive(reference_frequency, "reference frequency")
    periods = _count(periods, "periods")

    span = periods / reference_frequency
    recent = edges[edges >= edges[-1] - span]
    if recent.size < 2:
        raise MeasurementError("fewer than 2 output edges in the spur window")
    samples = int(round(span * (recent.size - 1) / (recent[-1] - recent[0])))
    if edges.size < samples + 1:
        raise MeasurementError(
            f"{edges.size} output edges, {samples + 1} needed for {periods} reference periods")
    if samples < 2 * periods + 1:
        raise MeasurementError(
            f"{samples} output cycles in {periods} reference periods, too few for the tones")

    # The line's slope is the mean spacing of edges one whole window apart, which
    # leaves every tone on a bin intact. A least-squares line would take part of
    # the reference harmonics with it and spread them over the band.
    extra = min(edges.size - samples - 1, samples // periods)
    record = edges[-(samples + 1 + extra):]
    period = np.mean(record[samples:] - record[:extra + 1]) / samples
    window = edges[-samples:]
    time_error = window - window[0] - period * np.arange(samples)

    # Rectangular window over whole reference periods, so tone m lies on bin m.
    # Zero padding reads a tone between bins at its full height as well.
    padded = np.fft.rfft(time_error - time_error.mean(), n=samples * OVERSAMPLE)
    amplitude = 2 * np.abs(padded[1:periods * OVERSAMPLE + 1]) / samples
    peak = 2 * np.pi * amplitude.max() / period
    if peak == 0:
        return -math.inf
    return float(20 * np.log10(peak / 2))


def power_mw(time, supply_current, supply_voltage, start, stop):
    """Mean power in mW over [start, stop], with the current positive into the circuit from the supply."""
    time = _time(time)
    current = _signal(supply_current, "supply current", 2)
    _same_length(time, current, "time", "supply current")
    if np.ndim(supply_voltage) == 0:
        voltage = np.full(time.size, _number(supply_voltage, "supply voltage"))
    else:
        voltage = _signal(supply_voltage, "supply voltage", 2)
        _same_length(time, voltage, "time", "supply voltage")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise MeasurementError(f"start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s lies outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")

    power = voltage * current
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate(
        ([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    energy = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    mean = energy / (stop - start)
    if mean <= 0:
        raise MeasurementError(
            f"mean power {mean:.4g} W is not positive, so the current sign is reversed "
            "(ngspice gives -i(vdd) into the circuit)")
    return float(1e3 * mean)


# SELECTION

def larger_magnitude(first, second):
    """The signed value of larger magnitude, the first on a tie."""
    first = _number(first, "first value")
    second = _number(second, "second value")
    return first if abs(first) >= abs(second) else second
