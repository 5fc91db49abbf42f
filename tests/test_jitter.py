import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import jitter  # noqa: E402

F_REF = 50e6


# LOOP SHAPING

@pytest.mark.parametrize("beta", [0.126, 0.234, 0.377])
def test_white_phase_through_high_pass(beta):
    # The mean of |(z - 1)/(z - a)|^2 round the unit circle is 2/(1 + a), so white phase noise of
    # density S over 0 to f_ref/2 leaves S f_ref/(1 + a).
    frequency = numpy.geomspace(1.0, F_REF / 2, 20001)
    density = numpy.full(frequency.size, 3e-12)
    shaped = density * jitter.high_pass(frequency, beta)
    power = jitter.integrate(frequency, shaped, 1.0, F_REF / 2)
    assert power == pytest.approx(3e-12 * F_REF / (2 - beta), rel=0.01)


@pytest.mark.parametrize("beta", [0.126, 0.234, 0.377])
def test_white_error_through_low_pass(beta):
    frequency = numpy.geomspace(1.0, F_REF / 2, 20001)
    shaped = jitter.low_pass(frequency, beta)
    power = jitter.integrate(frequency, shaped, 1.0, F_REF / 2)
    assert power == pytest.approx(F_REF / 2 * beta / (2 - beta), rel=0.01)


def test_high_pass_slope_and_corner():
    beta = 0.234
    low = 1e3
    assert jitter.high_pass(low, beta) == pytest.approx((2 * math.pi * low / (beta * F_REF)) ** 2, rel=1e-3)
    # the low pass is 3 dB down where cos(2 pi f / f_ref) = 1 - beta^2 / (2 (1 - beta))
    corner = F_REF * math.acos(1 - beta ** 2 / (2 * (1 - beta))) / (2 * math.pi)
    assert jitter.low_pass(corner, beta) == pytest.approx(0.5, rel=1e-6)


def test_ring_noise_is_suppressed_and_reference_noise_passes_at_low_offsets():
    assert jitter.high_pass(10e3, 0.2) < 1e-4
    assert jitter.low_pass(10e3, 0.2) == pytest.approx(1.0, rel=1e-3)


# INTEGRATION AND CONVERSION

def test_flat_source_over_the_band():
    frequency = numpy.geomspace(1e3, 1e9, 61)
    density = numpy.full(frequency.size, 2e-14)
    assert jitter.integrate(frequency, density) == pytest.approx(2e-14 * (25e6 - 10e3), rel=1e-6)


def test_one_over_f_squared_source():
    frequency = numpy.geomspace(1e3, 1e9, 61)
    density = 1e-2 / frequency ** 2
    expected = 1e-2 * (1 / 10e3 - 1 / 25e6)
    assert jitter.integrate(frequency, density) == pytest.approx(expected, rel=1e-4)


def test_phase_noise_to_rms_jitter():
    # -100 dBc/Hz flat from 10 kHz to 25 MHz at 800 MHz: 2e-10 rad^2/Hz, 0.0707 rad, 14.07 ps
    frequency = numpy.geomspace(1e3, 1e9, 61)
    density = jitter.phase_density_from_dbc(numpy.full(frequency.size, -100.0))
    jitter_s = jitter.rms_jitter_s(frequency, density, 800e6)
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 800e6)
    assert jitter_s == pytest.approx(expected, rel=1e-6)
    assert jitter_s * 1e12 == pytest.approx(14.07, abs=0.01)
    assert jitter.phase_noise_dbc(density[0]) == pytest.approx(-100.0)


def test_figure_of_merit():
    assert jitter.fom_db(10e-12, 6.0) == pytest.approx(-212.22, abs=0.01)
    assert jitter.fom_db(1e-12, 1.0) == pytest.approx(-240.0)


def test_frequency_noise_to_phase():
    assert jitter.free_phase(1e6, 4 * math.pi ** 2 * 1e12) == pytest.approx(1.0)


# SAMPLING

def test_sampled_white_noise_keeps_its_variance():
    frequency = numpy.geomspace(1e3, 5e9, 400)
    density = numpy.full(frequency.size, 1e-16)
    offsets = numpy.geomspace(1e3, F_REF / 2, 300)
    sampled = jitter.sampled_density(frequency, density, offsets)
    assert numpy.ptp(sampled) < 1e-6 * sampled[0]
    variance = sampled[0] * (F_REF / 2 - 1e3)
    assert variance == pytest.approx(1e-16 * (5e9 - 1e3), rel=0.01)


def test_window_average_of_white_noise():
    # White current of density S averaged over tau has variance S/(2 tau)
    tau = 150e-12
    frequency = numpy.geomspace(1e3, 2e12, 3000)
    density = numpy.full(frequency.size, 4e-24)
    sampled = jitter.sampled_density(frequency, density, numpy.array([1e5]), window_s=tau)
    variance = sampled[0] * F_REF / 2
    assert variance == pytest.approx(4e-24 / (2 * tau), rel=0.05)


def test_sequence_density_of_a_white_sequence():
    generator = numpy.random.default_rng(7)
    samples = generator.normal(0.0, 1e-3, 2 ** 16)
    frequency, density = jitter.sequence_density(samples)
    assert numpy.mean(density) == pytest.approx(2 * 1e-6 / F_REF, rel=0.05)


def test_pd_wander_grows_with_the_step():
    small = numpy.std(jitter.pd_wander(0.2, 2e-4))
    large = numpy.std(jitter.pd_wander(0.2, 8e-4))
    assert small > 0
    assert large / small == pytest.approx(4.0, rel=0.3)


# IMPULSE SENSITIVITY

def synthetic_run(shifts, period=1.25e-9, kicks_at=None):
    kicks = numpy.array(kicks_at if kicks_at is not None else [10e-9 + 3 * index * period + 0.3 * period
                                                               for index in range(len(shifts))])
    series = {}
    for stage in range(4):
        for half, direction in enumerate(("rise", "fall")):
            edges = 1e-9 + (stage / 8 + half / 2) * period + numpy.arange(120) * period
            for kick, shift in zip(kicks, shifts):
                edges[edges > kick] -= shift * period
            series[f"{stage}{direction}"] = edges
    return series, kicks


def test_kick_shifts_recover_known_shifts():
    shifts = numpy.array([0.002, -0.001, 0.0005, -0.0025, 0.0015, 0.0, -0.0007, 0.001])
    series, kicks = synthetic_run(shifts)
    found, period, residual = jitter.kick_shifts(series, kicks, 1.25e-9)
    assert period == pytest.approx(1.25e-9, rel=1e-9)
    assert numpy.allclose(found, shifts, atol=1e-9)
    assert residual < 1e-9


def test_a_late_ring_is_a_negative_shift():
    series, kicks = synthetic_run([-0.003])
    found, _, _ = jitter.kick_shifts(series, kicks, 1.25e-9)
    assert found[0] == pytest.approx(-0.003, abs=1e-9)


def test_kick_phase_from_the_reference_crossing():
    rises = 1e-9 + numpy.arange(10) * 1e-9
    phases = jitter.kick_phases(numpy.array([3.25e-9, 5.9e-9]), rises, 1e-9)
    assert numpy.allclose(phases, [0.25, 0.9])


def test_periodic_profile_wraps():
    phase = numpy.linspace(0.05, 0.95, 10)
    grid, values = jitter.periodic_profile(phase, numpy.sin(2 * math.pi * phase))
    assert numpy.sqrt(numpy.mean(values ** 2)) == pytest.approx(1 / math.sqrt(2), rel=0.05)
    assert abs(numpy.mean(values)) < 0.02


# GARBLED AND MISSING INPUT

def test_missing_crossings_fail():
    series, kicks = synthetic_run([0.001, 0.002])
    series["2rise"] = series["2rise"][:2]
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(series, kicks, 1.25e-9)


def test_a_skipped_cycle_fails():
    series, kicks = synthetic_run([0.001, 0.002])
    series["1fall"] = numpy.delete(series["1fall"], 40)
    series["1fall"][50:] += 0.5e-9
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(series, kicks, 1.25e-9)


def test_a_kick_without_crossings_after_it_fails():
    series, _ = synthetic_run([0.001])
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(series, numpy.array([500e-9]), 1.25e-9)


@pytest.mark.parametrize("density", [[1.0, float("nan"), 1.0], [1.0, -1.0, 1.0], [1.0, 1.0]])
def test_bad_spectra_fail(density):
    with pytest.raises(jitter.JitterError):
        jitter.integrate([1e3, 1e6, 1e9], density)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(jitter.JitterError):
        jitter.integrate([1e5, 1e9], [1.0, 1.0])


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "state0.dat"
    path.write_text(" time v(out)\n 0 1\n 1 2\n 2 3\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(path)
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-9\n 1e4 abc\n 1e5 1e-9\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(OSError):
        jitter.read_spectrum(tmp_path / "absent.dat")


def test_bad_beta_and_power_fail():
    with pytest.raises(jitter.JitterError):
        jitter.high_pass(1e6, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.low_pass(1e6, 1.2)
    with pytest.raises(jitter.JitterError):
        jitter.fom_db(10e-12, 0.0)


def test_unknown_corner_fails_before_simulating(tmp_path):
    corner = SimpleNamespace(name="nokit", vdd=1.8, header=tmp_path / "header.spice")
    with pytest.raises(jitter.JitterError):
        jitter.estimate(corner, tmp_path / "cells.spice", tmp_path, None)


def test_curves_file_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "curves.csv"
    path.write_text("offset_hz,ring_dbc_hz\n1e4,-100\n")
    with pytest.raises(jitter.JitterError):
        jitter.plot(path, tmp_path / "plot.png")


def test_a_tone_keeps_its_power_on_the_offset_grid():
    # A sinusoidal wander of amplitude 2e-3 cycle at 1.3 MHz has a variance of 2e-6 cycle^2
    periods = numpy.arange(2 ** 15)
    wander = 2e-3 * numpy.sin(2 * math.pi * 1.3e6 * periods / F_REF)
    carried = jitter.banded(*jitter.sequence_density(wander), jitter.OFFSETS)
    assert jitter.band_power(jitter.OFFSETS, carried) == pytest.approx(2e-6, rel=0.05)


# LOOP FIGURES FROM THE MODEL

class FakeParameters:
    pump = {"fd_up_v": 3.6e-3, "fd_dn_v": 3.6e-3, "pd_up_v": 0.3e-3, "pd_dn_v": 0.2e-3}
    pd_latency_periods = 1
    injector = {16: {"held_slope_v_per_cycle": 12.0, "centre_cycles": -0.01}}

    def reset_code(self, multiplier):
        return 3

    def beta(self, multiplier, code, crossing):
        return {"rise": 0.2, "fall": 0.15}[crossing]

    def gain_hz_per_v(self, ring_range, band, vctrl):
        return 100e6


def test_loop_figures_from_parameters():
    figures = jitter.loop_figures("slow", FakeParameters(), 16, (3, 1, 0.86))
    assert figures.beta == pytest.approx(0.15)
    assert figures.pd_step_hz == pytest.approx(25e3)
    assert figures.held_slope == pytest.approx(12.0)
    assert figures.centre == pytest.approx(-0.01)


def test_loop_figures_without_a_pump_fail():
    parameters = FakeParameters()
    parameters.pump = {"fd_up_v": 3.6e-3}
    with pytest.raises(jitter.JitterError):
        jitter.loop_figures("slow", parameters, 16, (3, 1, 0.86))


def test_loop_figures_by_default_take_the_lower_crossing():
    assert jitter.loop_figures("slow", None, 16, (3, 1, 0.86)).beta == pytest.approx(0.1372)
    with pytest.raises(jitter.JitterError):
        jitter.loop_figures("nokit", None, 16, (3, 1, 0.86))


def test_loop_figures_from_the_fitted_model():
    from joniq.model import Parameters
    from test_model import BAND_CAPACITANCE, FINE, SCALE_HZ, measured

    figures = jitter.loop_figures("typical", Parameters.fit(measured()), 16, (3, 16, 0.8866))
    dv = 0.8866 - 0.9
    gain = SCALE_HZ[3] * (FINE[0] + 2 * FINE[1] * dv) / (1 + BAND_CAPACITANCE * 16)
    assert figures.beta == pytest.approx(0.2318, rel=1e-6)
    assert figures.pd_step_hz == pytest.approx(0.245e-3 * gain, rel=1e-3)
    assert figures.held_slope == pytest.approx(15.57)
    assert figures.centre == pytest.approx(jitter.DEFAULT_CENTRE["typical"])


def test_crossings_that_scatter_more_than_the_shifts_fail():
    series, kicks = synthetic_run([0.001, -0.001, 0.0015])
    generator = numpy.random.default_rng(3)
    for name in series:
        series[name] = series[name] + generator.normal(0.0, 0.002 * 1.25e-9, series[name].size)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(series, kicks, 1.25e-9)
