import bisect
import json
import math
import numbers
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

F_REF = 50e6
T_REF = 1 / F_REF

MULTIPLIERS = range(12, 17)
CODES = range(8)
RANGES = range(4)
BANDS = range(32)
VCTRL_REFERENCE = 0.9        # V, where the fine-control curve is 1
CK_S_FALL = 10e-9            # s after the reference edge, when a pump step lands
DIVIDER = 8
FAST_PD_PERIODS = 25
SEARCH_TRIAL_BAND = 27       # band held while the range bits are tried
FINE_MERGE_V = 0.025         # V, fine-control points closer than this are taken as one


class FitError(ValueError):
    """A measured dict that cannot be fitted."""


# LOOP FUNCTIONS

def bandwidth_hz(beta, f_ref=F_REF):
    """Exact -3 dB point of beta / (z - (1 - beta)) on z = exp(j 2 pi f / f_ref)."""
    if not 0 < beta < 1:
        raise ValueError(f"beta must lie between 0 and 1, got {beta}")

    def excess(frequency):
        z = np.exp(2j * np.pi * frequency / f_ref)
        return abs(beta / (z - (1 - beta))) - 1 / math.sqrt(2)

    nyquist = f_ref / 2
    if excess(nyquist) > 0:
        raise ValueError(f"beta {beta} stays above -3 dB up to half the reference frequency")
    return float(brentq(excess, 0.0, nyquist, xtol=1e-6))


def static_error_cycles(delta_f_hz, beta, t_ref=T_REF):
    """Phase that the realignment holds against a ring delta_f_hz fast, in cycles, lead positive."""
    if beta <= 0:
        raise ValueError(f"beta must be positive, got {beta}")
    return delta_f_hz * t_ref / beta


def beta_law(code):
    """Planned tail current over stage current, which scales beta to another tail code.

    The schematic's beta rises more slowly with the code than this, so beta away from the measured
    code is not measured.
    """
    return 0.126 + 0.036 * code


# FINE CURVE

def monotone_slopes(x, y):
    """Slopes at the points of the PCHIP curve through them (Fritsch and Carlson).

    An inner slope is zero where the secants either side differ in sign or one is flat, else their harmonic
    mean weighted by the intervals. An end slope is the three-point one, set to zero where it opposes the
    end secant and limited to three times that secant where the two end secants differ in sign.
    """
    h = np.diff(np.asarray(x, dtype=float))
    secant = np.diff(np.asarray(y, dtype=float)) / h
    if secant.size == 1:
        return [float(secant[0])] * 2

    slopes = [0.0] * (secant.size + 1)
    for k in range(1, secant.size):
        if secant[k - 1] * secant[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            slopes[k] = float((w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k]))

    def end(h0, h1, m0, m1):
        slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        if np.sign(slope) != np.sign(m0):
            return 0.0
        if np.sign(m0) != np.sign(m1) and abs(slope) > 3 * abs(m0):
            return float(3 * m0)
        return float(slope)

    slopes[0] = end(h[0], h[1], secant[0], secant[1])
    slopes[-1] = end(h[-1], h[-2], secant[-1], secant[-2])
    return slopes


class FineCurve:
    """The fine control's share of the ring frequency: the PCHIP curve through measured ratios, flat
    beyond the first and last point."""

    def __init__(self, vctrl, ratio):
        if len(vctrl) < 2 or len(vctrl) != len(ratio) or np.any(np.diff(vctrl) <= 0):
            raise FitError("a fine curve needs two or more points in rising v_ctrl")
        self.vctrl = [float(value) for value in vctrl]
        self.ratio = [float(value) for value in ratio]
        self.slopes = monotone_slopes(self.vctrl, self.ratio)

    @classmethod
    def through(cls, vctrl, frequency, reference=VCTRL_REFERENCE):
        """The curve through measured frequencies, divided by its own value at the reference v_ctrl."""
        centre = cls(vctrl, frequency)(reference)
        return cls(vctrl, [value / centre for value in frequency])

    def state(self):
        return {"vctrl": self.vctrl, "ratio": self.ratio}

    def _interval(self, vctrl):
        k = min(max(bisect.bisect_right(self.vctrl, vctrl) - 1, 0), len(self.vctrl) - 2)
        h = self.vctrl[k + 1] - self.vctrl[k]
        return k, h, (vctrl - self.vctrl[k]) / h

    def __call__(self, vctrl):
        vctrl = min(max(vctrl, self.vctrl[0]), self.vctrl[-1])
        k, h, t = self._interval(vctrl)
        y0, y1 = self.ratio[k], self.ratio[k + 1]
        d0, d1 = h * self.slopes[k], h * self.slopes[k + 1]
        return ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * d0
                + (3 * t**2 - 2 * t**3) * y1 + (t**3 - t**2) * d1)

    def gain(self, vctrl):
        """Slope of the ratio per volt, zero beyond the points."""
        if not self.vctrl[0] <= vctrl <= self.vctrl[-1]:
            return 0.0
        k, h, t = self._interval(vctrl)
        y0, y1 = self.ratio[k], self.ratio[k + 1]
        d0, d1 = h * self.slopes[k], h * self.slopes[k + 1]
        return ((6 * t**2 - 6 * t) * (y0 - y1) + (3 * t**2 - 4 * t + 1) * d0 + (3 * t**2 - 2 * t) * d1) / h


def nearest_crossing(phase_cycles):
    """Crossing of I ("rise" or "fall") nearest to a ring phase, and the error from it in cycles."""
    half_cycles = round(2 * phase_cycles)
    error = phase_cycles - half_cycles / 2
    return ("rise" if half_cycles % 2 == 0 else "fall"), error


# INPUT CHECKS

def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise FitError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}")
    return value


def _key(table, key, where):
    if not isinstance(table, dict):
        raise FitError(f"{where} must be a dict, got {type(table).__name__}")
    if key not in table:
        raise FitError(f"{where} has no {key!r}")
    return table[key]


def _number(table, key, where):
    return _finite(_key(table, key, where), f"{where}[{key!r}]")


def _optional(table, key, where):
    return _number(table, key, where) if key in table else None


# PARAMETERS

class Parameters:
    """The loop's blocks at one corner, fitted to their benches."""

    def __init__(self, state):
        self.state = state
        self.corner = state["corner"]
        self.vdd = state["vdd"]
        self.run = state["run"]
        self.tuned = state.get("tuned")             # lean fit: the ring as a line at one code
        if self.tuned is None:
            self.range_scale_hz = list(state["range_scale_hz"])
            self.band_capacitance = state["band_capacitance"]
            self.fine = {int(key): FineCurve(value["vctrl"], value["ratio"]) for key, value in state["fine"].items()}
            self.fit_residual_pct = state["fit_residual_pct"]
        self.fine_span_v = tuple(state["fine_span_v"])
        self.injector = {int(key): value for key, value in state["injector"].items()}
        self.pump = state["pump"]
        self.trips = state["schmitt"]
        self.flags = state.get("flags")
        self.pd_latency_periods = state["pd_latency_periods"]
        self.bias_settle_s = state.get("bias_settle_s")
        self.vrst_v = state.get("vrst_v")
        self.shift_hz = state.get("shift_hz", 0.0)
        self.assumed = list(state.get("assumed", []))
        self._capacitance = {}

    # FIT

    @classmethod
    def fit(cls, measured):
        if not isinstance(measured, dict):
            raise FitError("measured must be a dict")
        corner = _key(measured, "corner", "measured")
        run = _key(measured, "run", "measured")
        vdd = _number(measured, "vdd", "measured")
        assumed = []

        ring = cls._fit_ring(_key(measured, "ring_points", "measured"))

        injector = cls._fit_injector(_key(measured, "injector", "measured"), assumed)

        pump = _key(measured, "pump", "measured")
        schmitt = _key(measured, "schmitt", "measured")
        flags = _key(measured, "flags", "measured")
        state = dict(
            corner=corner, vdd=vdd, run=run, **ring,
            injector={str(key): value for key, value in sorted(injector.items())},
            pump={key: _number(pump, key, "pump") for key in ("fd_up_v", "fd_dn_v", "pd_up_v", "pd_dn_v")},
            schmitt={key: _number(schmitt, key, "schmitt") for key in ("trip_up_v", "trip_dn_v")},
            flags={key: _number(flags, key, "flags")
                   for key in ("high_set_v", "high_clear_v", "low_set_v", "low_clear_v")},
            pd_latency_periods=_number(measured, "pd_latency_periods", "measured"),
            bias_settle_s=_number(measured, "bias_settle_s", "measured"),
            vrst_v=_number(measured, "vrst_v", "measured"),
            shift_hz=0.0,
            assumed=assumed,
        )
        if state["schmitt"]["trip_up_v"] < state["schmitt"]["trip_dn_v"]:
            raise FitError("the Schmitt trip up lies below its trip down")
        if state["pd_latency_periods"] not in range(4):
            raise FitError(f"pd_latency_periods is {state['pd_latency_periods']}, 0 to 3 whole periods expected")
        state["pd_latency_periods"] = int(state["pd_latency_periods"])
        if state["bias_settle_s"] <= 0:
            raise FitError("bias_settle_s must be positive")
        return cls(state)

    @classmethod
    def fit_step(cls, measured, multiplier=16):
        """Parameters for step_response at one M, from that M's injector, the PD pump steps, the PD
        latency and the ring's tuned point and gain (ring_tuned: range, band, vctrl, f_hz, gain_hz_per_v).

        The ring is a line through the tuned point, so these parameters serve only the one code near its
        v_ctrl. Without Schmitt trips the signs are taken at zero held I, which gives the same response as
        the full fit while the held Q stays beyond the trips, as it does near lock.
        """
        if not isinstance(measured, dict):
            raise FitError("measured must be a dict")
        if multiplier not in MULTIPLIERS:
            raise FitError(f"M must be 12 to 16, got {multiplier}")
        corner = _key(measured, "corner", "measured")
        run = _key(measured, "run", "measured")
        vdd = _number(measured, "vdd", "measured")
        assumed = []

        # INJECTOR AT THIS M
        table = _key(measured, "injector", "measured")
        entry = _key(table, str(multiplier), "measured['injector']")
        injector = cls._fit_injector({str(multiplier): entry}, assumed, ends=(multiplier,))

        # RING AT ITS TUNED CODE
        tuned = _key(measured, "ring_tuned", "measured")
        line = {key: _number(tuned, key, "ring_tuned") for key in ("range", "band", "vctrl", "f_hz", "gain_hz_per_v")}
        if line["range"] not in RANGES or line["band"] not in BANDS:
            raise FitError(f"ring_tuned: range {line['range']} or band {line['band']} is out of its code")
        if line["f_hz"] <= 0 or line["gain_hz_per_v"] <= 0:
            raise FitError("ring_tuned: frequency and gain must be positive")
        line.update(multiplier=multiplier, range=int(line["range"]), band=int(line["band"]))

        # PD PATH
        pump = _key(measured, "pump", "measured")
        pump = {key: _number(pump, key, "pump") for key in ("pd_up_v", "pd_dn_v")}
        latency = _number(measured, "pd_latency_periods", "measured")
        if latency not in range(4):
            raise FitError(f"pd_latency_periods is {latency}, 0 to 3 whole periods expected")
        if "schmitt" in measured:
            schmitt = {key: _number(measured["schmitt"], key, "schmitt") for key in ("trip_up_v", "trip_dn_v")}
            if schmitt["trip_up_v"] < schmitt["trip_dn_v"]:
                raise FitError("the Schmitt trip up lies below its trip down")
        else:
            schmitt = {"trip_up_v": 0.0, "trip_dn_v": 0.0}
            assumed.append("no Schmitt trips, the signs are taken at zero held I and Q")

        state = dict(
            corner=corner, vdd=vdd, run=run, tuned=line, fine_span_v=[0.0, vdd],
            injector={str(key): value for key, value in injector.items()},
            pump=pump, schmitt=schmitt, pd_latency_periods=int(latency), shift_hz=0.0, assumed=assumed,
        )
        return cls(state)

    @staticmethod
    def _fit_injector(table, assumed, ends=(12, 16)):
        if not isinstance(table, dict):
            raise FitError("measured['injector'] must be a dict keyed by M")
        injector = {}
        for name, entry in table.items():
            where = f"injector[{name!r}]"
            try:
                multiplier = int(name)
            except ValueError as error:
                raise FitError(f"{where}: the key must be a multiplier") from error
            if multiplier not in MULTIPLIERS:
                raise FitError(f"{where}: M must be 12 to 16")
            code = _number(entry, "code", where)
            if code not in CODES:
                raise FitError(f"{where}: code {code} is not 0 to 7")
            point = {
                "code": int(code),
                "beta_rise": _number(entry, "beta_rise", where),
                "beta_fall": _number(entry, "beta_fall", where),
                "held_slope_v_per_cycle": _number(entry, "held_slope_v_per_cycle", where),
                "held_limit_v": _number(entry, "held_limit_v", where),
            }
            if point["held_slope_v_per_cycle"] <= 0 or point["held_limit_v"] <= 0:
                raise FitError(f"{where}: held slope and limit must be positive")

            zero_kick = _optional(entry, "zero_kick_cycles", where)
            if zero_kick is None:
                assumed.append(f"M = {multiplier}: no zero_kick_cycles, the kick at zero held I is left out")
            point["zero_kick_cycles"] = zero_kick or 0.0

            # Both shifts carry the kick at zero held I, which is taken off them before
            # the gains of the two signs are compared.
            advance = _optional(entry, "shift_advance_cycles", where)
            retard = _optional(entry, "shift_retard_cycles", where)
            if advance is not None and retard is not None:
                kick = _number(entry, "kick_error_cycles", where)
                if kick <= 0:
                    raise FitError(f"{where}: kick_error_cycles must be positive")
                gain_advance = (point["zero_kick_cycles"] - advance) / kick
                gain_retard = (retard - point["zero_kick_cycles"]) / kick
                if gain_advance <= 0 or gain_retard <= 0:
                    raise FitError(f"{where}: the shifts do not pull the ring back at both signs")
                point["asymmetry"] = (gain_advance - gain_retard) / (gain_advance + gain_retard)
            else:
                assumed.append(f"M = {multiplier}: no shifts at both signs, g is taken as symmetric")
                point["asymmetry"] = 0.0

            if "kick_curve" in entry:
                point["kick_curve"] = Parameters._fit_curve(entry["kick_curve"], where)
            injector[multiplier] = point

        for end in ends:
            if end not in injector:
                raise FitError(f"measured['injector'] has no {str(end)!r}")
        return injector

    @staticmethod
    def _fit_curve(curve, where):
        """Measured (error, g) pairs of the rising crossing, sorted, with g = 0 at zero error added."""
        if not isinstance(curve, list) or len(curve) < 2:
            raise FitError(f"{where}: kick_curve must be a list of at least two (error, g) pairs")
        points = []
        for index, pair in enumerate(curve):
            if not isinstance(pair, (list, tuple)) or len(pair) != 2:
                raise FitError(f"{where}: kick_curve[{index}] must be an (error, g) pair")
            error = _finite(pair[0], f"{where} kick_curve[{index}] error")
            kick = _finite(pair[1], f"{where} kick_curve[{index}] g")
            if error == 0:
                raise FitError(f"{where}: kick_curve[{index}] lies at zero error, where g is zero by definition")
            points.append([error, kick])
        points.append([0.0, 0.0])
        points.sort()
        errors = [error for error, _ in points]
        if len(set(errors)) < len(errors):
            raise FitError(f"{where}: kick_curve holds two points at the same error")
        if errors[0] >= 0 or errors[-1] <= 0:
            raise FitError(f"{where}: kick_curve needs a point at each sign of the error")
        return points

    @staticmethod
    def _fit_ring(points):
        if not isinstance(points, list) or not points:
            raise FitError("ring_points must be a non-empty list")
        codes, frequencies = [], []
        for index, point in enumerate(points):
            where = f"ring_points[{index}]"
            ring_range = _number(point, "range", where)
            band = _number(point, "band", where)
            vctrl = _number(point, "vctrl", where)
            frequency = _number(point, "f_hz", where)
            if ring_range not in RANGES or band not in BANDS:
                raise FitError(f"{where}: range {ring_range} or band {band} is out of its code")
            if frequency <= 0:
                raise FitError(f"{where}: frequency must be positive")
            codes.append((int(ring_range), int(band), vctrl))
            frequencies.append(frequency)
        codes = np.array(codes)
        frequencies = np.array(frequencies)
        ranges = codes[:, 0].astype(int)
        bands = codes[:, 1]
        vctrl = codes[:, 2]

        missing = sorted(set(RANGES) - set(ranges))
        if missing:
            raise FitError(f"ring_points hold no point of range {missing}")
        if np.unique(bands).size < 2:
            raise FitError("ring_points need at least two bands")

        # FINE CURVES
        # Each range with v_ctrl points of its own takes the curve through those of its code with the most
        # levels, and the other ranges take the curve of the nearest range that has one. Points closer than
        # FINE_MERGE_V are merged into their mean, because the gain across a few mV comes from a difference
        # of about 2 MHz, and two segments of the bench's transient can part by 0.5 MHz.
        curves = {}
        for ring_range in RANGES:
            own = ranges == ring_range
            levels = {band: np.unique(vctrl[own & (bands == band)]) for band in np.unique(bands[own])}
            band = max(levels, key=lambda key: (levels[key].size, -key))
            chosen = own & (bands == band)
            groups = []
            for level in levels[band]:
                mean = float(np.mean(frequencies[chosen & (vctrl == level)]))
                if groups and level - groups[-1][-1][0] < FINE_MERGE_V:
                    groups[-1].append((level, mean))
                else:
                    groups.append([(level, mean)])
            if len(groups) < 2:
                continue
            knots = [np.mean(group, axis=0) for group in groups]
            curves[ring_range] = FineCurve.through([v for v, _ in knots], [f for _, f in knots])
        if not curves:
            raise FitError("ring_points need at least two levels of v_ctrl at one code")
        owner = {r: min(curves, key=lambda own: (abs(own - r), own)) for r in RANGES}
        curve = np.array([curves[owner[r]](v) for r, v in zip(ranges, vctrl)])

        # RANGE SCALES AND BAND CAPACITANCE
        def model(x):
            return np.exp(x[ranges]) * curve / (1 + x[4] * bands)

        def residual(x):
            value = model(x)
            if np.any(value <= 0):
                return np.full(value.size, 10.0)
            return np.log(value / frequencies)

        start = np.zeros(5)
        for ring_range in RANGES:
            start[ring_range] = np.log(np.median(frequencies[ranges == ring_range]))
        start[4] = 0.01
        result = least_squares(residual, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if not result.success:
            raise FitError(f"the ring fit did not converge: {result.message}")
        capacitance = result.x[4]
        if capacitance <= 0:
            raise FitError(f"the ring fit gives a band capacitance of {capacitance:.4g}, so no band is slower")
        worst = float(100 * np.max(np.abs(model(result.x) / frequencies - 1)))
        return dict(
            range_scale_hz=[float(value) for value in np.exp(result.x[:4])],
            band_capacitance=float(capacitance),
            fine={str(r): curves[owner[r]].state() for r in RANGES},
            fine_span_v=[float(vctrl.min()), float(vctrl.max())],
            fit_residual_pct=worst,
        )

    # STORAGE

    @classmethod
    def load(cls, path):
        return cls(json.loads(Path(path).read_text()))

    def save(self, path):
        state = dict(self.state, shift_hz=self.shift_hz, assumed=self.assumed)
        Path(path).write_text(json.dumps(state, indent=2) + "\n")

    # RING

    def frequency(self, ring_range, band, vctrl):
        """Ring frequency in Hz at a code, with the table's shift."""
        return self._table(ring_range, band, vctrl) + self.shift_hz

    def _table(self, ring_range, band, vctrl):
        if ring_range not in RANGES or band not in BANDS:
            raise ValueError(f"range {ring_range} or band {band} is out of its code")
        if self.tuned is not None:
            line = self.tuned
            if (ring_range, band) != (line["range"], line["band"]):
                raise ValueError(f"a lean fit holds the ring at range {line['range']}, band {line['band']} alone")
            return line["f_hz"] + line["gain_hz_per_v"] * (vctrl - line["vctrl"])
        curve = self.fine[ring_range](vctrl)
        return self.range_scale_hz[ring_range] * curve / (1 + self.band_capacitance * band)

    def gain_hz_per_v(self, ring_range, band, vctrl):
        """Slope of the ring frequency with v_ctrl at a code, zero beyond the measured v_ctrl."""
        self._table(ring_range, band, vctrl)        # rejects a code out of range or off a lean fit
        if self.tuned is not None:
            return self.tuned["gain_hz_per_v"]
        gain = self.fine[ring_range].gain(vctrl)
        return self.range_scale_hz[ring_range] * gain / (1 + self.band_capacitance * band)

    def code_for(self, multiplier, vctrl=VCTRL_REFERENCE, f_ref=F_REF, shifted=True):
        """(range, band) that the ring's code search finds for M times f_ref.

        The range bits are tried from the MSB at band 27 and kept while the ring runs at or below the
        target, then the band bits from the MSB at vctrl, each kept while the ring runs at or above it.
        """
        if self.tuned is not None:
            if multiplier != self.tuned["multiplier"]:
                raise ValueError(f"a lean fit holds the code for M = {self.tuned['multiplier']} alone")
            return self.tuned["range"], self.tuned["band"]
        frequency = self.frequency if shifted else self._table
        target = multiplier * f_ref
        ring_range = 0
        for bit in (1, 0):
            trial = ring_range | (1 << bit)
            if frequency(trial, SEARCH_TRIAL_BAND, vctrl) <= target:
                ring_range = trial
        band = 0
        for bit in range(4, -1, -1):
            trial = band | (1 << bit)
            if frequency(ring_range, trial, vctrl) >= target:
                band = trial
        return ring_range, band

    def vctrl_for(self, target_hz, ring_range, band):
        """v_ctrl that puts a code on target_hz, held at the end of the fine span when it cannot."""
        low, high = self.fine_span_v

        def excess(vctrl):
            return self.frequency(ring_range, band, vctrl) - target_hz

        if excess(low) * excess(high) > 0:
            return low if abs(excess(low)) < abs(excess(high)) else high
        return float(brentq(excess, low, high, xtol=1e-9))

    def node_capacitance(self, multiplier):
        """Ring node capacitance of the code in use for M, against band 0, on the unshifted table."""
        if self.tuned is not None:
            # One M and one code, so the capacitance cancels in beta.
            self.code_for(multiplier)
            return 1.0
        if multiplier not in self._capacitance:
            band = self.code_for(multiplier, shifted=False)[1]
            self._capacitance[multiplier] = 1 + self.band_capacitance * band
        return self._capacitance[multiplier]

    # INJECTOR

    def _between(self, multiplier):
        """The measured multipliers either side of M and the weight of the upper one, linear in M."""
        if multiplier not in MULTIPLIERS:
            raise ValueError(f"M must be 12 to 16, got {multiplier}")
        if multiplier in self.injector:
            return multiplier, multiplier, 0.0
        if not (min(self.injector) < multiplier < max(self.injector)):
            raise ValueError(f"no injector measured on both sides of M = {multiplier}")
        lower = max(node for node in self.injector if node < multiplier)
        upper = min(node for node in self.injector if node > multiplier)
        return lower, upper, (multiplier - lower) / (upper - lower)

    def _linear_in_m(self, multiplier, key):
        lower, upper, weight = self._between(multiplier)
        return (1 - weight) * self.injector[lower][key] + weight * self.injector[upper][key]

    def beta(self, multiplier, code, crossing):
        """Realignment beta at M, tail code and crossing of I.

        A measured M takes its measured beta, scaled to the code by beta_law. Between measured M, beta
        goes as 1 / C, with C the node capacitance of each M's code, and the rest of it linearly in M.
        """
        if code not in CODES:
            raise ValueError(f"code must be 0 to 7, got {code}")
        if crossing not in ("rise", "fall"):
            raise ValueError(f"crossing must be 'rise' or 'fall', got {crossing!r}")

        def charge_gain(node):
            point = self.injector[node]
            return point[f"beta_{crossing}"] / beta_law(point["code"]) * self.node_capacitance(node)

        lower, upper, weight = self._between(multiplier)
        gain = (1 - weight) * charge_gain(lower) + weight * charge_gain(upper)
        return gain / self.node_capacitance(multiplier) * beta_law(code)

    def beta_table(self):
        """beta for every M, tail code and crossing, keyed [M][code][crossing]."""
        return {m: {code: {crossing: self.beta(m, code, crossing) for crossing in ("rise", "fall")}
                    for code in CODES} for m in MULTIPLIERS}

    def held_i(self, error_cycles, multiplier):
        """Held I in V (differential) for the ring's phase from the rising crossing of I, in cycles.

        The waveform repeats every cycle and changes sign every half cycle, and saturates towards the
        held limit beyond about 0.08 cycle.
        """
        slope = self._linear_in_m(multiplier, "held_slope_v_per_cycle")
        limit = self._linear_in_m(multiplier, "held_limit_v")
        linear = slope * math.sin(2 * math.pi * error_cycles) / (2 * math.pi)
        return limit * math.tanh(linear / limit)

    def injection(self, error_cycles, multiplier, code, crossing):
        """Phase g in cycles that the injector takes off the ring, for the error from the nearest crossing.

        Where the injector bench measured g at several errors (kick_curve, rising crossing, at its code), g
        is the straight line between the measured points, scaled to the code and crossing by their beta.
        Beyond the outer points, and for a multiplier without a curve, g follows the held I: the charge
        follows it, so g saturates with it, and the mean gain over both signs of the error is the
        crossing's beta, split by the measured asymmetry. Beyond a curve that form is scaled to meet the
        outer point.
        """
        held_form = self._held_injection(error_cycles, multiplier, code, crossing)
        point = self.injector.get(multiplier)
        if point is None or "kick_curve" not in point:
            return held_form

        errors, kicks = zip(*point["kick_curve"])
        scale = self.beta(multiplier, code, crossing) / self.beta(multiplier, point["code"], "rise")
        if errors[0] <= error_cycles <= errors[-1]:
            return scale * float(np.interp(error_cycles, errors, kicks))
        end = 0 if error_cycles < errors[0] else -1
        return held_form * scale * kicks[end] / self._held_injection(errors[end], multiplier, code, crossing)

    def _held_injection(self, error_cycles, multiplier, code, crossing):
        slope = self._linear_in_m(multiplier, "held_slope_v_per_cycle")
        held = self.held_i(error_cycles, multiplier) / slope
        asymmetry = self._linear_in_m(multiplier, "asymmetry")
        side = 1 + asymmetry if error_cycles >= 0 else 1 - asymmetry
        return self.beta(multiplier, code, crossing) * side * held

    def loop_offset_hz(self, errors_ui, multiplier, code, crossing):
        """Ring frequency against M times f_ref in a short loop run, from the errors at its edges (UI, a
        late ring positive, as the loop bench measures them).

        Only the last period is used, because the realignment at a run's first edge does not follow its
        error. With θ = -error, θ_n+1 = θ_n - g(θ_n) + k_0 + Δf T_ref gives Δf.
        """
        if len(errors_ui) < 3:
            raise ValueError(f"a loop run of {len(errors_ui)} edges, at least 3 needed")
        before, after = -float(errors_ui[-2]), -float(errors_ui[-1])
        gained = after - before + self.injection(before, multiplier, code, crossing) - self.zero_kick(multiplier)
        return gained * F_REF

    def zero_kick(self, multiplier):
        """Phase step in cycles that a window at zero held I gives the ring, lead positive."""
        return self._linear_in_m(multiplier, "zero_kick_cycles")

    def reset_code(self, multiplier):
        return {16: 3, 15: 3, 14: 4, 13: 4, 12: 5}[multiplier]


# SAMPLED LOOP

@dataclass
class Sample:
    held_i: float            # V
    held_q: float            # V
    i_sign: int
    q_sign: int
    pd_sign: int
    error: float             # cycles from the nearest stable crossing, lead positive
    crossing: str
    quadrant: tuple
    step: str | None         # FD request of a single-quadrant step, "up" or "down"
    kick: float              # cycles taken off the ring by the realignment


class Loop:
    """The ring, front end and detector, one reference period a call of sample and advance."""

    def __init__(self, parameters, multiplier, ring_range, band, beta_code, vctrl, phase_cycles=0.0,
                 seed=None, noise_sigma_cycles=0.0, ring_alive=True, frequency_offset_hz=0.0,
                 drift_hz_per_s=0.0, bias_settling=False, divider_cycles=DIVIDER / 2, f_ref=F_REF):
        self.parameters = parameters
        self.multiplier = multiplier
        self.ring_range = ring_range
        self.band = band
        self.beta_code = beta_code
        self.vctrl = min(max(vctrl, 0.0), parameters.vdd)
        self.phase_cycles = phase_cycles           # ring phase against M times the reference, lead positive
        self.divider_cycles = divider_cycles       # ring cycles into the divide-by-8 count
        self.divider_target = DIVIDER * (math.floor(divider_cycles / DIVIDER) + 1)   # count of the next edge
        self._kick_edges = 0                       # edges that an advancing kick carried the count past
        self.noise_sigma_cycles = noise_sigma_cycles
        self.rng = np.random.default_rng(seed)
        self.ring_alive = ring_alive
        self.enabled = True
        self.frequency_offset_hz = frequency_offset_hz
        self.drift_hz_per_s = drift_hz_per_s
        self.bias_settling = bias_settling
        if bias_settling and parameters.bias_settle_s is None:
            raise ValueError("these parameters hold no bias settling time")
        self.f_ref = f_ref
        self.t_ref = 1 / f_ref
        self.time_s = 0.0
        self.enabled_at_s = 0.0
        self.last_cycles = 0.0                     # ring cycles in the last period, kick included
        self.i_sign = None
        self.q_sign = None
        self._kick = 0.0
        self.flags = {"vctrl_high": False, "vctrl_low": False}
        self._update_flags()

    @property
    def running(self):
        return self.ring_alive and self.enabled

    @property
    def vctrl_high(self):
        return self.flags["vctrl_high"]

    @property
    def vctrl_low(self):
        return self.flags["vctrl_low"]

    def enable(self, on):
        """en_ring: a ring restarted from its hold settles again from the bias."""
        if on and not self.enabled:
            self.enabled_at_s = self.time_s
        self.enabled = on

    # REFERENCE EDGE

    def sample(self):
        p = self.parameters
        m = self.multiplier

        noise = self.rng.normal(0.0, self.noise_sigma_cycles) if self.noise_sigma_cycles > 0 else 0.0
        phase = self.phase_cycles + noise
        held_i = p.held_i(phase, m)
        held_q = p.held_i(phase - 0.25, m)
        crossing, error = nearest_crossing(phase)

        # SIGNS
        old = (self.i_sign, self.q_sign)
        self.i_sign = self._schmitt(held_i, self.i_sign)
        self.q_sign = self._schmitt(held_q, self.q_sign)
        pd_sign = int(held_i > 0)
        step = quadrant_step(old, (self.i_sign, self.q_sign))

        # REALIGNMENT
        kick = 0.0
        self._kick = 0.0
        if self.running:
            kick = p.injection(error, m, self.beta_code, crossing) - p.zero_kick(m)
            self.phase_cycles -= kick
            self.divider_cycles -= kick
            self._kick = kick

            # The divider never counts an edge twice or skips one: a retard back across an edge
            # leaves the next edge where it was due, and an advance across one gives it at the kick.
            while self.divider_cycles >= self.divider_target:
                self._kick_edges += 1
                self.divider_target += DIVIDER

        return Sample(held_i, held_q, self.i_sign, self.q_sign, pd_sign, error, crossing,
                      (self.i_sign, self.q_sign), step, kick)

    def _schmitt(self, held, state):
        if state is None:
            return int(held > 0)
        if held > self.parameters.trips["trip_up_v"]:
            return 1
        if held < self.parameters.trips["trip_dn_v"]:
            return 0
        return state

    # FREE RUN

    def advance(self, pump_steps_v=0.0, vrst=None):
        """One period of free running. Returns the clk_div rising edges, in s from the reference edge."""
        start = self.time_s
        if vrst is not None:
            self.vctrl = self._clamp(vrst)
        before = self.vctrl
        self.vctrl = self._clamp(self.vctrl + (pump_steps_v if vrst is None else 0.0))
        self._update_flags()
        self.time_s = start + self.t_ref
        if not self.running:
            self.last_cycles = 0.0
            return []

        # The pump's step lands at ck_s fall, the reset's level from the edge.
        pieces = [(0.0, CK_S_FALL, before), (CK_S_FALL, self.t_ref, self.vctrl)]
        edges = self._divider_edges(start, pieces)
        cycles = sum(self._cycles(start + begin, start + end, vctrl) for begin, end, vctrl in pieces)

        self.phase_cycles += cycles - self.multiplier
        self.divider_cycles += cycles
        self.last_cycles = cycles - self._kick
        self._kick = 0.0
        return edges

    def _divider_edges(self, start, pieces):
        edges = [0.0] * self._kick_edges
        self._kick_edges = 0
        count = self.divider_cycles
        target = self.divider_target
        for begin, end, vctrl in pieces:
            def reached(t):
                return count + self._cycles(start + begin, start + t, vctrl) - target

            while reached(end) >= 0:
                edges.append(brentq(reached, begin, end, xtol=1e-15))
                target += DIVIDER
            count += self._cycles(start + begin, start + end, vctrl)
        self.divider_target = target
        return edges

    def frequency_hz(self, vctrl=None, time_s=None):
        """Ring frequency now, or at another v_ctrl and time."""
        vctrl = self.vctrl if vctrl is None else vctrl
        time_s = self.time_s if time_s is None else time_s
        table = self.parameters.frequency(self.ring_range, self.band, vctrl)
        value = table + self.frequency_offset_hz + self.drift_hz_per_s * time_s
        if self.bias_settling:
            value *= 1 - math.exp(-max(time_s - self.enabled_at_s, 0.0) / self.parameters.bias_settle_s)
        return value

    def _cycles(self, begin, end, vctrl):
        """Ring cycles from begin to end (absolute s) at a fixed v_ctrl."""
        rate = self.parameters.frequency(self.ring_range, self.band, vctrl) + self.frequency_offset_hz
        drift = self.drift_hz_per_s

        def integral(t):
            value = rate * t + drift * t * t / 2
            if self.bias_settling:
                tau = self.parameters.bias_settle_s
                since = t - self.enabled_at_s
                decay = math.exp(-since / tau) if since > 0 else 1.0
                value += tau * decay * (rate + drift * t) + drift * tau * tau * decay
            return value

        if self.bias_settling:
            begin = max(begin, self.enabled_at_s)
            end = max(end, begin)
        return integral(end) - integral(begin)

    def _clamp(self, vctrl):
        return min(max(vctrl, 0.0), self.parameters.vdd)

    def _update_flags(self):
        flags = self.parameters.flags
        # A lean fit has no flag thresholds, and the step response never reads the flags.
        if flags is None:
            return
        if self.vctrl > flags["high_set_v"]:
            self.flags["vctrl_high"] = True
        elif self.vctrl < flags["high_clear_v"]:
            self.flags["vctrl_high"] = False
        if self.vctrl < flags["low_set_v"]:
            self.flags["vctrl_low"] = True
        elif self.vctrl > flags["low_clear_v"]:
            self.flags["vctrl_low"] = False


def quadrant_step(old, new):
    """FD request of the detector: "down" for a fast ring's step 11, 01, 00, 10, "up" for the reverse."""
    if None in old:
        return None
    i_old, q_old = old
    i_new, q_new = new
    if not (q_new ^ i_old) and (i_new ^ q_old):
        return "down"
    if (q_new ^ i_old) and not (i_new ^ q_old):
        return "up"
    return None


# PD PATH

class PdFilter:
    """Accumulator of the PD direction, one pump pulse at +-N, as in pd_filter."""

    def __init__(self, threshold=16, fast_periods=FAST_PD_PERIODS):
        self.threshold = max(threshold, 1)
        self.fast_left = fast_periods
        self.count = 0

    def update(self, pd_sign, q_sign):
        """+1 for an up pulse, -1 for a down pulse, 0 for none."""
        limit = 1 if self.fast_left else self.threshold
        self.fast_left = max(self.fast_left - 1, 0)
        # A held I below zero at the rising crossing, or above it at the falling one, is a late ring.
        late = pd_sign == q_sign
        self.count += 1 if late else -1
        if self.count >= limit:
            self.count = 0
            return 1
        if self.count <= -limit:
            self.count = 0
            return -1
        return 0


def step_response(parameters, multiplier, beta_code, first_error_ui, steps_ui, periods_each, pd_threshold=16,
                  frequency_offset_hz=0.0, fast_pd_periods=0, crossing="rise"):
    """Error at every reference edge of the loop bench's plan, in UI, positive when the ring is late.

    The ring starts on the code that the code search finds for M, tuned onto M times f_ref, with the
    given offset, at first_error_ui from the given crossing of I. The reference moves by each of steps_ui
    (later positive) after every periods_each periods. The PD path runs from the start at N =
    pd_threshold, after fast_pd_periods at N = 1, with the detector's latency. The signs follow the loop
    bench and the measurement package (a late ring is positive), the opposite of the model's phase.
    """
    ring_range, band = parameters.code_for(multiplier)
    vctrl = parameters.vctrl_for(multiplier * F_REF, ring_range, band)
    crossing_phase = {"rise": 0.0, "fall": 0.5}[crossing]
    loop = Loop(parameters, multiplier, ring_range, band, beta_code, vctrl,
                phase_cycles=crossing_phase - first_error_ui, frequency_offset_hz=frequency_offset_hz)
    pd_filter = PdFilter(pd_threshold, fast_pd_periods)
    pulses = deque([0] * parameters.pd_latency_periods)
    pump = parameters.pump

    periods = periods_each * (len(steps_ui) + 1)
    errors = []
    for edge in range(periods + 1):
        if edge and edge % periods_each == 0 and edge < periods:
            loop.phase_cycles += steps_ui[edge // periods_each - 1]
        sample = loop.sample()
        errors.append(-sample.error)
        if edge == periods:
            break

        pulses.append(pd_filter.update(sample.pd_sign, sample.q_sign))
        pulse = pulses.popleft()
        loop.advance(pump["pd_up_v"] if pulse > 0 else -pump["pd_dn_v"] if pulse < 0 else 0.0)
    return np.array(errors)
