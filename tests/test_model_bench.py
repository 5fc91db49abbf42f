import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import injector  # noqa: E402
from joniq.measure import MeasurementError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# RING CORE OF THE TOP LEVEL

NESTED_TOP = """.subckt leaf a b
r1 a b 1
.ends
.subckt unused a
r1 a 0 1
.ends
.subckt middle a b
xleaf a
+ b leaf
.ends
.subckt ring_core a b
xmiddle a b middle
.ends
.subckt joniq a
xcore a 0 ring_core
.ends
"""


def subcircuit_names(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


def test_ring_core_carries_the_top_levels_cells_that_it_instances():
    assert subcircuit_names(injector.ring_core_only(NESTED_TOP)) == ["leaf", "middle", "ring_core"]


def test_ring_core_of_the_design_carries_its_dummies():
    names = subcircuit_names(injector.ring_core_only())
    assert names[-1] == "ring_core"
    assert "joniq" not in names


def test_ring_core_missing_fails():
    with pytest.raises(injector.BenchError):
        injector.ring_core_only(NESTED_TOP.replace("ring_core", "ring_other"))


# INJECTION AT BOTH SIGNS

def kicks(late, early):
    return {"late": late, "early": early}


def test_both_signs_scaled_to_the_mean_error():
    both = injector.injection_both_signs(kicks((0.016, -0.004), (-0.014, 0.003)), 0.0)
    assert both["kick_error_cycles"] == pytest.approx(0.015)
    assert both["shift_advance_cycles"] == pytest.approx(-0.004 * 0.015 / 0.016)
    assert both["shift_retard_cycles"] == pytest.approx(0.003 * 0.015 / 0.014)


def test_both_signs_keep_their_own_magnitudes_and_the_static_kick():
    both = injector.injection_both_signs(kicks((0.015, -0.0045), (-0.015, 0.0030)), 0.001)
    assert both["shift_advance_cycles"] == pytest.approx(-0.0035)
    assert both["shift_retard_cycles"] == pytest.approx(0.0040)


def test_both_signs_reject_kicks_on_one_side():
    with pytest.raises(MeasurementError):
        injector.injection_both_signs(kicks((-0.015, 0.004), (0.015, -0.004)), 0.0)
    with pytest.raises(MeasurementError):
        injector.injection_both_signs(kicks((0.015, -0.004), (0.001, 0.0)), 0.0)


# DECK OUTPUT

GOOD = """Circuit: * detector pump steps
pd_step_up_mv = 2.487000e-01
pd_step_dn_mv = -2.405000e-01
fd_step_up_mv = 3.546800e+00
fd_step_dn_mv = -3.544300e+00
power_uw = 77.627
"""
NAMES = ["pd_step_up_mv", "pd_step_dn_mv", "fd_step_up_mv", "fd_step_dn_mv"]


def test_deck_figures_read_by_name():
    figures = bench.deck_figures(GOOD, NAMES)
    assert figures == {"pd_step_up_mv": 0.2487, "pd_step_dn_mv": -0.2405, "fd_step_up_mv": 3.5468,
                       "fd_step_dn_mv": -3.5443}


@pytest.mark.parametrize("output", [
    GOOD.replace("fd_step_dn_mv = -3.544300e+00\n", ""),
    GOOD.replace("-3.544300e+00", "$&fd_dn_mv"),
    GOOD.replace("2.487000e-01", "nan"),
    GOOD + "Error: measure up_time (WHEN) : out of interval\n",
    GOOD + "pd_step_up_mv = 0.3\n",
    "",
])
def test_deck_figures_reject_a_garbled_log(output):
    with pytest.raises(bench.BenchError):
        bench.deck_figures(output, NAMES)


# MEASURED DICT

def part(data):
    return bench.Part("any", 0 if data else 1, 1.0, 1.0, data, "" if data else "failed")


def corner():
    return type("Corner", (), {"name": "typical", "vdd": 1.8})()


def parts(comparators_delay_ps=400.0):
    return {
        "ring": part({"points": [{"range": 3, "band": 16, "vctrl": 0.9, "f_hz": 8.0e8}], "code_800": [3, 16, 0.9]}),
        "injector_m16": part(None), "injector_m12": part(None),
        "pump": part({"pd_step_up_mv": 0.249, "pd_step_dn_mv": -0.241, "fd_step_up_mv": 3.55,
                      "fd_step_dn_mv": -3.54}),
        "comparators": part({"schmitt_trip_up_mv": 37.6, "schmitt_trip_dn_mv": -37.6,
                             "pd_delay_ps": comparators_delay_ps, "pd_sign_errors": 0.0}),
        "vctrl_flags": part({"high_set_v": 1.3514, "high_clear_v": 1.2501, "low_set_v": 0.4447,
                             "low_clear_v": 0.5519}),
        "bias_settle": part({"vbn_ring_settle_ns": 88.2, "vbn_ring_v": 1.12}),
    }


def test_measured_dict_in_volts_and_seconds():
    measured = bench.measured_dict(corner(), parts())
    assert measured["pump"] == pytest.approx({"fd_up_v": 3.55e-3, "fd_dn_v": 3.54e-3, "pd_up_v": 2.49e-4,
                                              "pd_dn_v": 2.41e-4})
    assert measured["schmitt"] == pytest.approx({"trip_up_v": 0.0376, "trip_dn_v": -0.0376})
    assert measured["bias_settle_s"] == pytest.approx(88.2e-9)
    assert measured["flags"]["high_set_v"] == pytest.approx(1.3514)
    assert measured["pd_latency_periods"] == 1


def test_measured_dict_leaves_out_what_failed():
    measured = bench.measured_dict(corner(), parts())
    assert "injector" not in measured
    late = bench.measured_dict(corner(), parts(comparators_delay_ps=18000.0))
    assert "pd_latency_periods" not in late


def test_copy_refuses_an_incomplete_dict(tmp_path):
    source = tmp_path / "measured.json"
    source.write_text(json.dumps(bench.measured_dict(corner(), parts())))
    with pytest.raises(bench.BenchError):
        bench.copy_measured(source, tmp_path / "case.json")
    assert not (tmp_path / "case.json").exists()


def complete(tmp_path, failures=None):
    measured = bench.measured_dict(corner(), parts())
    measured["injector"] = {"16": {"code": 3}, "12": {"code": 5}}
    source = tmp_path / "measured.json"
    source.write_text(json.dumps(measured))
    if failures is not None:
        (tmp_path / bench.FAILURES).write_text(failures)
    return measured, source


def test_copy_names_its_generator_first(tmp_path):
    measured, source = complete(tmp_path, "")
    assert bench.copy_measured(source, tmp_path / "case.json") == []
    copied = json.loads((tmp_path / "case.json").read_text())
    assert list(copied)[0] == "generated"
    assert copied["pump"] == measured["pump"]


def test_copy_passes_on_the_failures_of_the_run(tmp_path):
    _, source = complete(tmp_path, "cold start at M = 13 did not lock within 1000 periods\n")
    assert bench.copy_measured(source, tmp_path / "case.json") == [
        "cold start at M = 13 did not lock within 1000 periods"]


def test_copy_refuses_a_run_that_did_not_finish(tmp_path):
    _, source = complete(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.copy_measured(source, tmp_path / "case.json")


# RING PLAN

def test_ring_plan_covers_every_range_and_the_fine_control():
    segments, code = bench.ring_plan("typical")
    measured = [segment for segment in segments if segment.settle is not None]
    codes = {segment.code for segment in measured}
    for range_code in range(4):
        for band in bench.RING_BANDS:
            assert (range_code, band, bench.RING_VCTRL) in codes
    for vctrl in bench.FINE_VCTRL:
        assert (code[0], code[1], vctrl) in codes
    assert len(codes) == len(measured)
    for before, after in zip(segments, segments[1:]):
        assert after.start == pytest.approx(before.start + before.length)
        if after.settle is not None and after.range_code != before.range_code:
            assert after.settle == bench.RANGE_SETTLE
