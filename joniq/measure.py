import math
import numbers
from pathlib import Path

import numpy as np


OVERSAMPLE = 16  # spur spectrum points per bin


class MeasurementError(ValueError):
    """A waveform or a figure that cannot be measured as asked."""


class NotSettled(MeasurementError):
    """A step response that moved as expected but had not settled by the end of its record."""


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


def cycles_per_period(ring_edges, reference_edges, offset=0.0):
    """Ring rising edges in each reference period [t_k + offset, t_k+1 + offset)."""
    ring = _edges(ring_edges, "ring edges", 1)
    reference = _edges(reference_edges, "reference edges", 2)
    offset = _number(offset, "offset")
    first = np.searchsorted(ring, reference + offset, side="left")
    return np.diff(first)


def sampling_aperture(time, ring, held, clock_edges, settle=0.3e-9, span=0.3e-9, linear_fraction=0.5,
                      minimum=3):
    """Median delay from the sampling clock to the instant whose ring voltage the master holds.

    An edge counts where the held value, read settle after the clock, is within linear_fraction of the
    held signal's largest magnitude, and the ring passes through that value within span of the clock.
    """
    time = _time(time)
    ring = _signal(ring, "ring", 2)
    held = _signal(held, "held", 2)
    _same_length(time, ring, "time", "ring")
    _same_length(time, held, "time", "held")
    clock = _edges(clock_edges, "clock edges", 1)
    settle = _positive(settle, "settle")
    span = _positive(span, "span")
    linear_fraction = _positive(linear_fraction, "linear fraction")
    minimum = _count(minimum, "minimum")

    limit = linear_fraction * np.max(np.abs(held))
    delays = []
    for edge in clock:
        if edge - span < time[0] or edge + max(settle, span) > time[-1]:
            continue
        value = np.interp(edge + settle, time, held)
        if abs(value) > limit:
            continue
        window = (time > edge - span) & (time < edge + span)
        if np.count_nonzero(window) < 2:
            continue
        passes = crossings(time[window], ring[window] - value, 0.0, "both")
        if passes.size:
            delays.append(passes[np.argmin(np.abs(passes - edge))] - edge)
    if len(delays) < minimum:
        raise MeasurementError(
            f"the held value was in its linear range at {len(delays)} clock edges, {minimum} needed")
    return float(np.median(delays))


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


def drift(errors):
    """Least-squares slope of errors taken once a period, in their unit a period."""
    errors = _signal(errors, "errors", 2)
    return float(np.polyfit(np.arange(errors.size), errors, 1)[0])


def offset_per_period(errors, beta, within_ui=0.05):
    """Error that the ring gains a period with the held I at zero, in UI.

    Each period that starts and ends with the error within within_ui gives e[k+1] - (1 - beta) e[k], the
    step of a first-order loop less its realignment, and the mean over those periods is returned. A ring running
    fast gives a negative figure.
    """
    errors = _signal(errors, "errors", 2)
    beta = _positive(beta, "beta")
    within_ui = _positive(within_ui, "within_ui")
    if beta >= 1:
        raise MeasurementError(f"beta must be below 1, got {beta}")
    start, end = errors[:-1], errors[1:]
    usable = (np.abs(start) <= within_ui) & (np.abs(end) <= within_ui)
    if not np.any(usable):
        raise MeasurementError(f"no period starts and ends with the error within {within_ui} UI")
    return float(np.mean(end[usable] - (1 - beta) * start[usable]))

def lock_faults(cycle_counts, errors, multiplier, counted_from, window_ends, periods=10, tolerance_ui=0.05,
                drift_ui=0.005):
    """Reasons why a run does not hold lock, none when it does.

    cycle_counts[k] counts period k, which runs from edge k to edge k + 1, and errors[k] is the error at
    edge k, so errors holds one value more than cycle_counts. Every period from counted_from on must hold
    exactly multiplier cycles. Each entry of window_ends is the edge that closes a window of the given
    periods: the edge of a step, or len(errors) for the run's end. Over each window the error must stay
    within tolerance_ui and its slope below drift_ui a period.
    """
    counts = _signal(cycle_counts, "cycle counts", 1)
    if np.any(counts != np.round(counts)) or np.any(counts < 0):
        raise MeasurementError("cycle counts must be whole numbers")
    errors = _signal(errors, "phase errors", 2)
    if errors.size != counts.size + 1:
        raise MeasurementError(
            f"{errors.size} errors for {counts.size} periods, one error at every edge expected")
    multiplier = _count(multiplier, "multiplier")
    periods = _count(periods, "periods")
    tolerance_ui = _positive(tolerance_ui, "tolerance")
    drift_ui = _positive(drift_ui, "drift")
    if isinstance(counted_from, bool) or not isinstance(counted_from, numbers.Integral):
        raise MeasurementError(f"counted_from must be a whole number, got {counted_from!r}")
    if not 0 <= counted_from < counts.size:
        raise MeasurementError(f"counted_from {counted_from} lies outside the {counts.size} periods")
    if window_ends is None or len(window_ends) == 0:
        raise MeasurementError("no window is given")

    faults = []
    wrong = np.flatnonzero(counts[counted_from:] != multiplier) + counted_from
    for index in wrong:
        faults.append(f"period {index} holds {int(counts[index])} cycles")
    for end in window_ends:
        if isinstance(end, bool) or not isinstance(end, numbers.Integral):
            raise MeasurementError(f"window end must be a whole number, got {end!r}")
        if not periods <= end <= errors.size:
            raise MeasurementError(f"a window of {periods} periods cannot end at edge {end}")
        window = errors[end - periods:end]
        outside = np.flatnonzero(np.abs(window) > tolerance_ui)
        if outside.size:
            index = end - periods + outside[0]
            faults.append(f"error {errors[index]:+.4f} UI at edge {index}, beyond {tolerance_ui} UI")
        slope = drift(window)
        if abs(slope) >= drift_ui:
            faults.append(f"error drifts {slope:+.4f} UI a period over edges {end - periods} to {end - 1}")
    return faults


def lock(cycle_counts, errors, multiplier, counted_from, window_ends, periods=10, tolerance_ui=0.05,
         drift_ui=0.005):
    """1 when lock_faults finds nothing, else 0."""
    return int(not lock_faults(cycle_counts, errors, multiplier, counted_from, window_ends, periods,
                               tolerance_ui, drift_ui))


# STEP RESPONSE

def settle_time(times, errors, step_index, error_step, band, stop_index=None, samples_inside=3):
    """Seconds from the first sample after a step until the error stays within band of its value before it.

    errors[step_index] is the first sample after the step and errors[step_index - 1] the final value.
    error_step is the move that the step makes in the error. The first sample after the step must move
    by at least half of it, with its sign. The record ends at stop_index (exclusive), or at its end.
    """
    times = _time(times, "times")
    errors = _signal(errors, "errors", 2)
    _same_length(times, errors, "times", "errors")
    if isinstance(step_index, bool) or not isinstance(step_index, numbers.Integral):
        raise MeasurementError(f"step_index must be a whole number, got {step_index!r}")
    if not 1 <= step_index < errors.size:
        raise MeasurementError(f"step_index {step_index} leaves no sample before or after the step")
    error_step = _number(error_step, "error step")
    if error_step == 0:
        raise MeasurementError("error step must not be zero")
    band = _positive(band, "band")
    if band >= 0.5 * abs(error_step):
        raise MeasurementError(f"band {band} must be below half the error step {error_step}")
    samples_inside = _count(samples_inside, "samples_inside")
    stop_index = errors.size if stop_index is None else stop_index
    if isinstance(stop_index, bool) or not isinstance(stop_index, numbers.Integral) \
            or not step_index < stop_index <= errors.size:
        raise MeasurementError(f"stop_index {stop_index!r} does not follow the step")

    final = errors[step_index - 1]
    moved = errors[step_index] - final
    if moved * error_step <= 0 or abs(moved) < 0.5 * abs(error_step):
        raise MeasurementError(
            f"the step moved the error by {moved:+.4f}, at least half of {error_step:+.4f} expected")

    time = times[step_index:stop_index]
    offset = errors[step_index:stop_index] - final
    outside = np.flatnonzero(np.abs(offset) > band)
    last = outside[-1]
    if time.size - 1 - last < samples_inside:
        raise NotSettled(
            f"the record ends {time.size - 1 - last} samples after the error was last "
            f"outside {band} of its value before the step, {samples_inside} needed")

    edge = math.copysign(band, offset[last])
    fraction = (offset[last] - edge) / (offset[last] - offset[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - time[0])


def model_error_pct(transistor_ui, model_ui, step_ui, periods):
    """Largest difference of two responses over the first periods samples after a step, in percent of it."""
    transistor = _signal(transistor_ui, "transistor response", 1)
    model = _signal(model_ui, "model response", 1)
    _same_length(transistor, model, "transistor response", "model response")
    step = _number(step_ui, "step")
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


# RING AND INJECTOR

def band_overlap_pct(table, vctrl_low, vctrl_high):
    """Least overlap of adjacent codes in percent, from frequencies keyed (range, band, vctrl).

    Within a range the bands are taken in order of their frequency at vctrl_low, and each is held against
    the next slower one: 100 (f_high(slower) - f_low(faster)) / f_low(faster). Range r + 1 is held
    against range r the same way, with its slowest band at vctrl_low against the fastest of range r at
    vctrl_high.
    """
    if not isinstance(table, dict) or not table:
        raise MeasurementError("the frequency table is missing or empty")
    vctrl_low = _number(vctrl_low, "vctrl_low")
    vctrl_high = _number(vctrl_high, "vctrl_high")
    if not vctrl_low < vctrl_high:
        raise MeasurementError(f"vctrl_low {vctrl_low} is not below vctrl_high {vctrl_high}")
    low, high = {}, {}
    for key, value in table.items():
        if not isinstance(key, tuple) or len(key) != 3:
            raise MeasurementError(f"table key {key!r} is not (range, band, vctrl)")
        code = (key[0], key[1])
        if key[2] == vctrl_low:
            low[code] = _positive(value, f"frequency at {key}")
        elif key[2] == vctrl_high:
            high[code] = _positive(value, f"frequency at {key}")
    if not low or set(low) != set(high):
        missing = sorted(set(low) ^ set(high)) or "every code"
        raise MeasurementError(f"codes without both ends of the fine control: {missing}")
    ranges = sorted({code[0] for code in low})

    overlaps = []
    for range_code in ranges:
        bands = [code for code in low if code[0] == range_code]
        order = sorted(bands, key=lambda code: (-low[code], code[1]))
        for faster, slower in zip(order, order[1:]):
            overlaps.append(100 * (high[slower] - low[faster]) / low[faster])
    for slower_range, faster_range in zip(ranges, ranges[1:]):
        bottom = min(value for code, value in low.items() if code[0] == faster_range)
        top = max(value for code, value in high.items() if code[0] == slower_range)
        overlaps.append(100 * (top - bottom) / bottom)
    if not overlaps:
        raise MeasurementError("one code has no neighbour to overlap")
    return float(min(overlaps))


def injection_beta(shift_plus, shift_minus, error_plus, error_minus):
    """Beta from the ring's phase shifts after two injections at errors either side of zero.

    A loop that realigns moves the ring against its error, so beta is
    -(shift_plus - shift_minus) / (error_plus - error_minus), all in cycles or all in UI.
    """
    shift_plus = _number(shift_plus, "shift_plus")
    shift_minus = _number(shift_minus, "shift_minus")
    error_plus = _number(error_plus, "error_plus")
    error_minus = _number(error_minus, "error_minus")
    spread = error_plus - error_minus
    if spread == 0:
        raise MeasurementError("the two injections were made at the same error")
    return -(shift_plus - shift_minus) / spread


# SELECTION

def larger_magnitude(first, second):
    """The signed value of larger magnitude, the first on a tie."""
    first = _number(first, "first value")
    second = _number(second, "second value")
    return first if abs(first) >= abs(second) else second


def largest_magnitude(values):
    """The signed value of largest magnitude, the first on a tie."""
    values = _signal(values, "values", 1)
    return float(values[np.argmax(np.abs(values))])


def least_margin(values, low, high):
    """The value nearest to either bound, or farthest beyond one, the first on a tie."""
    values = _signal(values, "values", 1)
    low = _number(low, "low")
    high = _number(high, "high")
    if not low < high:
        raise MeasurementError(f"low {low} is not below high {high}")
    margin = np.minimum(values - low, high - values)
    return float(values[np.argmin(margin)])
