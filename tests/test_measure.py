import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from joniq import (
    MeasurementError,
    NotSettled,
    band_overlap_pct,
    crossings,
    cycles_per_period,
    drift,
    frequency,
    injection_beta,
    larger_magnitude,
    largest_magnitude,
    least_margin,
    lock,
    lock_faults,
    model_error_pct,
    offset_per_period,
    phase_errors,
    power_mw,
    read_wrdata,
    sampling_aperture,
    settle_time,
    spur_dbc,
)

CASES = Path(__file__).parent / "cases"
F_REF = 50e6
T_REF = 1 / F_REF


def test_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


# READ_WRDATA

def test_read_wrdata_columns():
    data = read_wrdata(CASES / "wrdata_good.txt", ["v(out)", "I(VDD)"])
    assert set(data) == {"time", "v(out)", "I(VDD)"}
    np.testing.assert_array_equal(data["time"], [0.0, 1e-9, 2e-9])
    np.testing.assert_array_equal(data["v(out)"], [0.0, 0.9, 1.8])
    np.testing.assert_array_equal(data["I(VDD)"], [-1e-3, -2e-3, -1e-3])


@pytest.mark.parametrize("case", [
    "wrdata_short_row.txt",
    "wrdata_text_cell.txt",
    "wrdata_one_row.txt",
    "wrdata_nan.txt",
    "wrdata_time_backwards.txt",
    "wrdata_no_time.txt",
    "wrdata_two_scales.txt",
    "wrdata_blank_line.txt",
    "wrdata_empty.txt",
    "no_such_file.txt",
])
def test_read_wrdata_rejects_garbled_files(case):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / case, ["v(out)"])


@pytest.mark.parametrize("names", [None, [None], [3]])
def test_read_wrdata_rejects_bad_names(names):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_good.txt", names)


def test_read_wrdata_single_name():
    data = read_wrdata(CASES / "wrdata_good.txt", "v(out)")
    np.testing.assert_array_equal(data["v(out)"], [0.0, 0.9, 1.8])


def test_read_wrdata_rejects_missing_name():
    with pytest.raises(MeasurementError, match="v\\(in\\)"):
        read_wrdata(CASES / "wrdata_good.txt", ["v(out)", "v(in)"])


def test_read_wrdata_from_ngspice(tmp_path):
    # Fails, never skips, where ngspice is missing.
    deck = tmp_path / "sine.sp"
    deck.write_text(
        "* 100 MHz sine for the wrdata reader\n"
        "vsine a 0 sin(0 1 100meg)\n"
        "rload a 0 1k\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 10p 100n\n"
        "wrdata sine.txt v(a) i(vsine)\n"
        ".endc\n"
        ".end\n")
    subprocess.run([shutil.which("ngspice") or "ngspice", "-b", deck.name],
                   cwd=tmp_path, check=True, capture_output=True, timeout=60)
    data = read_wrdata(tmp_path / "sine.txt", ["v(a)", "i(vsine)"])
    rises = crossings(data["time"], data["v(a)"], 0.0, "rise")
    assert frequency(rises) == pytest.approx(100e6, rel=1e-4)
    assert np.max(data["i(vsine)"]) == pytest.approx(1e-3, rel=1e-3)


# CROSSINGS

def test_crossings_of_a_triangle():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    value = [0.0, 1.0, 2.0, 1.0, 0.0, 1.0, 2.0]
    np.testing.assert_allclose(crossings(time, value, 1.5, "rise"), [1.5, 5.5])
    np.testing.assert_allclose(crossings(time, value, 1.5, "fall"), [2.5])
    np.testing.assert_allclose(crossings(time, value, 1.5, "both"), [1.5, 2.5, 5.5])


def test_crossings_of_a_sine():
    time = np.arange(0, 100e-9, 10e-12)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 100e6 * time)
    rises = crossings(time, value, 0.9, "rise")
    falls = crossings(time, value, 0.9, "fall")
    np.testing.assert_allclose(rises, np.arange(1, 10) * 10e-9, atol=1e-15)
    np.testing.assert_allclose(falls, np.arange(0, 10) * 10e-9 + 5e-9, atol=1e-15)


def test_crossings_of_a_flat_signal_is_empty():
    assert crossings([0.0, 1.0, 2.0], [0.2, 0.2, 0.2], 0.9, "rise").size == 0


@pytest.mark.parametrize("time, value, level, direction", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "up"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], 0.5, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    (None, [0.0, 1.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], math.nan, "rise"),
])
def test_crossings_reject_bad_input(time, value, level, direction):
    with pytest.raises(MeasurementError):
        crossings(time, value, level, direction)


# FREQUENCY

def test_frequency_of_a_clean_carrier():
    edges = 3e-7 + np.arange(101) / 800e6
    assert frequency(edges) == pytest.approx(800e6, rel=1e-12)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, 1e-9, 2e-9], [2e-9, 1e-9], []])
def test_frequency_rejects_bad_edges(edges):
    with pytest.raises(MeasurementError):
        frequency(edges)


# CYCLES PER PERIOD

def test_cycles_per_period_counts_half_open_periods():
    reference = np.array([0.0, 20e-9, 40e-9, 60e-9])
    ring = np.concatenate([
        np.arange(16) * 1.25e-9,
        20e-9 + np.arange(15) * 1.3e-9,
        40e-9 + np.arange(17) * 1.15e-9,
    ])
    np.testing.assert_array_equal(cycles_per_period(ring, reference), [16, 15, 17])


def test_cycles_per_period_edge_on_a_reference_edge_opens_the_period():
    np.testing.assert_array_equal(
        cycles_per_period([0.0, 10e-9, 20e-9], [0.0, 20e-9, 40e-9]), [2, 1])


@pytest.mark.parametrize("offset, expected", [(0.0, [2, 3]), (0.1, [3, 1]), (-0.1, [2, 3])])
def test_cycles_per_period_with_offset_windows(offset, expected):
    ring = [0.05, 5.0, 10.05, 10.08, 15.0]
    np.testing.assert_array_equal(cycles_per_period(ring, [0.0, 10.0, 20.0], offset), expected)


@pytest.mark.parametrize("ring, reference", [
    ([], [0.0, 20e-9]),
    ([1e-9, 2e-9], [0.0]),
    ([2e-9, 1e-9], [0.0, 20e-9]),
])
def test_cycles_per_period_rejects_bad_input(ring, reference):
    with pytest.raises(MeasurementError):
        cycles_per_period(ring, reference)


# PHASE ERRORS

def crossings_of_i(offset_ui, multiplier=16, periods=12):
    unit_interval = T_REF / multiplier
    half_cycles = np.arange(-4, 2 * multiplier * periods + 4)
    return (half_cycles / 2 + offset_ui) * unit_interval


@pytest.mark.parametrize("offset_ui, expected", [
    (0.1, 0.1),     # rising crossing late
    (-0.2, -0.2),   # rising crossing early
    (0.4, -0.1),    # falling crossing nearer, early
    (0.3, -0.2),
])
def test_phase_errors_from_nearest_crossing(offset_ui, expected):
    reference = np.arange(10) * T_REF
    errors = phase_errors(crossings_of_i(offset_ui), reference, 16)
    np.testing.assert_allclose(errors, expected, atol=1e-9)


def test_phase_errors_unit_interval_follows_multiplier():
    reference = np.arange(10) * T_REF
    errors = phase_errors(crossings_of_i(0.1, multiplier=12), reference, 12)
    np.testing.assert_allclose(errors, 0.1, atol=1e-9)


def test_phase_errors_reject_reference_outside_crossings():
    reference = np.arange(20) * T_REF
    with pytest.raises(MeasurementError):
        phase_errors(crossings_of_i(0.1, periods=12), reference, 16)


@pytest.mark.parametrize("multiplier", [0, 16.5, True])
def test_phase_errors_reject_bad_multiplier(multiplier):
    with pytest.raises(MeasurementError):
        phase_errors(crossings_of_i(0.1), np.arange(10) * T_REF, multiplier)


# SAMPLING APERTURE

F_RING = 800e6


def ring_wave(time):
    return np.tanh(3 * np.sin(2 * np.pi * F_RING * time))


def sampled(aperture, offsets, first=3.75e-9):
    """A ring, clock edges near its rising crossings, and a master that holds the ring aperture after each."""
    time = np.arange(0, first + len(offsets) * T_REF + 2e-9, 1e-12)
    ring = ring_wave(time)
    edges = first + np.arange(len(offsets)) * T_REF + np.array(offsets)
    held = ring.copy()
    for edge in edges:
        hold = (time >= edge + aperture) & (time < edge + 10e-9)
        held[hold] = ring_wave(edge + aperture)
    return time, ring, held, edges


@pytest.mark.parametrize("aperture", [25e-12, -20e-12])
def test_aperture_of_a_held_ring(aperture):
    time, ring, held, edges = sampled(aperture, [-15e-12, 10e-12, 0.0, 30e-12])
    assert sampling_aperture(time, ring, held, edges) == pytest.approx(aperture, abs=0.5e-12)


def test_aperture_skips_saturated_edges():
    # two edges near the ring's peak hold a saturated value and are left out
    quarter = 1 / (4 * F_RING)
    time, ring, held, edges = sampled(25e-12, [0.0, quarter, 10e-12, quarter, -10e-12])
    assert sampling_aperture(time, ring, held, edges) == pytest.approx(25e-12, abs=0.5e-12)


def test_aperture_takes_the_pass_nearest_the_clock():
    # a span of 0.7 ns also holds the ring's falling pass through the held value
    time, ring, held, edges = sampled(25e-12, [-15e-12, 10e-12, 0.0])
    assert sampling_aperture(time, ring, held, edges, span=0.7e-9) == pytest.approx(25e-12, abs=0.5e-12)


def test_aperture_of_one_edge_where_one_is_enough():
    time, ring, held, edges = sampled(25e-12, [5e-12])
    assert sampling_aperture(time, ring, held, edges, minimum=1) == pytest.approx(25e-12, abs=0.5e-12)


def test_aperture_cannot_be_found_on_a_saturated_hold():
    quarter = 1 / (4 * F_RING)
    time, ring, held, edges = sampled(25e-12, [quarter] * 4)
    with pytest.raises(MeasurementError, match="linear range"):
        sampling_aperture(time, ring, held, edges)


def test_aperture_needs_enough_edges():
    time, ring, held, edges = sampled(25e-12, [0.0, 10e-12])
    with pytest.raises(MeasurementError):
        sampling_aperture(time, ring, held, edges)


@pytest.mark.parametrize("case", ["nan", "short", "no edges", "backwards"])
def test_aperture_rejects_bad_input(case):
    time, ring, held, edges = sampled(25e-12, [0.0, 10e-12, 0.0])
    if case == "nan":
        held[100] = math.nan
    elif case == "short":
        held = held[:-1]
    elif case == "no edges":
        edges = []
    else:
        edges = edges[::-1]
    with pytest.raises(MeasurementError):
        sampling_aperture(time, ring, held, edges)


# LOCK

BETA = 0.234
SETTLE_PERIODS = math.ceil(3 / BETA)      # 13
RUN_PERIODS = 3 * SETTLE_PERIODS          # 39
STEPS = [SETTLE_PERIODS, 2 * SETTLE_PERIODS]
WINDOW_ENDS = STEPS + [RUN_PERIODS + 1]


def locked_run(beta=BETA, step=0.03, start=-0.03, multiplier=16):
    """Cycle counts and errors of a first-order loop that starts at start and takes two reference steps."""
    errors = []
    error = start
    for edge in range(RUN_PERIODS + 1):
        if edge == STEPS[0]:
            error -= step
        elif edge == STEPS[1]:
            error += step
        errors.append(error)
        error *= 1 - beta
    return [multiplier] * RUN_PERIODS, errors


def judged(counts, errors, multiplier=16):
    return lock(counts, errors, multiplier, SETTLE_PERIODS, WINDOW_ENDS)


def test_lock_held():
    assert judged(*locked_run()) == 1


def test_lock_held_at_the_lowest_multiplier():
    counts, errors = locked_run(multiplier=12)
    assert judged(counts, errors, 12) == 1
    assert judged(counts, errors, 16) == 0


@pytest.mark.parametrize("position", [-1, -11, SETTLE_PERIODS, 20])
@pytest.mark.parametrize("count", [15, 17])
def test_lock_lost_on_a_wrong_count(position, count):
    counts, errors = locked_run()
    counts[position] = count
    assert judged(counts, errors) == 0


def test_lock_lost_on_a_slip_eleven_periods_before_the_end():
    counts, errors = locked_run()
    counts[-11] = 17
    assert judged(counts, errors) == 0
    assert any(f"period {RUN_PERIODS - 11} holds 17" in fault
               for fault in lock_faults(counts, errors, 16, SETTLE_PERIODS, WINDOW_ENDS))


def test_lock_ignores_counts_before_the_first_settling():
    counts, errors = locked_run()
    counts[SETTLE_PERIODS - 1] = 17
    assert judged(counts, errors) == 1


@pytest.mark.parametrize("end", WINDOW_ENDS)
@pytest.mark.parametrize("direction", [1, -1])
def test_lock_lost_on_an_error_walking_a_hundredth_a_period(end, direction):
    counts, errors = locked_run()
    errors[end - 10:end] = list(direction * (-0.045 + 0.01 * np.arange(10)))
    assert max(abs(value) for value in errors[end - 10:end]) < 0.05
    assert judged(counts, errors) == 0


@pytest.mark.parametrize("slope, expected", [(0.0049, 1), (-0.0049, 1), (0.0051, 0), (-0.0051, 0)])
def test_lock_drift_limit(slope, expected):
    counts, errors = locked_run()
    errors[-10:] = list(slope * (np.arange(10) - 4.5))
    assert judged(counts, errors) == expected


@pytest.mark.parametrize("error", [0.06, -0.06])
@pytest.mark.parametrize("edge", [3, 12, 16, 25, 30, 39])
def test_lock_lost_on_a_phase_error_in_a_window(error, edge):
    counts, errors = locked_run()
    errors[edge] = error
    assert judged(counts, errors) == 0


@pytest.mark.parametrize("edge", [2, 13, 14, 15, 26, 29])
def test_lock_errors_outside_the_windows_are_free(edge):
    # the settling right after a start or step is not judged by the windows
    counts, errors = locked_run()
    errors[edge] = 0.2
    assert judged(counts, errors) == 1


def test_lock_faults_name_the_window():
    counts, errors = locked_run()
    errors[20] = -0.07
    faults = lock_faults(counts, errors, 16, SETTLE_PERIODS, WINDOW_ENDS)
    assert len(faults) == 1 and "edge 20" in faults[0]


def test_drift_of_a_line():
    assert drift([0.01, 0.013, 0.016, 0.019]) == pytest.approx(0.003)
    assert drift([0.019, 0.016, 0.013, 0.01]) == pytest.approx(-0.003)



def first_order(first, beta, offset, periods):
    errors = [first]
    for _ in range(periods):
        errors.append((1 - beta) * errors[-1] + offset)
    return errors


@pytest.mark.parametrize("offset", [0.004, -0.004, 0.0])
@pytest.mark.parametrize("first", [0.0, -0.03, 0.02])
def test_offset_per_period_of_a_first_order_loop(first, offset):
    errors = first_order(first, 0.234, offset, 2)
    assert offset_per_period(errors, 0.234) == pytest.approx(offset, abs=1e-12)


def test_offset_per_period_needs_the_right_beta():
    errors = first_order(-0.03, 0.234, 0.002, 2)
    assert offset_per_period(errors, 0.117) == pytest.approx(0.002 - 0.117 * (errors[0] + errors[1]) / 2)
    assert offset_per_period(errors, 0.117) > 0.004


def test_offset_per_period_leaves_out_periods_that_start_outside():
    errors = [0.01, 0.012, 0.3, 0.02, 0.03]
    assert offset_per_period(errors, 0.2) == pytest.approx(np.mean([0.012 - 0.8 * 0.01, 0.03 - 0.8 * 0.02]))
    assert offset_per_period(errors[:3], 0.2, within_ui=0.5) == pytest.approx(
        np.mean([0.012 - 0.8 * 0.01, 0.3 - 0.8 * 0.012]))


@pytest.mark.parametrize("errors, beta", [
    ([0.1, 0.08], 0.2), ([0.01, 0.08], 0.2), ([], 0.2), ([0.01], 0.2), ([0.01, math.nan], 0.2), ([0.01, 0.02], 0.0),
    ([0.01, 0.02], 1.0), ([0.01, 0.02], -0.2), ([0.01, 0.02], math.nan), (None, 0.2),
])
def test_offset_per_period_rejects(errors, beta):
    with pytest.raises(MeasurementError):
        offset_per_period(errors, beta)

@pytest.mark.parametrize("change", [
    "equal lengths", "two more errors", "half a cycle", "nan", "empty", "start beyond", "negative start",
    "window too early", "window too late", "no windows", "start not whole",
])
def test_lock_rejects_bad_input(change):
    counts, errors = locked_run()
    counted_from, ends = SETTLE_PERIODS, list(WINDOW_ENDS)
    if change == "equal lengths":
        errors = errors[:-1]
    elif change == "two more errors":
        errors = errors + [0.0]
    elif change == "half a cycle":
        counts[5] = 16.5
    elif change == "nan":
        errors[-1] = math.nan
    elif change == "empty":
        counts, errors = [], []
    elif change == "start beyond":
        counted_from = RUN_PERIODS
    elif change == "negative start":
        counted_from = -1
    elif change == "window too early":
        ends[0] = 9
    elif change == "window too late":
        ends[-1] = RUN_PERIODS + 2
    elif change == "no windows":
        ends = []
    else:
        counted_from = 13.0
    with pytest.raises(MeasurementError):
        lock(counts, errors, 16, counted_from, ends)


# SETTLE TIME

def step_record(beta=BETA, error_step=-0.03, final=0.0, periods=13, start=1e-6):
    times = start + np.arange(periods + 1) * T_REF
    errors = np.concatenate(([final], final + error_step * (1 - beta) ** np.arange(periods)))
    return times, errors


def expected_settle(beta, band_fraction=0.2):
    # last sample outside the band, then a straight line to the next sample
    n = np.arange(20)
    offset = (1 - beta) ** n
    last = np.flatnonzero(offset > band_fraction)[-1]
    fraction = (offset[last] - band_fraction) / (offset[last] - offset[last + 1])
    return (last + fraction) * T_REF


@pytest.mark.parametrize("beta", [0.141, 0.234, 0.377])
@pytest.mark.parametrize("error_step", [-0.03, 0.03])
def test_settle_time_of_a_first_order_step(beta, error_step):
    times, errors = step_record(beta, error_step, periods=math.ceil(3 / beta))
    settled = settle_time(times, errors, 1, error_step, 0.006)
    assert settled == pytest.approx(expected_settle(beta), rel=1e-9)


def test_settle_time_around_a_static_error():
    times, errors = step_record(final=0.012)
    assert settle_time(times, errors, 1, -0.03, 0.006) == pytest.approx(expected_settle(BETA), rel=1e-9)


def test_settle_time_stops_at_the_next_step():
    times, errors = step_record()
    errors = np.concatenate((errors, [0.03, 0.02]))
    times = 1e-6 + np.arange(errors.size) * T_REF
    assert settle_time(times, errors, 1, -0.03, 0.006, stop_index=14) == pytest.approx(expected_settle(BETA))
    with pytest.raises(MeasurementError):
        settle_time(times, errors, 1, -0.03, 0.006)


def test_settle_time_fails_on_a_missing_step():
    times = 1e-6 + np.arange(14) * T_REF
    errors = np.full(14, -0.004)
    with pytest.raises(MeasurementError, match="moved"):
        settle_time(times, errors, 1, -0.03, 0.006)


@pytest.mark.parametrize("moved", [0.03, 0.014, -0.014])
def test_settle_time_fails_on_a_small_or_reversed_step(moved):
    times, errors = step_record()
    errors[1:] = errors[1:] * moved / -0.03
    with pytest.raises(MeasurementError, match="moved"):
        settle_time(times, errors, 1, -0.03, 0.006)


def test_settle_time_takes_half_the_step():
    times, errors = step_record()
    errors[1] = -0.016
    assert settle_time(times, errors, 1, -0.03, 0.006) > 0


def test_settle_time_fails_on_a_drifting_end():
    times, errors = step_record()
    errors[1:] += 0.0012 * np.arange(13)
    assert errors[-1] > 0.006
    with pytest.raises(NotSettled, match="samples after"):
        settle_time(times, errors, 1, -0.03, 0.006)


def test_settle_time_tells_a_slow_response_from_a_missing_step():
    times, errors = step_record()
    assert issubclass(NotSettled, MeasurementError)
    with pytest.raises(NotSettled):
        settle_time(times, errors, 1, -0.03, 0.006, stop_index=4)
    errors[1:] = -0.004
    with pytest.raises(MeasurementError) as raised:
        settle_time(times, errors, 1, -0.03, 0.006)
    assert not isinstance(raised.value, NotSettled)


def test_settle_time_needs_samples_inside_at_the_end():
    times, errors = step_record(periods=8)
    with pytest.raises(MeasurementError):
        settle_time(times, errors, 1, -0.03, 0.006)


@pytest.mark.parametrize("step_index, error_step, band", [
    (0, -0.03, 0.006), (14, -0.03, 0.006), (1, 0.0, 0.006), (1, -0.03, 0.015), (1, -0.03, -0.006),
    (1, math.nan, 0.006), (True, -0.03, 0.006),
])
def test_settle_time_rejects_bad_arguments(step_index, error_step, band):
    times, errors = step_record()
    with pytest.raises(MeasurementError):
        settle_time(times, errors, step_index, error_step, band)


def test_settle_time_rejects_nan():
    times, errors = step_record()
    errors[5] = math.nan
    with pytest.raises(MeasurementError):
        settle_time(times, errors, 1, -0.03, 0.006)


# SPUR

def modulated_edges(tones, carrier=800e6, periods=40, start=1.234e-6):
    cycles = np.arange(int(round(periods * carrier / F_REF)) + 1)
    ideal = cycles / carrier
    phase = sum(amplitude * np.sin(2 * np.pi * offset * ideal) for amplitude, offset in tones)
    return start + (cycles - phase / (2 * np.pi)) / carrier


def test_spur_of_a_tone_at_the_reference():
    assert spur_dbc(modulated_edges([(0.02, 50e6)]), F_REF) == pytest.approx(-40.0, abs=0.01)


def test_spur_of_a_tone_at_a_quarter_of_the_reference():
    level = spur_dbc(modulated_edges([(0.005, 12.5e6)]), F_REF)
    assert level == pytest.approx(20 * math.log10(0.0025), abs=0.01)


@pytest.mark.parametrize("offset", [50e6 / 32, 50e6 / 16])
def test_spur_of_a_tone_on_the_lowest_bins(offset):
    assert spur_dbc(modulated_edges([(0.02, offset)]), F_REF) == pytest.approx(-40.0, abs=0.3)


def test_spur_of_a_tone_between_bins():
    assert spur_dbc(modulated_edges([(0.02, 4.2e6)]), F_REF) == pytest.approx(-40.0, abs=0.6)


@pytest.mark.parametrize("tones", [
    [(0.02, 12.5e6), (0.01, 50e6)],
    [(0.01, 12.5e6), (0.02, 50e6)],
])
def test_spur_takes_the_larger_tone(tones):
    assert spur_dbc(modulated_edges(tones), F_REF) == pytest.approx(-40.0, abs=0.01)


def test_spur_ignores_tones_beyond_the_reference():
    level = spur_dbc(modulated_edges([(0.05, 100e6), (0.01, 25e6)]), F_REF)
    assert level == pytest.approx(20 * math.log10(0.005), abs=0.1)
    assert spur_dbc(modulated_edges([(0.05, 100e6)]), F_REF) < -60


def test_spur_at_the_lowest_multiplier():
    edges = modulated_edges([(0.02, 50e6)], carrier=600e6)
    assert spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("carrier", [800e6, 800.4e6])
def test_spur_of_a_clean_carrier_is_very_low(carrier):
    assert spur_dbc(modulated_edges([], carrier=carrier), F_REF) < -150


def test_spur_rejects_too_few_edges():
    edges = modulated_edges([(0.02, 50e6)], periods=20)
    with pytest.raises(MeasurementError):
        spur_dbc(edges, F_REF, periods=32)


def test_spur_rejects_garbled_edges():
    edges = modulated_edges([(0.02, 50e6)])
    edges[100], edges[101] = edges[101], edges[100]
    with pytest.raises(MeasurementError):
        spur_dbc(edges, F_REF)


# POWER

def test_power_of_a_constant_current():
    time = np.linspace(0, 1e-6, 11)
    assert power_mw(time, np.full(11, 1e-3), 1.8, 0.0, 1e-6) == pytest.approx(1.8)


def test_power_window_on_a_ramp():
    time = [0.0, 1e-6]
    current = [0.0, 2e-3]
    assert power_mw(time, current, 1.8, 0.25e-6, 0.75e-6) == pytest.approx(1.8)
    assert power_mw(time, current, 1.8, 0.0, 0.5e-6) == pytest.approx(0.9)


def test_power_with_a_sampled_supply_voltage():
    time = [0.0, 1e-6, 2e-6]
    assert power_mw(time, [1e-3, 1e-3, 1e-3], [1.7, 1.9, 1.7], 0.0, 2e-6) == pytest.approx(1.8)


def test_power_rejects_the_ngspice_source_current_sign():
    # ngspice gives i(vdd) negative when the supply delivers power.
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="sign"):
        power_mw(time, np.full(11, -1e-3), 1.8, 0.0, 1e-6)


@pytest.mark.parametrize("start, stop", [(0.0, 2e-6), (-1e-9, 1e-6), (0.5e-6, 0.5e-6), (0.6e-6, 0.4e-6)])
def test_power_rejects_bad_window(start, stop):
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        power_mw(time, np.full(11, 1e-3), 1.8, start, stop)


def test_power_rejects_nan():
    current = np.full(11, 1e-3)
    current[4] = math.nan
    with pytest.raises(MeasurementError):
        power_mw(np.linspace(0, 1e-6, 11), current, 1.8, 0.0, 1e-6)


# MODEL ERROR

def test_model_error_known_value():
    transistor = [0.0, 0.010, 0.020]
    model = [0.0, 0.013, 0.020]
    assert model_error_pct(transistor, model, 0.03, 3) == pytest.approx(10.0)
    assert model_error_pct(model, transistor, -0.03, 3) == pytest.approx(10.0)


def test_model_error_counts_only_the_window():
    assert model_error_pct([0.0, 0.0, 0.0, 0.03], [0.0] * 4, 0.03, 3) == 0.0


@pytest.mark.parametrize("beta", [0.126, 0.234, 0.377])
def test_model_error_catches_beta_halved(beta):
    periods = math.ceil(3 / beta)
    n = np.arange(periods)
    step = 0.03
    transistor = step * (1 - beta) ** n
    model = step * (1 - beta / 2) ** n
    assert model_error_pct(transistor, model, step, periods) > 20
    assert model_error_pct(model, transistor, step, periods) > 20


def test_model_error_of_equal_responses_is_zero():
    response = 0.03 * 0.766 ** np.arange(13)
    assert model_error_pct(response, response.copy(), 0.03, 13) == 0.0


@pytest.mark.parametrize("transistor, model, step, periods", [
    ([0.0] * 13, [0.0] * 12, 0.03, 12),
    ([0.0] * 12, [0.0] * 12, 0.03, 13),
    ([0.0] * 13, [0.0] * 13, 0.0, 13),
    ([0.0] * 13, [0.0] * 12 + [math.nan], 0.03, 13),
    ([math.nan] + [0.0] * 12, [0.0] * 13, 0.03, 13),
    (None, [0.0] * 13, 0.03, 13),
    ([0.0] * 13, None, 0.03, 13),
    ([0.0] * 13, [0.0] * 13, None, 13),
    ([0.0] * 13, [0.0] * 13, math.nan, 13),
    ([], [], 0.03, 1),
    ([0.0] * 13, [0.0] * 13, 0.03, 0),
])
def test_model_error_rejects_bad_input(transistor, model, step, periods):
    with pytest.raises(MeasurementError):
        model_error_pct(transistor, model, step, periods)


# LARGER MAGNITUDE

@pytest.mark.parametrize("first, second, expected", [
    (3.0, -5.0, -5.0),
    (-5.0, 3.0, -5.0),
    (2.5, -1.0, 2.5),
    (-1.0, 2.5, 2.5),
    (-4.0, -1.5, -4.0),
    (-1.5, -4.0, -4.0),
])
def test_larger_magnitude(first, second, expected):
    assert larger_magnitude(first, second) == expected


@pytest.mark.parametrize("first, second", [(math.nan, 1.0), (1.0, None), ("3", 1.0)])
def test_larger_magnitude_rejects_bad_input(first, second):
    with pytest.raises(MeasurementError):
        larger_magnitude(first, second)


@pytest.mark.parametrize("values, expected", [
    ([3.0, -5.0, 2.0], -5.0),
    ([2.0, -5.0, 3.0], -5.0),
    ([-1.0, 4.0, -2.0], 4.0),
    ([-4.0, 4.0], -4.0),
    ([4.0, -4.0], 4.0),
])
def test_largest_magnitude(values, expected):
    assert largest_magnitude(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan], None, ["a", 1.0]])
def test_largest_magnitude_rejects_bad_input(values):
    with pytest.raises(MeasurementError):
        largest_magnitude(values)


@pytest.mark.parametrize("values, expected", [
    ([0.2, 0.13, 0.3], 0.3),         # 0.011 from the top against 0.012 from the bottom
    ([0.3, 0.13, 0.2], 0.3),
    ([0.2, 0.125, 0.29], 0.125),
    ([0.29, 0.125, 0.2], 0.125),
    ([0.2, 0.4, 0.1], 0.4),          # beyond a bound reads worst
    ([0.1, 0.2, 0.4], 0.4),
    ([0.1, 0.2, -0.17], -0.17),
])
def test_least_margin(values, expected):
    assert least_margin(values, 0.118, 0.311) == expected


@pytest.mark.parametrize("values, low, high", [([], 0.1, 0.3), ([0.2, math.nan], 0.1, 0.3), ([0.2], 0.3, 0.1)])
def test_least_margin_rejects_bad_input(values, low, high):
    with pytest.raises(MeasurementError):
        least_margin(values, low, high)


# BAND OVERLAP

def band_table(range_one_low=800.0, band_one_high=705.0):
    low, high, middle = 0.4, 1.4, 0.9
    spans = {
        (0, 0): (700.0, 760.0),
        (0, 1): (650.0, band_one_high),
        (0, 2): (670.0, 730.0),          # faster than band 1
        (1, 0): (840.0, 910.0),
        (1, 1): (range_one_low, 870.0),
    }
    table = {}
    for (range_code, band), (bottom, top) in spans.items():
        table[(range_code, band, low)] = bottom
        table[(range_code, band, middle)] = (bottom + top) / 2
        table[(range_code, band, high)] = top
    return table


def test_band_overlap_worst_between_ranges():
    # range 1 starts at 800 MHz, above the 760 MHz top of range 0
    assert band_overlap_pct(band_table(), 0.4, 1.4) == pytest.approx(-5.0)


def test_band_overlap_worst_between_bands():
    # band 2 (670 to 730) against the slower band 1 (650 to 675), taken in order of frequency
    table = band_table(range_one_low=740.0, band_one_high=675.0)
    assert band_overlap_pct(table, 0.4, 1.4) == pytest.approx(100 * 5 / 670)


def test_band_overlap_in_range_order():
    table = band_table(range_one_low=745.0)
    # bands 4.29 %, 5.22 % and 3.57 %, ranges 100 (760 - 745) / 745
    assert band_overlap_pct(table, 0.4, 1.4) == pytest.approx(100 * 15 / 745)


@pytest.mark.parametrize("change", ["missing", "nan", "empty", "one code", "swapped ends", "bad key"])
def test_band_overlap_rejects_bad_tables(change):
    table = band_table()
    low, high = 0.4, 1.4
    if change == "missing":
        del table[(0, 2, 1.4)]
    elif change == "nan":
        table[(1, 1, 0.4)] = math.nan
    elif change == "empty":
        table = {}
    elif change == "one code":
        table = {(0, 0, 0.4): 700.0, (0, 0, 1.4): 760.0}
    elif change == "swapped ends":
        low, high = 1.4, 0.4
    else:
        table[(0, 3)] = 600.0
    with pytest.raises(MeasurementError):
        band_overlap_pct(table, low, high)


# INJECTION BETA

@pytest.mark.parametrize("beta", [0.126, 0.234, 0.377])
def test_beta_from_two_injections(beta):
    assert injection_beta(-beta * 0.02, beta * 0.02, 0.02, -0.02) == pytest.approx(beta)
    assert injection_beta(beta * 0.02, -beta * 0.02, -0.02, 0.02) == pytest.approx(beta)


def test_beta_with_unequal_errors():
    # applied errors of +0.021 and -0.019 cycle, spread 0.04
    assert injection_beta(-0.0050, 0.0042, 0.021, -0.019) == pytest.approx(0.23)


def test_beta_of_a_ring_pushed_along_its_error_is_negative():
    assert injection_beta(0.004, -0.004, 0.02, -0.02) == pytest.approx(-0.2)


@pytest.mark.parametrize("arguments", [
    (-0.004, 0.004, 0.02, 0.02), (math.nan, 0.004, 0.02, -0.02), (None, 0.004, 0.02, -0.02),
])
def test_beta_rejects_bad_input(arguments):
    with pytest.raises(MeasurementError):
        injection_beta(*arguments)
