#!/usr/bin/env python3
import argparse
import csv
import json
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares

HERE = Path(__file__).resolve().parent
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
       "(make ring-codes on 5e25392), f_low, f_high and the mean band step of the ring bench on c184a46 and the "
       "loop bench's tuning gain on c5cec8a; injector from make injector-sweep on 27d3fb7 and 463022f, with the "
       "held limit as the held slope over 0.05 cycle; pump, Schmitt and flags from the pump, comparators and "
       "vctrl_flags benches on 6bdafab; bias settling from bias_settle on 5e25392")


# RING POINTS

def ring_codes():
    lines = [line for line in (HERE / "ring_codes.csv").read_text().splitlines() if not line.startswith("#")]
    return [(row["corner"], int(row["range"]), int(row["band"]), float(row["vctrl_v"]), float(row["target_mhz"]))
            for row in csv.DictReader(lines)]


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
