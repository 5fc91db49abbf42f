#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import ring_codes as code_table  # noqa: E402

ROOT = HERE.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("typical", "slow", "fast")
MULTIPLIERS = (12, 13, 14, 15, 16)
RESET_CODE = {16: 3, 15: 3, 14: 4, 13: 4, 12: 5}

# RECORDED FIGURES
# Schematic runs as recorded in the README and the ring, injector, detector and bias notes.
RING = {
    # f_low (range 0, band 31, 0.4 V) and f_high (range 3, band 0, 1.4 V) of the ring bench on c184a46,
    # mean band step of the same runs, and the loop bench's tuning code and gain on c5cec8a
    "typical": {"low": 391.1, "high": 1048.6, "step_pct": 1.22, "gain": (3, 16, 0.8891, 164.7)},
    "slow": {"low": 344.0, "high": 844.6, "step_pct": 1.49, "gain": (3, 1, 0.8711, 97.4)},
    "fast": {"low": 425.3, "high": 1250.6, "step_pct": 0.92, "gain": (2, 14, 0.8829, 281.9)},
}
VDD = {"typical": 1.8, "slow": 1.71, "fast": 1.89}

# make injector-sweep on 27d3fb7, and the three multipliers it missed from 463022f:
# beta rise, beta fall, centre, cm charge, zero kick, held zero, held slope
INJECTOR = {
    "typical": {16: (0.2442, 0.2318, -0.0041, 0.424, -0.0016, 0.021, 15.57),
                15: (0.2433, 0.2235, -0.0072, 0.269, -0.0004, 0.008, 15.82),
                14: (0.2535, 0.2659, -0.0127, 0.059, 0.0001, 0.011, 13.35),
                13: (0.2803, 0.2877, -0.0163, 0.214, -0.0002, 0.020, 13.06),
                12: (0.2934, 0.3003, -0.0199, 0.270, 0.0001, 0.009, 13.66)},
    "slow": {16: (0.1860, 0.1372, 0.0129, 0.861, -0.0020, 0.001, 14.00),
             15: (0.1830, 0.1176, 0.0094, 0.774, -0.0017, -0.012, 14.29),
             14: (0.1635, 0.1239, 0.0056, 0.570, -0.0012, -0.012, 16.42),
             13: (0.1673, 0.1165, 0.0019, 0.567, -0.0011, 0.030, 16.10),
             12: (0.1806, 0.1439, -0.0027, 0.198, -0.0008, -0.008, 16.75)},
    "fast": {16: (0.2627, 0.2556, -0.0287, 0.136, 0.0012, 0.001, 10.02),
             15: (0.3245, 0.3166, -0.0319, 0.098, 0.0015, -0.005, 9.87),
             14: (0.2648, 0.2601, -0.0345, 0.028, 0.0027, -0.037, 9.79),
             13: (0.3281, 0.3244, -0.0386, 0.103, 0.0015, 0.012, 9.60),
             12: (0.2713, 0.2733, -0.0464, 0.606, 0.0025, 0.025, 9.25)},
}
# The held I is close to linear for about 0.05 cycle either side of its crossing (loop note, run B at
# typical); no bench prints its limit, so the limit is taken as the held slope over that span.
LINEAR_SPAN_CYCLES = 0.05

# pump, comparators and vctrl_flags benches on 6bdafab (detector note), bias_settle on 5e25392
PUMP = {"typical": (0.00355, 0.00354, 0.000249, 0.000241),
        "slow": (0.00361, 0.00362, 0.000271, 0.000233),
        "fast": (0.00340, 0.00337, 0.000221, 0.000243)}
SCHMITT_V = {"typical": 0.0376, "slow": 0.0296, "fast": 0.0513}
FLAGS = {"typical": (1.3514, 1.2501, 0.4447, 0.5519),
         "slow": (1.2845, 1.1876, 0.4219, 0.5244),
         "fast": (1.4174, 1.3128, 0.4678, 0.5790)}
BIAS_SETTLE_S = {"typical": 88.2e-9, "slow": 111.0e-9, "fast": 72.2e-9}
VRST_V = 0.9

RUN = ("typed in from schematic runs: ring points from the fit in benches/logic_cases.py to benches/ring_codes.csv "
       "(make ring-codes on 4ba985a), f_low, f_high and the mean band step of the ring bench on c184a46 and the "
       "loop bench's tuning gain on c5cec8a; injector from make injector-sweep on 27d3fb7 and 463022f, with the "
       "held limit as the held slope over 0.05 cycle; pump, Schmitt and flags from the pump, comparators and "
       "vctrl_flags benches on 6bdafab; bias settling from bias_settle on 5e25392")


# RING POINTS

def ring_codes():
    """(corner, range, band, vctrl, target) of the code table at each corner's own temperature."""
    return [(corner, range_code, band, vctrl, float(target))
            for (corner, temp_c, target), (range_code, band, vctrl) in code_table.read_table().items()
            if temp_c == code_table.own_temperature(corner)]


def ring_curve(x, ring_range, band, vctrl):
    scale = numpy.exp(x[:4])
    delta = vctrl - 0.9
    return scale[ring_range] * (1 + x[5] * delta + x[6] * delta * delta) / (1 + x[4] * band)


def fit_ring(corner):
    """Range scales, band capacitance and a fine curve shared by the ranges, fitted to the recorded figures.

    The slow table has no code on range 1, so its scale keeps the typical ratio of range 1 to range 0.
    """
    figures = RING[corner]
    points = [(r, b, v, f) for c, r, b, v, f in ring_codes() if c == corner]
    points += [(0, 31, 0.4, figures["low"]), (3, 0, 1.4, figures["high"])]
    prior = None
    if corner == "slow":
        typical = fit_ring("typical")
        prior = typical[1] - typical[0]

    def residual(x):
        values = [numpy.log(ring_curve(x, r, b, v) / f) for r, b, v, f in points]
        r, b, v, gain = figures["gain"]
        slope = (ring_curve(x, r, b, v + 1e-3) - ring_curve(x, r, b, v - 1e-3)) / 2e-3
        values.append(0.3 * numpy.log(slope / gain))
        step = 100 * ((1 + 31 * x[4]) ** (1 / 31) - 1)
        values.append(0.3 * (step - figures["step_pct"]) / figures["step_pct"])
        if prior is not None:
            values.append(x[1] - x[0] - prior)
        return values

    start = numpy.array([numpy.log(600), numpy.log(700), numpy.log(800), numpy.log(900), 0.015, 0.15, 0.0])
    return least_squares(residual, start).x


def ring_points(corner):
    x = fit_ring(corner)
    return [{"range": r, "band": b, "vctrl": v, "f_hz": round(float(ring_curve(x, r, b, v)) * 1e6, -3)}
            for r in range(4) for b in (0, 8, 16, 24, 31) for v in (0.4, 0.9, 1.4)]


# MEASURED DICT

def measured(corner):
    injector = {}
    for multiplier, figures in INJECTOR[corner].items():
        rise, fall, centre, cm_charge, zero_kick, held_zero, slope = figures
        injector[str(multiplier)] = {
            "code": RESET_CODE[multiplier], "beta_rise": rise, "beta_fall": fall, "centre_cycles": centre,
            "cm_charge_fc": cm_charge, "zero_kick_cycles": zero_kick, "held_slope_v_per_cycle": slope,
            "held_zero_v": held_zero, "held_limit_v": round(slope * LINEAR_SPAN_CYCLES, 4)}
    fd_up, fd_dn, pd_up, pd_dn = PUMP[corner]
    high_set, high_clear, low_set, low_clear = FLAGS[corner]
    return {
        "corner": corner, "vdd": VDD[corner], "run": RUN,
        "ring_points": ring_points(corner),
        "injector": injector,
        "pump": {"fd_up_v": fd_up, "fd_dn_v": fd_dn, "pd_up_v": pd_up, "pd_dn_v": pd_dn},
        "schmitt": {"trip_up_v": SCHMITT_V[corner], "trip_dn_v": -SCHMITT_V[corner]},
        "flags": {"high_set_v": high_set, "high_clear_v": high_clear, "low_set_v": low_set,
                  "low_clear_v": low_clear},
        "pd_latency_periods": 1,
        "bias_settle_s": BIAS_SETTLE_S[corner],
        "vrst_v": VRST_V,
    }


def write_measured(folder=CASES):
    for corner in CORNERS:
        path = Path(folder) / f"measured_{corner}.json"
        path.write_text(json.dumps(measured(corner), indent=1) + "\n")
        print(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["write-measured"])
    arguments = parser.parse_args()
    if arguments.command == "write-measured":
        write_measured()


# BENCH CASES
# Each case is a cosim spec and a rule that reads its trace. Run lengths are in reference periods.

PERIOD_US = 0.02
LOCK_LIMIT_US = 10.0
HELD_AFTER_LOCK = 40          # periods after lock, so at least one window is counted in lock
COLD_PERIODS = 560            # 10 us from release with the held periods after it
NOISE_SIGMA_CYCLES = 0.004
NOISE_SEEDS = (1, 2, 3)
NOISE_WINDOWS = 200
# In lock the clk_div edges drift against clk by this much a period, as a prescaler delay that moves with
# temperature would, so that over the 200 windows an edge crosses the synchroniser's aperture.
DELAY_DRIFT_PS = 1.5
SEARCH_END_OFFSETS_MHZ = (-12, 5, 15, 24, 30, 36)
RAMP_US = 50.0
EVENT_MULTIPLIER = 16


def cold(name, corner, multiplier, **spec):
    base = {"name": name, "corner": corner, "multiplier": multiplier, "max_periods": COLD_PERIODS,
            "stop_after_lock": HELD_AFTER_LOCK}
    base.update(spec)
    return base


def band_register(ring_range, band):
    return 0x80 | (ring_range << 5) | band


def cases(parameters):
    """Every case of the bench, as (spec, rule, synchroniser); parameters maps each corner to model.Parameters."""
    found = []
    for corner in CORNERS:
        for multiplier in MULTIPLIERS:
            found.append((cold(f"{corner}_m{multiplier}", corner, multiplier), "lock_at_m", "fixed"))
    for corner in CORNERS:
        for multiplier in (12, 16):
            for offset in SEARCH_END_OFFSETS_MHZ:
                spec = cold(f"{corner}_m{multiplier}_search_end_{offset:+d}mhz", corner, multiplier,
                            search_end_offset_hz=offset * 1e6)
                found.append((spec, "lock_at_m", "fixed"))

    # Every code above M f_ref (a 25 MHz reference) and every code below it (100 MHz)
    found.append((cold("reference_too_slow", "typical", 12, frequency_scale=2.0, max_periods=1500,
                       stop_after_flag=20), "calibration_failure", "fixed"))
    found.append((cold("reference_too_fast", "typical", 16, frequency_scale=0.5, max_periods=1500,
                       stop_after_flag=20), "calibration_failure", "fixed"))

    found.append((cold("dead_first_window", "typical", 16, dead_starts=1, max_periods=900), "one_restart", "fixed"))
    found.append((cold("dead_ring", "typical", 16, dead_starts=1000, max_periods=900, stop_after_flag=20),
                  "ring_fault", "fixed"))

    for seed in NOISE_SEEDS:
        spec = cold(f"noise_seed{seed}", "typical", 16, seed=seed, noise_sigma_cycles=NOISE_SIGMA_CYCLES, aperture=True,
                    delay_drift_ps=DELAY_DRIFT_PS,
                    stop_after_lock=NOISE_WINDOWS * 32, give_up_periods=COLD_PERIODS,
                    max_periods=COLD_PERIODS + NOISE_WINDOWS * 32 + 1)
        found.append((spec, "no_lol", "random"))

    typical = parameters["typical"]
    ring_range, band = typical.code_for(13)
    for crossing, phase in (("rise", 0.0), ("fall", 0.5)):
        spec = cold(f"crossing_{crossing}", "typical", 13, preset=[ring_range, band], preset_offset_hz=0.5e6,
                    phase_cycles=phase, bias_settling=False, stop_after_lock=200, max_periods=COLD_PERIODS + 200,
                    writes=[{"period": 3, "addr": 2, "data": band_register(ring_range, band)}])
        found.append((spec, "no_lol", "fixed"))

    # The cases that act on a locked loop start from the cold start at 800 MHz.
    found.append((cold("multiplier_change", "typical", EVENT_MULTIPLIER, stop_after_lock=1520, max_periods=2100,
                       after_lock=[{"periods": 20, "addr": 0, "data": EVENT_MULTIPLIER - 1}]), "relock", "fixed"))

    # F falls at the rate that takes v_ctrl from vrst to the high flag in RAMP_US, then stays
    code = typical.code_for(EVENT_MULTIPLIER)
    rate = typical.gain_hz_per_v(*code, VRST_V) * (FLAGS["typical"][0] - VRST_V) / RAMP_US
    found.append((cold("temperature_ramp", "typical", EVENT_MULTIPLIER, drift_hz_per_us=rate,
                       drift_periods=int(RAMP_US / PERIOD_US), stop_after_lock=int(RAMP_US / PERIOD_US) + 1000,
                       max_periods=4000), "ramp", "fixed"))

    found.append((cold("reset_while_locked", "typical", EVENT_MULTIPLIER, stop_after_lock=10**6, max_periods=1200,
                       after_lock=[{"periods": 20, "reset": True}]), "clean_relock", "fixed"))
    return found


# RULES
# Each rule takes the case's spec, its result and its trace rows, and returns (passed, words).

def number(row, key):
    value = row[key]
    return None if value == "" else float(value)


def lock_summary(spec, result, rows, multiplier, limit_us=LOCK_LIMIT_US):
    """Whether the run locked within limit_us at exactly multiplier and held it to its end."""
    time = result["lock_time_us"]
    if time is None or time == float("inf") or time > limit_us:
        return False, f"no lock within {limit_us:g} us" + (f" (lock at {time:.2f} us)" if time != float("inf") else "")
    first = next(index for index, row in enumerate(rows) if int(row["lock"]) and float(row["time_us"]) >= 0)
    held = rows[first:]
    drops = sum(1 for row in held if not int(row["lock"]) or int(row["lol"]))
    final = rows[-1]
    cycles = number(final, "cycles")
    count = number(final, "count")
    target = 4 * multiplier
    words = (f"lock at {time:.2f} us, {'no' if cycles is None else format(cycles, '.3f')} cycles in the last period, "
             f"count {'none' if count is None else format(count, '.0f')}")
    if drops:
        return False, words + f", lock lost in {drops} periods after it rose"
    if cycles is None or round(cycles) != multiplier:
        return False, words + f", not {multiplier} cycles"
    if count is None or abs(count - target) > 1:
        return False, words + f", count outside {target} +- 1"
    return True, words


def search_end(rows):
    for index, row in enumerate(rows):
        if int(row["en_ring"]) and index and not int(row["pump_rst"]) and int(rows[index - 1]["pump_rst"]):
            return f"search ended on range {row['ring_range']}, band {row['band']} at {float(row['offset_mhz']):+.1f} MHz"
    return "no end of search seen"


def rule_lock_at_m(spec, result, rows):
    passed, words = lock_summary(spec, result, rows, spec["multiplier"])
    return passed, f"{words}; {search_end(rows)}"


def rule_calibration_failure(spec, result, rows):
    final = rows[-1]
    status = result["final_status"] or 0
    locked = any(int(row["lock"]) for row in rows)
    words = (f"ends in state {final['state']} on range {final['ring_range']}, band {final['band']}, "
             f"v_ctrl {float(final['vctrl']):.3f} V, cal_fail {final['cal_fail']}, STATUS {status:#04x}, "
             f"ring_fault {final['ring_fault']}, lock {'seen' if locked else 'never'}")
    passed = int(final["cal_fail"]) == 1 and bool(status & 0x04) and not locked and not int(final["ring_fault"])
    return passed, words


def ring_starts(rows):
    return sum(1 for before, row in zip(rows, rows[1:]) if int(row["en_ring"]) and not int(before["en_ring"]))


def rule_one_restart(spec, result, rows):
    starts = ring_starts(rows)
    faults = any(int(row["ring_fault"]) or int(row["cal_fail"]) for row in rows)
    passed, words = lock_summary(spec, result, rows, spec["multiplier"], limit_us=float("inf"))
    words = f"{starts} ring starts; {words}"
    if starts != 2:
        return False, words + ", not exactly one restart"
    if faults:
        return False, words + ", ring_fault or cal_fail raised"
    return passed, words


def rule_ring_fault(spec, result, rows):
    final = rows[-1]
    status = result["final_status"] or 0
    words = (f"{ring_starts(rows)} ring starts, ring_fault {final['ring_fault']}, cal_fail {final['cal_fail']}, "
             f"STATUS {status:#04x}")
    passed = int(final["ring_fault"]) == 1 and not any(int(row["cal_fail"]) for row in rows) and bool(status & 0x08)
    return passed, words


def rule_no_lol(spec, result, rows):
    passed, words = lock_summary(spec, result, rows, spec["multiplier"])
    lol = sum(1 for before, row in zip(rows, rows[1:]) if int(row["lol"]) and not int(before["lol"]))
    first = next((index for index, row in enumerate(rows) if int(row["lock"])), len(rows))
    periods = len(rows) - first - 1
    words += f", {max(periods, 0)} periods held, {lol} rises of lol"
    resolved = result.get("random_resolutions", {})
    if resolved:
        words += f", window synchroniser resolved at random {resolved.get('window_sync', 0)} times"
    if spec.get("aperture") and passed and not resolved.get("window_sync"):
        return False, words + ", so its aperture was never reached"
    wanted = spec["stop_after_lock"]
    if passed and periods < wanted:
        return False, words + f", run ended before {wanted} periods"
    return passed and lol == 0, words


def band_steps(rows, start=0):
    steps = []
    for before, row in zip(rows[start:], rows[start + 1:]):
        if (row["ring_range"], row["band"]) != (before["ring_range"], before["band"]):
            steps.append(int(row["period"]))
    return steps


def rule_relock(spec, result, rows):
    event = next((index for index, row in enumerate(rows) if int(row["multiplier"]) != spec["multiplier"]), None)
    if event is None:
        return False, f"no lock at M = {spec['multiplier']} within {len(rows)} periods, so M was not changed"
    new = int(rows[-1]["multiplier"])
    dropped = next((index for index in range(event, len(rows)) if not int(rows[index]["lock"])), None)
    if dropped is None:
        return False, f"M {spec['multiplier']} to {new}: lock held through the change"
    later = rows[dropped:]
    relock = next((row for row in later if int(row["lock"])), None)
    if relock is None:
        return False, f"M {spec['multiplier']} to {new}: no lock within {len(later)} periods of the change"
    relock_us = float(relock["time_us"]) - float(rows[event]["time_us"])
    passed, words = lock_summary(spec, dict(result, lock_time_us=relock_us), later, new, limit_us=float("inf"))
    failed = any(int(row["cal_fail"]) for row in later)
    words = f"M {spec['multiplier']} to {new}, timed from the write: {words}, {len(band_steps(later))} band steps"
    return passed and not failed, words + (", cal_fail raised" if failed else "")


def rule_ramp(spec, result, rows):
    first = next((index for index, row in enumerate(rows) if int(row["lock"])), None)
    if first is None:
        return False, f"no lock within {len(rows)} periods, so the ramp did not start"
    steps = band_steps(rows, first)
    gaps = [later - earlier for earlier, later in zip(steps, steps[1:])]
    failed = any(int(row["cal_fail"]) for row in rows)
    final = rows[-1]
    words = (f"{len(steps)} band steps at periods {steps[:8]}, least gap {min(gaps) if gaps else '-'} periods, "
             f"lock {final['lock']} and {float(final['cycles']):.3f} cycles at the end, v_ctrl {float(final['vctrl']):.3f} V")
    if not steps:
        return False, words + ", no band step"
    if gaps and min(gaps) < 32:
        return False, words + ", two steps within one count window"
    if failed:
        return False, words + ", cal_fail raised"
    count = number(final, "count")
    ok = int(final["lock"]) and not int(final["lol"]) and round(float(final["cycles"])) == spec["multiplier"]
    ok = ok and count is not None and abs(count - 4 * spec["multiplier"]) <= 1
    return bool(ok), words + ("" if ok else ", not in lock at M at the end")


def rule_clean_relock(spec, result, rows):
    release = float(rows[-1]["release_ps"])
    later = [row for row in rows if float(row["edge_ps"]) > release]
    faults = any(int(row["cal_fail"]) or int(row["ring_fault"]) for row in later)
    passed, words = lock_summary(spec, result, later, spec["multiplier"])
    words = f"after the second release: {words}"
    if result["unknown_outputs"]:
        return False, words + f", unknown outputs {result['unknown_outputs']}"
    return passed and not faults, words + (", cal_fail or ring_fault raised" if faults else "")


RULES = {name[5:]: rule for name, rule in globals().items() if name.startswith("rule_")}
