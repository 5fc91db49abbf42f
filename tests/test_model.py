from collections import Counter
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from joniq.measure import model_error_pct
from joniq.model import (
    F_REF,
    T_REF,
    FineCurve,
    FitError,
    Loop,
    Parameters,
    PdFilter,
    bandwidth_hz,
    beta_law,
    monotone_slopes,
    nearest_crossing,
    quadrant_step,
    static_error_cycles,
    step_response,
)

# SYNTHETIC CORNER
# A ring of known form: f = scale[range] * (1 + k1 dv + k2 dv^2) / (1 + c band), dv = v_ctrl - 0.9.

SCALE_HZ = [988e6 / 1.2 ** (3 - r) for r in range(4)]
BAND_CAPACITANCE = 0.0147
FINE = (0.12, -0.03)
FINE_VCTRL = (0.4, 0.525, 0.65, 0.775, 0.9, 1.025, 1.15, 1.275, 1.4)   # the model bench's fine sweep


def known_frequency(ring_range, band, vctrl):
    dv = vctrl - 0.9
    return SCALE_HZ[ring_range] * (1 + FINE[0] * dv + FINE[1] * dv * dv) / (1 + BAND_CAPACITANCE * band)


def ring_points():
    points = [{"range": r, "band": b, "vctrl": 0.9, "f_hz": known_frequency(r, b, 0.9)}
              for r in range(4) for b in (0, 8, 16, 24, 31)]
    points += [{"range": 3, "band": 16, "vctrl": v, "f_hz": known_frequency(3, 16, v)} for v in FINE_VCTRL if v != 0.9]
    return points


def measured(**injector_16):
    entry_16 = {"code": 3, "beta_rise": 0.2442, "beta_fall": 0.2318, "held_slope_v_per_cycle": 15.57,
                "held_limit_v": 1.2, "zero_kick_cycles": 0.0}
    entry_16.update(injector_16)
    return {
        "corner": "typical", "vdd": 1.8, "run": "synthetic corner of the model tests",
        "ring_points": ring_points(),
        "injector": {
            "16": entry_16,
            "12": {"code": 5, "beta_rise": 0.2934, "beta_fall": 0.3003, "held_slope_v_per_cycle": 13.66,
                   "held_limit_v": 1.2, "zero_kick_cycles": 0.0},
        },
        "pump": {"fd_up_v": 0.00355, "fd_dn_v": 0.00354, "pd_up_v": 0.000249, "pd_dn_v": 0.000241},
        "schmitt": {"trip_up_v": 0.0376, "trip_dn_v": -0.0376},
        "flags": {"high_set_v": 1.3514, "high_clear_v": 1.2501, "low_set_v": 0.4447, "low_clear_v": 0.5519},
        "pd_latency_periods": 1,
        "bias_settle_s": 1.0e-7,
        "vrst_v": 0.9,
    }


@pytest.fixture(scope="module")
def parameters():
    return Parameters.fit(measured())


def locked_loop(parameters, multiplier=16, phase_cycles=0.0, **options):
    ring_range, band = parameters.code_for(multiplier)
    vctrl = parameters.vctrl_for(multiplier * F_REF, ring_range, band)
    return Loop(parameters, multiplier, ring_range, band, parameters.reset_code(multiplier), vctrl,
                phase_cycles=phase_cycles, **options)


def run(loop, periods, pump_steps_v=0.0):
    samples, edges = [], []
    for _ in range(periods):
        samples.append(loop.sample())
        edges.append(loop.advance(pump_steps_v))
    return samples, edges


# BANDWIDTH AND STATIC ERROR

@pytest.mark.parametrize("beta, expected_mhz", [(0.234, 2.13), (0.377, 3.84)])
def test_bandwidth_known_values(beta, expected_mhz):
    assert bandwidth_hz(beta) / 1e6 == pytest.approx(expected_mhz, abs=0.005)


@pytest.mark.parametrize("beta", [0.118, 0.126, 0.2442, 0.311, 0.377])
def test_bandwidth_against_a_grid(beta):
    frequency = np.linspace(1.0, F_REF / 2, 2_000_001)
    z = np.exp(2j * np.pi * frequency / F_REF)
    magnitude = np.abs(beta / (z - (1 - beta)))
    grid = frequency[np.argmax(magnitude < 1 / math.sqrt(2))]
    assert bandwidth_hz(beta) == pytest.approx(grid, abs=2 * (frequency[1] - frequency[0]))


def test_bandwidth_scales_with_reference():
    assert bandwidth_hz(0.234, f_ref=25e6) == pytest.approx(bandwidth_hz(0.234) / 2, rel=1e-6)


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.1])
def test_bandwidth_rejects_beta_outside(beta):
    with pytest.raises(ValueError):
        bandwidth_hz(beta)


def test_static_error_known_value():
    assert static_error_cycles(0.5e6, 0.25) == pytest.approx(0.04)
    assert static_error_cycles(-0.5e6, 0.25) == pytest.approx(-0.04)


# FIT

def test_fit_recovers_the_ring(parameters):
    worst = 0.0
    for ring_range in range(4):
        for band in range(32):
            for vctrl in (0.4, 0.65, 0.9, 1.15, 1.4):
                known = known_frequency(ring_range, band, vctrl)
                worst = max(worst, abs(parameters.frequency(ring_range, band, vctrl) / known - 1))
    assert worst < 0.01
    assert parameters.fit_residual_pct < 0.01
    assert parameters.band_capacitance == pytest.approx(BAND_CAPACITANCE, rel=0.01)


def test_fit_from_the_least_set_of_points():
    data = measured()
    data["ring_points"] = [point for point in data["ring_points"]
                           if point["band"] in (0, 16, 31) and point["vctrl"] in (0.4, 0.9, 1.4)]
    assert len(data["ring_points"]) == 14
    parameters = Parameters.fit(data)
    for ring_range in range(4):
        for band in (3, 20, 29):
            known = known_frequency(ring_range, band, 1.2)
            assert parameters.frequency(ring_range, band, 1.2) == pytest.approx(known, rel=0.01)


def test_fit_gives_a_range_its_own_fine_curve():
    data = measured()
    steeper = [{"range": 1, "band": 10, "vctrl": v,
                "f_hz": known_frequency(1, 10, 0.9) * (1 + 0.25 * (v - 0.9))} for v in (0.4, 0.9, 1.4)]
    data["ring_points"] += steeper
    data["ring_points"] = [point for point in data["ring_points"]
                           if not (point["range"] == 1 and point["band"] == 10 and point not in steeper)]
    parameters = Parameters.fit(data)
    assert parameters.gain_hz_per_v(1, 10, 0.9) == pytest.approx(0.25 * known_frequency(1, 10, 0.9), rel=0.02)
    assert parameters.gain_hz_per_v(3, 16, 0.9) == pytest.approx(0.12 * known_frequency(3, 16, 0.9), rel=0.02)
    assert parameters.gain_hz_per_v(0, 16, 0.9) / parameters.frequency(0, 16, 0.9) == pytest.approx(0.25, rel=0.02)


def test_fit_of_a_fine_curve_with_a_threshold():
    data = measured()
    data["ring_points"] = [point for point in data["ring_points"] if point["vctrl"] == 0.9]

    def shape(vctrl):
        return 0.85 + 0.25 * max(vctrl - 0.45, 0.0) ** 1.5

    for vctrl in np.linspace(0.4, 1.4, 9):
        scale = shape(vctrl) / shape(0.9)
        data["ring_points"].append({"range": 3, "band": 16, "vctrl": float(vctrl),
                                    "f_hz": known_frequency(3, 16, 0.9) * scale})
    parameters = Parameters.fit(data)
    assert parameters.fit_residual_pct < 1
    assert min(parameters.gain_hz_per_v(3, 16, v) for v in np.linspace(0.0, 1.8, 1801)) >= 0


# FINE CURVE

def test_monotone_slopes_known_values():
    assert monotone_slopes([0.0, 1.0, 2.0], [0.0, 1.0, 3.0]) == pytest.approx([0.5, 4 / 3, 2.5])
    assert monotone_slopes([0.0, 1.0, 2.0], [0.0, 1.0, 0.0])[1] == 0.0
    assert monotone_slopes([0.0, 2.0], [1.0, 2.0]) == pytest.approx([0.5, 0.5])


def test_monotone_slopes_match_scipy_pchip():
    x = [0.4, 0.525, 0.65, 0.775, 0.8599, 0.9, 1.025, 1.15, 1.275, 1.4]
    y = [777.7, 777.9, 781.4, 790.6, 798.8, 802.6, 813.1, 821.0, 826.8, 831.3]
    expected = PchipInterpolator(x, y).derivative()(x)
    assert monotone_slopes(x, y) == pytest.approx(expected, rel=1e-12)


def test_fine_curve_passes_through_its_points_and_is_flat_beyond():
    vctrl = [0.4, 0.65, 0.9, 1.15, 1.4]
    ratio = [0.95, 0.955, 1.0, 1.02, 1.021]
    curve = FineCurve(vctrl, ratio)
    assert [curve(v) for v in vctrl] == pytest.approx(ratio, rel=1e-15)
    assert curve(0.1) == curve(0.4)
    assert curve(1.7) == curve(1.4)
    assert curve.gain(0.2) == 0.0 and curve.gain(1.6) == 0.0


def test_fine_curve_of_rising_points_never_turns_back():
    vctrl = [0.4, 0.525, 0.65, 0.775, 0.9, 1.025, 1.15, 1.275, 1.4]
    ratio = [0.9690, 0.9692, 0.9736, 0.9850, 1.0, 1.0130, 1.0228, 1.0301, 1.0357]
    curve = FineCurve(vctrl, ratio)
    grid = np.linspace(0.0, 1.8, 3601)
    values = [curve(v) for v in grid]
    assert min(curve.gain(v) for v in grid) >= 0
    assert np.all(np.diff(values) >= 0)
    assert min(values) == ratio[0] and max(values) == ratio[-1]


def test_fine_curve_of_a_line_is_the_line():
    curve = FineCurve.through([0.4, 0.7, 0.9, 1.4], [700e6, 730e6, 750e6, 800e6])
    for v in np.linspace(0.4, 1.4, 11):
        assert curve(v) == pytest.approx(1 + 100 / 750 * (v - 0.9), rel=1e-12)
        assert curve.gain(v) == pytest.approx(100e6 / 750e6, rel=1e-12)


def test_fine_curve_gain_is_the_slope_of_its_value():
    curve = FineCurve([0.4, 0.65, 0.9, 1.15, 1.4], [0.95, 0.96, 1.0, 1.03, 1.04])
    for v in (0.45, 0.7, 0.88, 1.2, 1.39):
        assert curve.gain(v) == pytest.approx((curve(v + 1e-6) - curve(v - 1e-6)) / 2e-6, rel=1e-6)


def test_fine_curve_is_one_at_the_reference():
    curve = FineCurve.through([0.4, 0.8, 1.0, 1.4], [760e6, 790e6, 812e6, 830e6])
    assert curve(0.9) == pytest.approx(1.0, rel=1e-15)


def test_fine_curve_rejects_too_few_or_unsorted_points():
    with pytest.raises(FitError):
        FineCurve([0.9], [1.0])
    with pytest.raises(FitError):
        FineCurve([0.9, 0.4], [1.0, 0.9])


def test_fit_merges_fine_points_a_few_mv_apart():
    data = measured()
    data["ring_points"].append({"range": 3, "band": 16, "vctrl": 0.8866,
                                "f_hz": known_frequency(3, 16, 0.8866) - 0.5e6})
    curve = Parameters.fit(data).fine[3]
    assert curve.vctrl == pytest.approx([0.4, 0.525, 0.65, 0.775, 0.8933, 1.025, 1.15, 1.275, 1.4])


def test_fit_of_the_slow_corner_follows_its_fine_points():
    measured_slow = json.loads((Path(__file__).resolve().parent / "cases" / "measured_slow.json").read_text())
    parameters = Parameters.fit(measured_slow)
    codes = Counter((point["range"], point["band"]) for point in measured_slow["ring_points"])
    code_800, count = codes.most_common(1)[0]
    fine = [point for point in measured_slow["ring_points"] if (point["range"], point["band"]) == code_800]
    assert count == 10
    centre = next(point["f_hz"] for point in fine if point["vctrl"] == 0.9)
    for point in fine:
        ratio = parameters.frequency(*code_800, point["vctrl"]) / parameters.frequency(*code_800, 0.9)
        assert ratio == pytest.approx(point["f_hz"] / centre, rel=1e-12)
    assert min(parameters.gain_hz_per_v(*code_800, v) for v in np.linspace(0.0, 1.8, 1801)) >= 0


def test_fit_keeps_its_residual():
    data = measured()
    data["ring_points"][3]["f_hz"] *= 1.02
    assert Parameters.fit(data).fit_residual_pct > 1.0


def test_ring_gain_at_the_800_mhz_code(parameters):
    expected = known_frequency(3, 16, 0.9) * FINE[0]
    assert parameters.gain_hz_per_v(3, 16, 0.9) == pytest.approx(expected, rel=0.01)


def test_code_search_ends_on_the_slowest_band_at_or_above_the_target(parameters):
    for multiplier in range(12, 17):
        target = multiplier * F_REF
        ring_range, band = parameters.code_for(multiplier)
        assert parameters.frequency(ring_range, band, 0.9) >= target
        if band < 31:
            assert parameters.frequency(ring_range, band + 1, 0.9) < target


def test_table_shift_moves_every_code(parameters):
    shifted = copy.deepcopy(parameters)
    shifted.shift_hz = 5e6
    assert shifted.frequency(2, 7, 0.8) - parameters.frequency(2, 7, 0.8) == pytest.approx(5e6)


def test_save_and_load(parameters, tmp_path):
    path = tmp_path / "parameters.json"
    parameters.save(path)
    loaded = Parameters.load(path)
    assert loaded.frequency(1, 9, 1.1) == parameters.frequency(1, 9, 1.1)
    assert loaded.beta(14, 2, "fall") == parameters.beta(14, 2, "fall")


@pytest.mark.parametrize("path", [
    ("pump",), ("flags",), ("vrst_v",), ("ring_points",), ("injector", "12"),
    ("injector", "16", "beta_fall"), ("injector", "16", "held_limit_v"), ("schmitt", "trip_dn_v"),
])
def test_fit_rejects_a_missing_key(path):
    data = measured()
    table = data
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(FitError):
        Parameters.fit(data)


@pytest.mark.parametrize("setter", [
    lambda data: data["injector"]["16"].__setitem__("beta_rise", math.nan),
    lambda data: data["ring_points"][5].__setitem__("f_hz", math.nan),
    lambda data: data["pump"].__setitem__("pd_up_v", math.inf),
    lambda data: data["flags"].__setitem__("low_set_v", "0.45"),
])
def test_fit_rejects_a_garbled_value(setter):
    data = measured()
    setter(data)
    with pytest.raises(FitError):
        Parameters.fit(data)


def test_fit_rejects_bands_in_the_wrong_order():
    data = measured()
    for point in data["ring_points"]:
        point["band"] = 31 - point["band"]
    with pytest.raises(FitError):
        Parameters.fit(data)


def test_fit_needs_the_shift_error_with_shifts():
    with pytest.raises(FitError):
        Parameters.fit(measured(shift_advance_cycles=-0.0045, shift_retard_cycles=0.003))


# BETA

def test_beta_at_the_measured_codes(parameters):
    assert parameters.beta(16, 3, "rise") == pytest.approx(0.2442)
    assert parameters.beta(16, 3, "fall") == pytest.approx(0.2318)
    assert parameters.beta(12, 5, "rise") == pytest.approx(0.2934)


def test_beta_follows_the_tail_code(parameters):
    assert parameters.beta(16, 0, "rise") == pytest.approx(0.2442 * 0.126 / 0.234)
    assert parameters.beta(16, 7, "rise") == pytest.approx(0.2442 * 0.378 / 0.234)
    assert beta_law(3) == pytest.approx(0.234)


def test_beta_between_the_measured_multipliers(parameters):
    gain_12 = 0.2934 / beta_law(5) * parameters.node_capacitance(12)
    gain_16 = 0.2442 / beta_law(3) * parameters.node_capacitance(16)
    for multiplier in (13, 14, 15):
        weight = (multiplier - 12) / 4
        expected = ((1 - weight) * gain_12 + weight * gain_16) / parameters.node_capacitance(multiplier)
        assert parameters.beta(multiplier, 4, "rise") == pytest.approx(expected * beta_law(4))
    capacitance = [parameters.node_capacitance(multiplier) for multiplier in range(12, 17)]
    assert len(set(capacitance)) > 1


def test_beta_uses_a_measured_multiplier_between_the_ends():
    data = measured()
    data["injector"]["14"] = dict(data["injector"]["16"], code=4, beta_rise=0.2535)
    parameters = Parameters.fit(data)
    assert parameters.beta(14, 4, "rise") == pytest.approx(0.2535)
    assert parameters.beta(14, 3, "rise") == pytest.approx(0.2535 * 0.234 / 0.270)


def test_beta_rejects_a_multiplier_outside(parameters):
    with pytest.raises(ValueError):
        parameters.beta(17, 3, "rise")


# HELD I AND INJECTION

def test_held_i_is_linear_near_zero_and_saturates(parameters):
    assert parameters.held_i(0.001, 16) == pytest.approx(15.57 * 0.001, rel=0.01)
    assert parameters.held_i(-0.001, 16) == pytest.approx(-15.57 * 0.001, rel=0.01)
    assert 0.9 * 1.2 < parameters.held_i(0.2, 16) <= 1.2
    assert parameters.held_i(0.5 + 0.001, 16) == pytest.approx(-15.57 * 0.001, rel=0.01)


def test_injection_pulls_the_ring_back_at_both_crossings(parameters):
    for crossing, beta in (("rise", 0.2442), ("fall", 0.2318)):
        assert parameters.injection(0.002, 16, 3, crossing) == pytest.approx(beta * 0.002, rel=0.01)
        assert parameters.injection(-0.002, 16, 3, crossing) == pytest.approx(-beta * 0.002, rel=0.01)


@pytest.mark.parametrize("zero_kick", [0.0, 0.0015])
def test_injection_holds_both_signs_of_an_asymmetric_fit(zero_kick):
    kick = 0.015
    data = measured(shift_advance_cycles=zero_kick - 0.30 * kick, shift_retard_cycles=zero_kick + 0.20 * kick,
                    kick_error_cycles=kick, zero_kick_cycles=zero_kick)
    data["injector"]["16"]["beta_rise"] = 0.25
    parameters = Parameters.fit(data)
    advance = parameters.injection(0.002, 16, 3, "rise")
    retard = parameters.injection(-0.002, 16, 3, "rise")
    assert advance == pytest.approx(0.30 * 0.002, rel=0.01)
    assert retard == pytest.approx(-0.20 * 0.002, rel=0.01)


def test_zero_kick_holds_a_static_error():
    parameters = Parameters.fit(measured(zero_kick_cycles=0.001))
    loop = locked_loop(parameters)
    samples, _ = run(loop, 60)
    assert samples[-1].error == pytest.approx(0.001 / 0.2442, rel=0.02)


def test_beta_table_covers_every_multiplier_and_code(parameters):
    table = parameters.beta_table()
    assert sorted(table) == [12, 13, 14, 15, 16]
    assert all(sorted(table[m]) == list(range(8)) for m in table)
    assert table[16][3]["fall"] == pytest.approx(0.2318)


def test_injection_saturates(parameters):
    assert parameters.injection(0.2, 16, 3, "rise") < 0.2442 * 1.2 / 15.57 * 1.001


# MEASURED G

CURVE = [[-0.05, -0.004], [-0.03, -0.004], [-0.015, -0.003], [0.015, 0.004], [0.03, 0.006]]


@pytest.fixture(scope="module")
def curved():
    return Parameters.fit(measured(kick_curve=CURVE))


@pytest.mark.parametrize("error, expected", [
    (-0.05, -0.004), (-0.04, -0.004), (-0.0225, -0.0035), (-0.0075, -0.0015), (0.0, 0.0), (0.0075, 0.002),
    (0.0225, 0.005), (0.03, 0.006),
])
def test_injection_follows_the_measured_curve(curved, error, expected):
    assert curved.injection(error, 16, 3, "rise") == pytest.approx(expected, abs=1e-12)


def test_measured_curve_scales_to_the_crossing_and_code(curved):
    assert curved.injection(-0.04, 16, 3, "fall") == pytest.approx(-0.004 * 0.2318 / 0.2442)
    assert curved.injection(0.0225, 16, 5, "rise") == pytest.approx(0.005 * beta_law(5) / beta_law(3))


def test_measured_curve_meets_the_held_form_beyond_its_ends(curved, parameters):
    # Beyond the outer points g keeps the held I's shape, scaled to meet the outer point.
    for error, end, kick in ((-0.08, -0.05, -0.004), (0.06, 0.03, 0.006)):
        shape = parameters.injection(error, 16, 3, "rise") / parameters.injection(end, 16, 3, "rise")
        assert curved.injection(error, 16, 3, "rise") == pytest.approx(kick * shape)
    assert curved.injection(-0.05 - 1e-9, 16, 3, "rise") == pytest.approx(-0.004, rel=1e-6)


def test_measured_curve_only_at_its_own_multiplier(curved, parameters):
    assert curved.injection(-0.04, 14, 4, "rise") == parameters.injection(-0.04, 14, 4, "rise")


def test_flat_curve_takes_a_late_ring_back_by_a_fixed_step(curved):
    # With g flat at 0.004 cycle from -0.05 to -0.03, and no zero kick or offset, a ring 0.045 cycle late
    # comes back by exactly 0.004 cycle a period until it passes -0.03 cycle.
    loop = locked_loop(curved, phase_cycles=-0.045)
    samples, _ = run(loop, 5)
    errors = [sample.error for sample in samples]
    np.testing.assert_allclose(errors[:5], [-0.045, -0.041, -0.037, -0.033, -0.029], atol=1e-9)


@pytest.mark.parametrize("curve", [
    [[-0.03, -0.004]], [[0.015, 0.004], [0.03, 0.006]], [[-0.03, -0.004], [-0.03, -0.005], [0.03, 0.006]],
    [[0.0, 0.0], [-0.03, -0.004], [0.03, 0.006]], [[-0.03, "x"], [0.03, 0.006]], [[-0.03], [0.03, 0.006]],
    "curve",
])
def test_fit_rejects_a_bad_curve(curve):
    with pytest.raises(FitError):
        Parameters.fit(measured(kick_curve=curve))


def test_lean_fit_takes_the_curve():
    _, lean = typical_fits()
    lean["injector"]["16"]["kick_curve"] = CURVE
    parameters = Parameters.fit_step(lean)
    assert parameters.injection(-0.04, 16, 3, "rise") == pytest.approx(-0.004)


@pytest.mark.parametrize("offset_hz", [-106e3, 0.0, 40e3])
@pytest.mark.parametrize("zero_kick", [0.0, -0.00106])
def test_loop_offset_from_the_last_period_of_a_short_run(offset_hz, zero_kick):
    # A kick of its own in the first period must not move the figure, so the run is disturbed there.
    data = measured(kick_curve=CURVE, zero_kick_cycles=zero_kick)
    parameters = Parameters.fit(data)
    loop = locked_loop(parameters, phase_cycles=-0.0005, frequency_offset_hz=offset_hz)
    errors = []
    for edge in range(3):
        errors.append(-loop.sample().error)
        if edge == 0:
            loop.phase_cycles += 0.004
        loop.advance()
    assert parameters.loop_offset_hz(errors, 16, 3, "rise") == pytest.approx(offset_hz, abs=1e-3)


def test_loop_offset_known_value(curved):
    # theta goes from +0.004 to -0.001 cycle: g(0.004) = 0.004 * 0.004 / 0.015 from the curve, no zero kick.
    gained = -0.001 - 0.004 + 0.004 * 0.004 / 0.015
    assert curved.loop_offset_hz([0.0, -0.004, 0.001], 16, 3, "rise") == pytest.approx(gained * F_REF)
    with pytest.raises(ValueError):
        curved.loop_offset_hz([0.0, -0.004], 16, 3, "rise")


# LOOP

def test_error_decays_as_one_less_beta(parameters):
    loop = locked_loop(parameters, phase_cycles=0.004)
    samples, _ = run(loop, 12)
    errors = np.array([sample.error for sample in samples])
    expected = 0.004 * (1 - 0.2442) ** np.arange(12)
    assert errors == pytest.approx(expected, rel=0.01, abs=1e-7)


def test_error_decays_at_the_falling_crossing(parameters):
    loop = locked_loop(parameters, phase_cycles=0.5 - 0.004)
    samples, _ = run(loop, 10)
    assert {sample.crossing for sample in samples} == {"fall"}
    errors = np.array([sample.error for sample in samples])
    assert errors == pytest.approx(-0.004 * (1 - 0.2318) ** np.arange(10), rel=0.01, abs=1e-7)


def test_static_error_of_a_fast_ring(parameters):
    offset = 100e3
    loop = locked_loop(parameters, frequency_offset_hz=offset)
    samples, _ = run(loop, 80)
    expected = static_error_cycles(offset, 0.2442)
    assert samples[-1].error == pytest.approx(expected, rel=0.02)


def test_signs_at_the_crossings(parameters):
    early = locked_loop(parameters, phase_cycles=0.01).sample()
    late = locked_loop(parameters, phase_cycles=-0.01).sample()
    falling = locked_loop(parameters, phase_cycles=0.5 + 0.01).sample()
    assert (early.i_sign, early.q_sign, early.pd_sign) == (1, 0, 1)
    assert (late.i_sign, late.q_sign, late.pd_sign) == (0, 0, 0)
    assert (falling.i_sign, falling.q_sign, falling.pd_sign) == (0, 1, 0)


def test_schmitt_holds_within_its_trip_points(parameters):
    loop = locked_loop(parameters, phase_cycles=0.01)
    assert loop.sample().i_sign == 1
    loop.phase_cycles = -0.001                 # held I -16 mV, inside the trip points
    sample = loop.sample()
    assert sample.i_sign == 1 and sample.pd_sign == 0
    loop.phase_cycles = -0.004
    assert loop.sample().i_sign == 0


@pytest.mark.parametrize("offset_hz, step", [(12.5e6, "down"), (-12.5e6, "up")])
def test_quadrant_steps_of_a_ring_a_count_off(parameters, offset_hz, step):
    loop = locked_loop(parameters, frequency_offset_hz=offset_hz)
    samples, _ = run(loop, 40)
    steps = [sample.step for sample in samples[1:]]
    assert steps.count(step) >= 20
    assert not [other for other in steps if other not in (step, None)]


def test_quadrant_step_sequence():
    fast = [(1, 1), (0, 1), (0, 0), (1, 0), (1, 1)]
    for old, new in zip(fast, fast[1:]):
        assert quadrant_step(old, new) == "down"
        assert quadrant_step(new, old) == "up"
    assert quadrant_step((1, 1), (0, 0)) is None
    assert quadrant_step((1, 0), (1, 0)) is None
    assert quadrant_step((None, None), (1, 0)) is None


def test_nearest_crossing():
    assert nearest_crossing(0.1) == ("rise", pytest.approx(0.1))
    assert nearest_crossing(0.4) == ("fall", pytest.approx(-0.1))
    assert nearest_crossing(-3.6) == ("fall", pytest.approx(-0.1))


@pytest.mark.parametrize("multiplier", [12, 16])
def test_count_window_at_the_exact_frequency(parameters, multiplier):
    loop = locked_loop(parameters, multiplier)
    _, edges = run(loop, 32)
    assert sum(len(period) for period in edges) == 4 * multiplier


@pytest.mark.parametrize("offset_hz, sign", [(12.5e6, 1), (-12.5e6, -1), (25e6, 1)])
def test_count_window_a_count_off(parameters, offset_hz, sign):
    loop = locked_loop(parameters, 16, frequency_offset_hz=offset_hz)
    counts = []
    for _ in range(4):
        _, edges = run(loop, 32)
        counts.append(sum(len(period) for period in edges))
    differences = [sign * (count - 64) for count in counts]
    assert all(difference >= 0 for difference in differences)
    assert max(differences) >= round(abs(offset_hz) / 12.5e6)


def test_cycles_of_a_period(parameters):
    loop = locked_loop(parameters, 16, phase_cycles=0.01)
    loop.sample()
    loop.advance()
    assert loop.last_cycles == pytest.approx(16 - parameters.injection(0.01, 16, 3, "rise"), rel=1e-9)
    for _ in range(20):
        loop.sample()
        loop.advance()
    assert round(loop.last_cycles) == 16


def test_divider_edges_lie_in_the_period(parameters):
    loop = locked_loop(parameters, 16)
    _, edges = run(loop, 4)
    for period in edges:
        assert len(period) == 2
        assert all(0 <= time < T_REF for time in period)
        assert period[1] - period[0] == pytest.approx(8 / (16 * F_REF), rel=1e-3)


def test_pump_step_lands_at_ck_s_fall(parameters):
    loop = locked_loop(parameters, 16)
    before = loop.vctrl
    gain = parameters.gain_hz_per_v(loop.ring_range, loop.band, before)
    loop.sample()
    loop.advance(0.01)
    assert loop.vctrl == pytest.approx(before + 0.01)
    cycles = 0.01 * gain * (T_REF - 10e-9)
    assert loop.phase_cycles - (-loop.parameters.zero_kick(16)) == pytest.approx(cycles, rel=0.02)


def test_vrst_and_clamp(parameters):
    loop = locked_loop(parameters, 16)
    loop.advance(vrst=0.9)
    assert loop.vctrl == 0.9
    loop.advance(5.0)
    assert loop.vctrl == parameters.vdd
    loop.advance(-5.0)
    assert loop.vctrl == 0.0


def test_flags_have_hysteresis(parameters):
    loop = locked_loop(parameters, 16)
    seen = []
    for vctrl in (0.9, 1.36, 1.30, 1.24, 0.9, 0.44, 0.50, 0.56):
        loop.advance(vrst=vctrl)
        seen.append((loop.vctrl_high, loop.vctrl_low))
    assert seen == [(False, False), (True, False), (True, False), (False, False),
                    (False, False), (False, True), (False, True), (False, False)]


def test_dead_ring(parameters):
    loop = locked_loop(parameters, 16, phase_cycles=0.05, ring_alive=False)
    samples, edges = run(loop, 32)
    assert sum(len(period) for period in edges) == 0
    assert loop.phase_cycles == 0.05
    assert {sample.step for sample in samples} == {None}


def test_bias_settling_slows_the_first_periods(parameters):
    settled = locked_loop(parameters, 16)
    settling = locked_loop(parameters, 16, bias_settling=True)
    _, early = run(settling, 2)
    _, reference = run(settled, 2)
    assert sum(map(len, early)) < sum(map(len, reference))
    _, late = run(settling, 60)
    assert settling.frequency_hz() == pytest.approx(16 * F_REF, rel=1e-5)


def test_drift_moves_the_frequency(parameters):
    loop = locked_loop(parameters, 16, drift_hz_per_s=1e12)
    run(loop, 50)
    assert loop.frequency_hz() - 16 * F_REF == pytest.approx(1e12 * 50 * T_REF)


def test_noise_is_seeded(parameters):
    first = [s.pd_sign for s in run(locked_loop(parameters, seed=3, noise_sigma_cycles=0.002), 50)[0]]
    second = [s.pd_sign for s in run(locked_loop(parameters, seed=3, noise_sigma_cycles=0.002), 50)[0]]
    quiet = [s.pd_sign for s in run(locked_loop(parameters), 50)[0]]
    assert first == second
    assert first != quiet


# PD PATH AND STEP RESPONSE

def test_pd_filter_counts_to_its_threshold():
    late = PdFilter(threshold=16, fast_periods=0)
    pulses = [late.update(pd_sign=0, q_sign=0) for _ in range(32)]
    assert pulses == ([0] * 15 + [1]) * 2
    early = PdFilter(threshold=16, fast_periods=2)
    assert [early.update(pd_sign=1, q_sign=0) for _ in range(3)] == [-1, -1, 0]
    falling = PdFilter(threshold=1, fast_periods=0)
    assert falling.update(pd_sign=1, q_sign=1) == 1


def test_step_response_decays_and_steps_with_the_bench_sign(parameters):
    beta = parameters.beta(16, 3, "rise")
    periods = math.ceil(3 / beta)
    response = step_response(parameters, 16, 3, -0.005, [0.005, -0.005], periods)
    assert response.size == 3 * periods + 1
    assert response[0] == pytest.approx(-0.005)
    assert response[1] == pytest.approx(-0.005 * (1 - beta), rel=0.01)
    # A later reference makes the ring early against it.
    assert response[periods] - response[periods - 1] == pytest.approx(-0.005, abs=0.001)
    assert response[2 * periods] - response[2 * periods - 1] == pytest.approx(0.005, abs=0.001)


def test_step_response_pd_path_moves_v_ctrl_against_a_late_ring(parameters):
    slow = step_response(parameters, 16, 3, 0.0, [], 200, pd_threshold=1, frequency_offset_hz=-200e3)
    held = step_response(parameters, 16, 3, 0.0, [], 200, pd_threshold=31, frequency_offset_hz=-200e3)
    expected = -static_error_cycles(-200e3, parameters.beta(16, 3, "rise"))
    # At N = 31 the first pulse comes at edge 31, after the realignment has settled.
    assert held[30] == pytest.approx(expected, rel=0.03)
    assert held[-1] < held[30]
    assert abs(slow[-20:]).max() < 0.5 * abs(expected)


@pytest.mark.parametrize("crossing", ["rise", "fall"])
def test_pd_path_holds_a_fast_ring_at_both_crossings(parameters, crossing):
    response = step_response(parameters, 16, 3, 0.0, [], 200, pd_threshold=16, frequency_offset_hz=0.5e6,
                             fast_pd_periods=25, crossing=crossing)
    beta = parameters.beta(16, 3, crossing)
    static = -static_error_cycles(0.5e6, beta)
    assert np.all(np.abs(response) < 0.05)
    assert abs(response[-20:]).max() < 0.5 * abs(static)


def test_step_response_against_the_linear_loop(parameters):
    beta = parameters.beta(16, 3, "rise")
    periods = math.ceil(3 / beta)
    # A threshold that is never reached leaves the realignment alone.
    response = step_response(parameters, 16, 3, -0.03, [0.03, -0.03], periods, pd_threshold=10**6)
    linear = np.empty_like(response)
    error = -0.03
    for edge in range(response.size):
        if edge in (periods, 2 * periods):
            error += -0.03 if edge == periods else 0.03
        linear[edge] = error
        error *= 1 - beta
    for start in (periods, 2 * periods):
        window = slice(start, start + periods)
        assert model_error_pct(linear[window], response[window], 0.03, periods) < 5
    halved = 0.03 * (1 - beta / 2) ** np.arange(periods)
    assert model_error_pct(halved - 0.03, response[periods:2 * periods] - response[periods - 1], 0.03,
                           periods) > 20


@pytest.mark.parametrize("share, slips", [(0.9, False), (1.1, True)])
def test_capture_of_the_realignment_alone(parameters, share, slips):
    capture_hz = 0.2442 * 1.2 / 15.57 * F_REF
    loop = locked_loop(parameters, frequency_offset_hz=share * capture_hz)
    samples, _ = run(loop, 300)
    assert any(sample.crossing == "fall" for sample in samples) == slips


@pytest.mark.parametrize("phase_cycles", [0.03, -0.03])
def test_kick_across_a_divider_edge(parameters, phase_cycles):
    loop = locked_loop(parameters, 16, phase_cycles=phase_cycles)
    kick = parameters.injection(phase_cycles, 16, 3, "rise") - parameters.zero_kick(16)
    assert abs(kick) > 1e-4

    # count just short of an edge that the kick carries it past, or just past one that it takes back
    loop.divider_cycles = 8.0 + kick / 2
    loop.divider_target = 8.0 if kick < 0 else 16.0
    first = loop.divider_target

    counted = 0
    for _ in range(12):
        loop.sample()
        counted += len(loop.advance())
    assert counted == math.floor((loop.divider_cycles - first) / 8) + 1


# LEAN FIT FOR THE STEP RESPONSE

CASES = Path(__file__).resolve().parent / "cases"


def typical_fits(schmitt=True):
    """The full fit of the typical case, and a lean fit of its M = 16 data with the ring as a line at the
    full fit's own code, v_ctrl and gain."""
    measured = json.loads((CASES / "measured_typical.json").read_text())
    full = Parameters.fit(measured)
    ring_range, band = full.code_for(16)
    vctrl = full.vctrl_for(16 * F_REF, ring_range, band)
    lean = {
        "corner": measured["corner"], "vdd": measured["vdd"], "run": "M = 16 parts of measured_typical.json",
        "injector": {"16": measured["injector"]["16"]},
        "pump": {key: measured["pump"][key] for key in ("pd_up_v", "pd_dn_v")},
        "pd_latency_periods": measured["pd_latency_periods"],
        "ring_tuned": {"range": ring_range, "band": band, "vctrl": vctrl,
                       "f_hz": full.frequency(ring_range, band, vctrl),
                       "gain_hz_per_v": full.gain_hz_per_v(ring_range, band, vctrl)},
    }
    if schmitt:
        lean["schmitt"] = measured["schmitt"]
    return full, lean


def loop_bench_response(parameters, offset_hz, crossing="rise", pump_scale=1.0):
    if pump_scale != 1.0:
        parameters.pump = {key: value * pump_scale for key, value in parameters.pump.items()}
    return step_response(parameters, 16, 3, -0.03, [0.03, -0.03], 13, pd_threshold=16,
                         frequency_offset_hz=offset_hz, crossing=crossing)


@pytest.mark.parametrize("schmitt", [True, False])
@pytest.mark.parametrize("crossing", ["rise", "fall"])
@pytest.mark.parametrize("offset_hz", [0.0, 18.7e3])
def test_lean_fit_gives_the_full_step_response(schmitt, crossing, offset_hz):
    # Where a pump pulse fires, v_ctrl leaves the tuned point, where the lean ring is a line and the full
    # fit's is its curve, so the two may part by up to 0.01 % of the 0.03 UI step, the last digit that
    # model_error_pct prints.
    full, lean = typical_fits(schmitt)
    expected = loop_bench_response(full, offset_hz, crossing)
    got = loop_bench_response(Parameters.fit_step(lean), offset_hz, crossing)
    assert got.shape == expected.shape
    np.testing.assert_allclose(got, expected, rtol=0, atol=3e-6)


@pytest.mark.parametrize("offset_hz", [-51.2e3, 100e3])
def test_lean_fit_with_pump_pulses(offset_hz):
    # Pump pulses move v_ctrl off the tuned point, where the lean ring is a line and the full fit's is
    # its fitted curve. The difference must stay below 0.01 % of the 0.03 UI step, the last digit that
    # model_error_pct prints.
    full, lean = typical_fits()
    expected = loop_bench_response(full, offset_hz)
    got = loop_bench_response(Parameters.fit_step(lean), offset_hz)
    np.testing.assert_allclose(got, expected, rtol=0, atol=3e-6)
    doubled = loop_bench_response(Parameters.fit_step(lean), offset_hz, pump_scale=2.0)
    assert np.max(np.abs(doubled - got)) > 1e-4


@pytest.mark.parametrize("path", [
    ("pump",), ("pump", "pd_up_v"), ("pump", "pd_dn_v"), ("injector", "16"), ("injector",), ("ring_tuned",),
    ("ring_tuned", "gain_hz_per_v"), ("pd_latency_periods",),
])
def test_lean_fit_rejects_a_missing_key(path):
    _, lean = typical_fits()
    table = lean
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(FitError):
        Parameters.fit_step(lean)


def test_lean_fit_ignores_what_it_does_not_need():
    measured = json.loads((CASES / "measured_typical.json").read_text())
    _, lean = typical_fits()
    parameters = Parameters.fit_step(dict(measured, ring_tuned=lean["ring_tuned"]))
    assert sorted(parameters.injector) == [16]
    assert parameters.flags is None


def test_lean_fit_holds_one_code_and_one_multiplier():
    _, lean = typical_fits()
    parameters = Parameters.fit_step(lean)
    tuned = lean["ring_tuned"]
    assert parameters.code_for(16) == (tuned["range"], tuned["band"])
    gain = parameters.gain_hz_per_v(tuned["range"], tuned["band"], tuned["vctrl"])
    assert gain == pytest.approx(tuned["gain_hz_per_v"])
    with pytest.raises(ValueError):
        parameters.code_for(15)
    with pytest.raises(ValueError):
        parameters.beta(14, 3, "rise")
    with pytest.raises(ValueError):
        parameters.frequency(tuned["range"], tuned["band"] + 1, tuned["vctrl"])
    with pytest.raises(ValueError):
        Loop(parameters, 16, tuned["range"], tuned["band"], 3, tuned["vctrl"], bias_settling=True)
