import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from joniq import (
    MeasurementError,
    crossings,
    cycles_per_period,
    frequency,
    larger_magnitude,
    lock,
    model_error_pct,
    phase_errors,
    power_mw,
    read_wrdata,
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


# LOCK

def test_lock_held():
    counts = [16] * 12
    errors = [0.03, -0.03] * 5 + [0.05, -0.05]
    assert lock(counts, errors, 16) == 1


@pytest.mark.parametrize("position", [-1, -10])
@pytest.mark.parametrize("count", [15, 17])
def test_lock_lost_on_a_wrong_count(position, count):
    counts = [16] * 12
    counts[position] = count
    assert lock(counts, [0.0] * 12, 16) == 0


def test_lock_ignores_periods_before_the_window():
    counts = [16] * 12
    counts[-11] = 17
    errors = [0.0] * 12
    errors[-11] = 0.2
    assert lock(counts, errors, 16) == 1


@pytest.mark.parametrize("error", [0.06, -0.06])
@pytest.mark.parametrize("position", [-1, -10])
def test_lock_lost_on_a_phase_error(error, position):
    errors = [0.0] * 12
    errors[position] = error
    assert lock([16] * 12, errors, 16) == 0


def test_lock_at_the_lowest_multiplier():
    assert lock([12] * 10, [0.0] * 10, 12) == 1
    assert lock([12] * 10, [0.0] * 10, 16) == 0


@pytest.mark.parametrize("counts, errors", [
    ([16] * 9, [0.0] * 9),
    ([16] * 12, [0.0] * 13),
    ([16.5] * 12, [0.0] * 12),
    ([16] * 12, [0.0] * 11 + [math.nan]),
    ([], []),
])
def test_lock_rejects_bad_input(counts, errors):
    with pytest.raises(MeasurementError):
        lock(counts, errors, 16)


# SETTLE TIME

def test_settle_time_of_an_exponential():
    time = np.arange(-100e-9, 600e-9, 0.1e-9)
    tau = 50e-9
    error = np.where(time < 0, 0.0, 0.03 * np.exp(-time / tau))
    settled = settle_time(time, error, 0.0, 0.0, 0.003)
    assert settled == pytest.approx(tau * math.log(10), abs=0.1e-9)


def test_settle_time_of_a_negative_step_around_a_final_value():
    time = np.arange(0, 600e-9, 0.1e-9)
    tau = 40e-9
    error = 0.01 - 0.03 * np.exp(-(time - 50e-9) / tau)
    error[time < 50e-9] = 0.01
    settled = settle_time(time, error, 50e-9, 0.01, 0.003)
    assert settled == pytest.approx(tau * math.log(10), abs=0.1e-9)


def test_settle_time_takes_the_last_exit():
    time = np.arange(8) * 1.0
    error = [0.9, 1.0, 0.05, 0.5, 0.05, 0.05, 0.05, 0.05]
    # last outside at t = 3 (0.5), back inside at 0.1 by (0.5 - 0.1) / (0.5 - 0.05)
    assert settle_time(time, error, 1.0, 0.0, 0.1) == pytest.approx(2.0 + 0.4 / 0.45)


def test_settle_time_is_zero_when_never_outside():
    time = np.arange(10) * 1.0
    error = [0.5, 0.5, 0.05, -0.05, 0.0, 0.02, 0.0, 0.0, 0.0, 0.0]
    assert settle_time(time, error, 2.0, 0.0, 0.1) == 0.0


@pytest.mark.parametrize("error", [
    [0.0, 0.3, 0.2, 0.15, 0.12],             # ends outside
    [0.0, 0.3, 0.2, 0.15, 0.05, 0.05],       # too few samples inside at the end
])
def test_settle_time_rejects_an_unsettled_record(error):
    time = np.arange(len(error)) * 1.0
    with pytest.raises(MeasurementError):
        settle_time(time, error, 1.0, 0.0, 0.1)


@pytest.mark.parametrize("t_step, band", [(20.0, 0.1), (1.0, 0.0), (1.0, -0.1)])
def test_settle_time_rejects_bad_window(t_step, band):
    time = np.arange(10) * 1.0
    with pytest.raises(MeasurementError):
        settle_time(time, np.zeros(10), t_step, 0.0, band)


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
