import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic_cases  # noqa: E402
from joniq import cosim, model  # noqa: E402


@pytest.fixture(scope="module")
def typical():
    measured = json.loads((ROOT / "tests" / "cases" / "measured_typical.json").read_text())
    return model.Parameters.fit(measured)


# FD PUMP PULSES

def controls(mode_fd=1, up_gate=1, down_gate=1, force_up=0, force_down=0):
    return {"mode_fd": mode_fd, "fd_gate_up": up_gate, "fd_gate_dn": down_gate,
            "fd_force_up": force_up, "fd_force_dn": force_down}


def test_detector_step_passes_its_gate():
    assert cosim.fd_pulses(controls(), "up") == (True, False)
    assert cosim.fd_pulses(controls(), "down") == (False, True)
    assert cosim.fd_pulses(controls(up_gate=0), "up") == (False, False)
    assert cosim.fd_pulses(controls(mode_fd=0), "down") == (False, False)
    assert cosim.fd_pulses(controls(), None) == (False, False)


def test_forced_pulses_reach_the_pump_only_when_taken():
    assert cosim.fd_pulses(controls(mode_fd=0, force_up=1), None) == (True, False)
    assert cosim.fd_pulses(controls(mode_fd=0, force_down=1), None) == (False, True)
    assert cosim.fd_pulses(controls(mode_fd=0, force_up=1), None, forced=False) == (False, False)
    assert cosim.fd_pulses(controls(force_down=1), "up", forced=False) == (True, False)


# FREQUENCY OF A CASE

@pytest.mark.parametrize("offset_mhz", [-12, 5, 36])
def test_search_end_placed_at_offset(typical, offset_mhz):
    multiplier = 16
    placed = cosim.place_search_end(typical, multiplier, offset_mhz * 1e6, 0.9)
    shifted = cosim.CaseParameters(typical, placed=placed)
    target = multiplier * model.F_REF
    for ring_range, (chosen, _, _) in placed.items():
        assert shifted.frequency(ring_range, chosen, 0.9) == pytest.approx(target + offset_mhz * 1e6, abs=1.0)
        if chosen < 31:
            assert shifted.frequency(ring_range, chosen + 1, 0.9) <= target - 20e6 + 1.0
        fast = [band for band in range(32) if shifted.frequency(ring_range, band, 0.9) >= target]
        if offset_mhz >= 0:
            assert max(fast) == chosen


def test_scale_offset_and_drift_add_up(typical):
    shifted = cosim.CaseParameters(typical, scale=2.0, offset_hz=1e6)
    shifted.drift_hz = -3e6
    assert shifted.frequency(3, 16, 0.9) == pytest.approx(2 * typical.frequency(3, 16, 0.9) - 2e6)
    assert shifted.vrst_v == typical.vrst_v


def test_missing_rtl_raises(tmp_path):
    with pytest.raises(RuntimeError, match="joniq_ctrl.sv"):
        cosim.build(tmp_path, rtl=tmp_path)


def test_unknown_synchroniser_rejected(tmp_path):
    with pytest.raises(ValueError):
        cosim.build(tmp_path, synchroniser="metastable")


# RULES

def trace(periods, multiplier=16, lock_from=300, count=None, cycles=None, lol_at=None, bands=None):
    rows = []
    for period in range(periods):
        locked = period >= lock_from and period != lol_at
        rows.append({
            "period": str(period), "time_us": f"{period * 0.02:.2f}", "lock": str(int(locked)),
            "lol": str(int(period == lol_at)), "count": str(count if count is not None else 4 * multiplier),
            "cycles": str(cycles if cycles is not None else float(multiplier)),
            "multiplier": str(multiplier), "ring_range": "3",
            "band": str(bands[period] if bands else 16), "cal_fail": "0", "ring_fault": "0",
            "vctrl": "0.9", "en_ring": "1", "pump_rst": "0", "offset_mhz": "0.0",
            "edge_ps": str(period * 20000), "release_ps": "0"})
    return rows


def result(rows):
    first = next((row for row in rows if row["lock"] == "1"), None)
    return {"lock_time_us": float(first["time_us"]) if first else float("inf"), "final_status": 1,
            "unknown_outputs": [], "periods": len(rows)}


def test_lock_at_m_passes_a_clean_lock():
    rows = trace(340)
    passed, words = logic_cases.rule_lock_at_m({"multiplier": 16}, result(rows), rows)
    assert passed, words


@pytest.mark.parametrize("change, reason", [
    ({"lock_from": 520}, "no lock within"),
    ({"cycles": 17.0}, "not 16 cycles"),
    ({"count": 66}, "count outside"),
    ({"count": 62}, "count outside"),
    ({"lol_at": 320}, "lock lost"),
])
def test_lock_at_m_rejects(change, reason):
    rows = trace(540, **change)
    passed, words = logic_cases.rule_lock_at_m({"multiplier": 16}, result(rows), rows)
    assert not passed
    assert reason in words


def test_lock_at_m_takes_count_within_one():
    for count in (63, 65):
        rows = trace(340, count=count)
        assert logic_cases.rule_lock_at_m({"multiplier": 16}, result(rows), rows)[0]


def test_ramp_rejects_two_band_steps_in_one_window():
    bands = [16] * 100 + [15] * 20 + [14] * 480
    rows = trace(600, lock_from=50, bands=bands)
    passed, words = logic_cases.rule_ramp({"multiplier": 16}, result(rows), rows)
    assert not passed and "within one count window" in words

    bands = [16] * 100 + [15] * 40 + [14] * 460
    rows = trace(600, lock_from=50, bands=bands)
    assert logic_cases.rule_ramp({"multiplier": 16}, result(rows), rows)[0]


def test_ramp_needs_a_band_step():
    rows = trace(600, lock_from=50)
    passed, words = logic_cases.rule_ramp({"multiplier": 16}, result(rows), rows)
    assert not passed and "no band step" in words


def test_no_lol_counts_a_rise():
    rows = trace(600, lock_from=100, lol_at=400)
    passed, words = logic_cases.rule_no_lol({"multiplier": 16, "stop_after_lock": 200}, result(rows), rows)
    assert not passed and "1 rises of lol" in words


def test_no_lol_needs_the_whole_hold():
    rows = trace(400, lock_from=300)
    passed, words = logic_cases.rule_no_lol({"multiplier": 16, "stop_after_lock": 200}, result(rows), rows)
    assert not passed and "ended before" in words


def test_no_lol_needs_the_aperture_reached():
    rows = trace(600, lock_from=100)
    spec = {"multiplier": 16, "stop_after_lock": 200, "aperture": True}
    missed = dict(result(rows), random_resolutions={"window_sync": 0, "high_sync": 2})
    passed, words = logic_cases.rule_no_lol(spec, missed, rows)
    assert not passed and "never reached" in words
    reached = dict(result(rows), random_resolutions={"window_sync": 3})
    assert logic_cases.rule_no_lol(spec, reached, rows)[0]
