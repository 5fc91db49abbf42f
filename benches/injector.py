#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopdeck
from joniq import measure

F_REF = 50e6
T_REF = 1 / F_REF
ERROR_UI = 0.02
EDGE = 100e-12
PRIMING_EDGE = 2e-9
SETTLE = 14e-9             # ring start-up and the priming period before the phase fit
FIT_CYCLES = 10            # crossings of I fitted ahead of the reference edge
SKIP_CYCLES = 3            # crossings after the pulse left out of the shift
SHIFT_CYCLES = 8           # crossings after the pulse that carry the shift
SEARCH_RUNS = 6            # bound on the tuning runs
FREQUENCY_TOLERANCE = 0.5e6
ZERO_TOLERANCE_UI = 0.001
ZERO_TOLERANCE_V = 0.005
ZERO_RUNS = 8              # bound on the runs that find the zero of the held I
SAMPLER_DELAY = 20e-12     # clock to hold inside the sample-and-hold, first guess only
BRACKET_STEP_UI = 0.05
TUNING_GAIN = 96e6         # Hz/V of the fine control, first secant step only
VCTRL_LIMITS = (0.3, 1.5)
VCTRL_STEP = 0.3           # largest change of vctrl between two tuning runs

# Ring codes for each corner and M; the tuning search starts at vctrl. M = 16 takes the loop bench's
# 800 MHz codes. M = 12 at typical comes from free-running runs on the present ring; at slow and fast it
# is a guess that the ring bench's table must replace.
RING_CODES = {
    "typical": {16: loopdeck.RING_800["typical"], 12: (1, 22, 0.9)},
    "slow": {16: loopdeck.RING_800["slow"], 12: (1, 4, 0.9)},
    "fast": {16: loopdeck.RING_800["fast"], 12: (0, 31, 0.9)},
}
RESET_CODE = {16: 3, 12: 5}


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    multiplier: int
    vctrl: float
    reference: float = None  # time of the single reference edge, None for a free-running ring


# DECK

def kit_cells(netlist_text):
    """Kit standard cells that the netlist uses and does not define."""
    blocks, _ = loopdeck.split_subcircuits(netlist_text)
    defined = {name.lower() for name in blocks}
    used = {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", netlist_text, flags=re.I)}
    used |= {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"}
    missing = sorted(used - defined)
    if not missing:
        return ""
    kit, _ = loopdeck.split_subcircuits(loopdeck.KIT_CELLS.read_text())
    kit = {name.lower(): text for name, text in kit.items()}
    absent = [name for name in missing if name not in kit]
    if absent:
        raise BenchError("kit cells not found: " + " ".join(absent))
    return "\n\n".join(kit[name] for name in missing) + "\n"


def reference_source(edge, tstop):
    """A first period during start-up brings every held node to its working level, then one edge."""
    points = [(0, 0), (PRIMING_EDGE, 0), (PRIMING_EDGE + EDGE, "{vdd}"), (PRIMING_EDGE + T_REF / 2, "{vdd}"),
              (PRIMING_EDGE + T_REF / 2 + EDGE, 0)]
    if edge is not None:
        fall = edge + T_REF / 2
        points += [(edge, 0), (edge + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, 0)]
    points.append((max(tstop, points[-1][0] + EDGE), 0))
    return "vref ref_source 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def deck(run, header, library, tstop):
    range_code, band, _ = codes_for(run.multiplier)
    beta = RESET_CODE[run.multiplier]
    step = 1 / (run.multiplier * F_REF) / 200
    levels = {f"range{bit}": (range_code >> bit) & 1 for bit in range(2)}
    levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(5)})
    levels.update({f"beta{bit}": (beta >> bit) & 1 for bit in range(3)})
    codes = "\n".join(f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in levels.items())
    edge = "free-running" if run.reference is None else f"reference edge at {run.reference * 1e9:.4f} ns"
    return f"""* injector beta at M = {run.multiplier}, {edge}
.include {header}
.include {library}
.options method=trap

** supply, enable and codes
vdd vdd 0 {{vdd}}
ven_bias en_bias 0 {{vdd}}
ven_ring en_ring 0 pwl(0 0 1n 0 1.1n {{vdd}})
vctrl vctrl 0 {run.vctrl:.6f}
{codes}

** reference through the pad resistance
{reference_source(run.reference, tstop)}
rref ref_source ref 50

** bias, ring, front end and pulse generator
xbias vdd 0 en_bias vbn vbp vbn_ring vbn_pulse bias
xring vdd 0 en_ring vbn_ring vctrl range1 range0 band4 band3 band2 band1 band0
+ p0 p1 p2 p3 n0 n1 n2 n3 inj_p inj_n ring
xfrontend vdd 0 ck_s pulse beta2 beta1 beta0 vbn p0 n0 p2 n2 hi_p hi_n hq_p hq_n inj_p inj_n frontend
xpulse_gen vdd 0 ref vbn_pulse p1 ck_s pulse strobe pulse_gen

** loads of the top level
xdummy_sh1 vdd 0 ck_s vbn p1 n1 dummy1_p dummy1_n sample_hold
xdummy_sh3 vdd 0 ck_s vbn p3 n3 dummy3_p dummy3_n sample_hold
xtap_p0 p0 0 0 vdd vdd tap_p0 sky130_fd_sc_hd__inv_2
xtap_n0 n0 0 0 vdd vdd tap_n0 sky130_fd_sc_hd__inv_2
xtap_n1 n1 0 0 vdd vdd tap_n1 sky130_fd_sc_hd__inv_2
xtap_p2 p2 0 0 vdd vdd tap_p2 sky130_fd_sc_hd__inv_2
xtap_n2 n2 0 0 vdd vdd tap_n2 sky130_fd_sc_hd__inv_2
xtap_p3 p3 0 0 vdd vdd tap_p3 sky130_fd_sc_hd__inv_2
xtap_n3 n3 0 0 vdd vdd tap_n3 sky130_fd_sc_hd__inv_2
* Two kit inverters on each held output stand in for the detector's comparator inputs.
xload_hi_p hi_p 0 0 vdd vdd load_hi_p sky130_fd_sc_hd__inv_1
xload_hi_n hi_n 0 0 vdd vdd load_hi_n sky130_fd_sc_hd__inv_1
xload_hq_p hq_p 0 0 vdd vdd load_hq_p sky130_fd_sc_hd__inv_1
xload_hq_n hq_n 0 0 vdd vdd load_hq_n sky130_fd_sc_hd__inv_1
cw_hi_p hi_p 0 6f
cw_hi_n hi_n 0 6f
cw_hq_p hq_p 0 6f
cw_hq_n hq_n 0 6f
cw_inj_p inj_p 0 4f
cw_inj_n inj_n 0 4f
cw_ck_s ck_s 0 10f
cw_pulse pulse 0 6f
cw_strobe strobe 0 8f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
wrdata {{wave_file}} v(p0) v(n0) v(hi_p) v(hi_n) v(pulse) v(ck_s)
.endc
.end
"""


# MEASUREMENT

def codes_for(multiplier):
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    if corner not in RING_CODES:
        raise BenchError(f"no ring codes for corner {corner}")
    return RING_CODES[corner][multiplier]


class Bench:
    def __init__(self, direction="rise"):
        self.direction = direction
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(key)]
        if missing:
            raise BenchError("missing environment: " + " ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.workdir.mkdir(parents=True, exist_ok=True)
        text = netlist.read_text()
        blocks, _ = loopdeck.split_subcircuits(text)
        for cell in ("bias", "ring", "frontend", "pulse_gen", "sample_hold"):
            if cell not in blocks:
                raise BenchError(f"no subcircuit {cell} in {netlist}")
        self.library = self.workdir / "injector_cells.spice"
        self.library.write_text(text + "\n" + kit_cells(text))
        self.count = {}

    def simulate(self, run, tstop):
        self.count[run.multiplier] = self.count.get(run.multiplier, 0) + 1
        name = f"{self.direction}_{run.multiplier}_{self.count[run.multiplier]:02d}"
        wave, _ = loopdeck.run_ngspice(deck(run, self.header, self.library, tstop), self.workdir, name)
        columns = measure.read_wrdata(wave, ["v(p0)", "v(n0)", "v(hi_p)", "v(hi_n)", "v(pulse)", "v(ck_s)"])
        time = columns["time"]
        if time[-1] < 0.99 * tstop:
            raise BenchError(f"{name}: the run stopped at {time[-1]:.4g} s")
        crossings = measure.crossings(time, columns["v(p0)"] - columns["v(n0)"], 0.0, self.direction)
        return time, columns, crossings

    # ring tuned to M times the reference
    def tune(self, multiplier):
        target = multiplier * F_REF
        tstop = SETTLE + (FIT_CYCLES + 2) / target
        vctrl = codes_for(multiplier)[2]
        tried = []
        for _ in range(SEARCH_RUNS):
            _, _, crossings = self.simulate(Run(multiplier, vctrl), tstop)
            settled = crossings[crossings > SETTLE]
            if settled.size < FIT_CYCLES // 2:
                raise BenchError(f"ring at M{multiplier} gave {settled.size} cycles after start-up")
            frequency = measure.frequency(settled)
            tried.append((vctrl, frequency))
            if abs(frequency - target) < FREQUENCY_TOLERANCE:
                return vctrl, settled
            if len(tried) == 1:
                step = (target - frequency) / TUNING_GAIN
            else:
                (v0, f0), (v1, f1) = tried[-2], tried[-1]
                if f1 == f0:
                    break
                step = (target - f1) * (v1 - v0) / (f1 - f0)
            vctrl += max(-VCTRL_STEP, min(VCTRL_STEP, step))
            if not VCTRL_LIMITS[0] <= vctrl <= VCTRL_LIMITS[1]:
                break
        raise BenchError(f"M{multiplier}: no vctrl within {VCTRL_LIMITS} V gives "
                         f"{target / 1e6:.0f} MHz, tried " +
                         ", ".join(f"{v:.3f} V {f / 1e6:.2f} MHz" for v, f in tried))

    # one reference edge, placed by the phase lead of the ring over it
    def kick(self, multiplier, vctrl, free_crossings, lead_ui, shift=True):
        period = 1 / (multiplier * F_REF)
        anchor = free_crossings[-1] + 2 * period
        edge = anchor + lead_ui * period
        if shift:
            tstop = edge + (SKIP_CYCLES + SHIFT_CYCLES + 4) * period + 2e-9
        else:
            tstop = edge + 3 * period + 2e-9
        time, columns, crossings = self.simulate(Run(multiplier, vctrl, edge), tstop)

        before = crossings[(crossings > edge - (FIT_CYCLES + 1) * period) & (crossings < edge)]
        if before.size < FIT_CYCLES:
            raise BenchError(f"{before.size} crossings of I ahead of the reference edge")
        index = numpy.arange(before.size)
        slope, offset = numpy.polyfit(index, before, 1)

        clock = measure.crossings(time, columns["v(ck_s)"], self.vdd / 2, "rise")
        rises = measure.crossings(time, columns["v(pulse)"], self.vdd / 2, "rise")
        falls = measure.crossings(time, columns["v(pulse)"], self.vdd / 2, "fall")
        clock, rises, falls = clock[clock > edge], rises[rises > edge], falls[falls > edge]
        if clock.size != 1 or rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
            raise BenchError(f"{clock.size} clock edges and {rises.size} pulses after the reference edge, "
                             "one of each expected")
        result = {
            "clock_delay": clock[0] - edge,
            "held": numpy.interp(rises[0], time, columns["v(hi_p)"] - columns["v(hi_n)"]),
            # the crossing at the edge, found from the fit, gives the phase lead that was really applied
            "lead": (edge - (offset + numpy.rint((edge - offset) / slope) * slope)) / slope,
        }
        if shift:
            after = crossings[crossings > falls[0]][SKIP_CYCLES:SKIP_CYCLES + SHIFT_CYCLES]
            if after.size < SHIFT_CYCLES:
                raise BenchError(f"{after.size} crossings of I after the pulse")
            count = numpy.rint((after - offset) / slope)
            result["shift"] = -numpy.mean(after - (offset + count * slope)) / slope
        return result

    def zero(self, multiplier, vctrl, free_crossings):
        """Lead of the ring at which the held I is zero, bracketed and then narrowed."""
        period = 1 / (multiplier * F_REF)
        tried = []

        def held_at(lead):
            result = self.kick(multiplier, vctrl, free_crossings, lead, shift=False)
            # the held I falls through zero at a falling crossing
            if self.direction == "fall":
                result["held"] = -result["held"]
            tried.append((lead, result["held"]))
            return result

        # The sampler closes a clock delay after the edge, so the zero lies about that far ahead.
        first = held_at(0.0)
        low, high = (0.0, None) if first["held"] < 0 else (None, 0.0)
        lead = -(first["clock_delay"] + SAMPLER_DELAY) / period
        for _ in range(ZERO_RUNS):
            held = held_at(lead)["held"]
            if abs(held) < ZERO_TOLERANCE_V:
                return lead
            if held < 0:
                low = lead
            else:
                high = lead
            if low is None:
                lead = high - BRACKET_STEP_UI
            elif high is None:
                lead = low + BRACKET_STEP_UI
            else:
                held_low = dict(tried)[low]
                held_high = dict(tried)[high]
                lead = low + (high - low) * held_low / (held_low - held_high)
                # a secant point in a saturated stretch barely moves, so bisect instead
                if not 0.1 < (lead - low) / (high - low) < 0.9:
                    lead = (low + high) / 2
                if high - low < ZERO_TOLERANCE_UI:
                    return lead
        raise BenchError(f"M{multiplier}: the held I found no zero, " +
                         ", ".join(f"{x:+.4f} UI {v:+.3f} V" for x, v in tried))

    def beta(self, multiplier):
        vctrl, free_crossings = self.tune(multiplier)
        zero = self.zero(multiplier, vctrl, free_crossings)
        late = self.kick(multiplier, vctrl, free_crossings, zero + ERROR_UI)
        early = self.kick(multiplier, vctrl, free_crossings, zero - ERROR_UI)
        spread = late["lead"] - early["lead"]
        beta = -(late["shift"] - early["shift"]) / spread
        slope = (late["held"] - early["held"]) / spread
        return beta, slope


def main():
    # A run with --falling measures M16 at the falling crossing of I instead, for the polarity check.
    direction = "fall" if sys.argv[1:] == ["--falling"] else "rise"
    if sys.argv[1:] not in ([], ["--falling"]):
        print("usage: injector.py [--falling]", file=sys.stderr)
        return 2
    try:
        bench = Bench(direction)
        multipliers = [16] if direction == "fall" else [16, 12]
        # The two multipliers run side by side, one ngspice process each.
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = dict(zip(multipliers, pool.map(bench.beta, multipliers)))
    except (BenchError, loopdeck.SimulationError, measure.MeasurementError) as error:
        print(f"injector bench failed: {error}", file=sys.stderr)
        return 1
    print(f"beta_m16 = {results[16][0]:.4f}")
    print(f"held_slope_v_per_cycle = {results[16][1]:.3f}")
    if 12 in results:
        print(f"beta_m12 = {results[12][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
