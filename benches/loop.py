#!/usr/bin/env python3
"""Whole JONIQ loop on transistors at one corner, with the PD filter in d_cosim.

Run by signoff once a corner. Standalone: --header, --netlist and --dir stand in for the SIGNOFF_
variables, and --behavioural swaps cells for the models in benches/behavioural/blocks.spice.
"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopdeck
from joniq import measure

MULTIPLIER = 16
TARGET = MULTIPLIER * loopdeck.F_REF
STEP_UI = 0.03
PD_MODE_PERIODS = 16       # periods with no quadrant change before PD mode
PD_FAST_PERIODS = 25       # periods at N = 1 after PD mode starts (0.5 us)
UI = loopdeck.T_REF / MULTIPLIER

BETA_CODE = 3             # reset code for M = 16

# The master of the I sample-and-hold opens on its own buffered clock, which is the loop's sampling edge.
SAMPLING = "v(xjoniq.xcore.xfrontend.x_i.ck)"
MASTER_P = "v(xjoniq.xcore.xfrontend.x_i.m_p)"
MASTER_N = "v(xjoniq.xcore.xfrontend.x_i.m_n)"
SAVES = ["v(xjoniq.p0)", "v(xjoniq.n0)", "v(ref)", "v(ck_s)", SAMPLING, MASTER_P, MASTER_N, "v(out)", "v(vctrl)", "v(pd_up)", "v(pd_dn)",
         "v(q_sign)", "v(pd_sign)", "i(vdd)"]


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", help="model header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell netlists (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--behavioural", default="", help="cells to replace by behavioural models")
    parser.add_argument("--offset-mhz", type=float, default=0.0, help="preset the ring this much fast")
    parser.add_argument("--crossing", choices=["rising", "falling", "any"], default="any",
                        help="start the ring so that the loop captures at this crossing of I")
    parser.add_argument("--hold-periods", type=int, default=0,
                        help="instead of the steps, hold this many periods and report slips")
    parser.add_argument("--no-logic", action="store_true", help="leave the PD path open")
    parser.add_argument("--preset", help="RANGE,BAND,VCTRL from an earlier tuning run, to skip the tuning")
    return parser.parse_args()


def corner_from(args):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    workdir = args.dir or os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not workdir:
        raise loopdeck.SimulationError("no header, netlist or run folder")
    return loopdeck.Corner(args.corner, args.vdd, Path(header).resolve(), Path(netlist).resolve(),
                           Path(workdir).resolve())


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reference_edges(first, periods, steps):
    """Rising edges every T_ref, each later by the sum of the steps that came before it."""
    edges = []
    for index in range(periods):
        nominal = first + index * loopdeck.T_REF
        shift = sum(size for start, size in steps if nominal >= start)
        edges.append(nominal + shift * UI)
    return edges


def aperture(time, differential, held, clock_edges):
    """Delay from the sampling clock to the instant whose ring voltage the master holds.

    Taken where the held I is in its linear range, as the median over the run; None when fewer than
    three periods are in that range.
    """
    delays = []
    for edge in clock_edges:
        value = numpy.interp(edge + 0.3e-9, time, held)
        if abs(value) > 0.5 * numpy.max(numpy.abs(held)):
            continue
        window = (time > edge - 0.3e-9) & (time < edge + 0.3e-9)
        offsets = measure.crossings(time[window], differential[window] - value, 0.0, "both")
        if len(offsets):
            delays.append(offsets[numpy.argmin(numpy.abs(offsets - edge))] - edge)
    if len(delays) < 3:
        return None
    return float(numpy.median(delays))


def analyse(wave):
    columns = loopdeck.read_columns(wave)
    t = columns["time"]
    differential = columns["v(xjoniq.p0)"] - columns["v(xjoniq.n0)"]
    zero_crossings = measure.crossings(t, differential, 0.0, "both")
    ring_rising = measure.crossings(t, differential, 0.0, "rise")
    # The loop's error is the ring's phase where the master samples, not at the pad or at ck_s.
    clock = measure.crossings(t, columns[SAMPLING], columns[SAMPLING].max() / 2, "rise")
    held = columns[MASTER_P] - columns[MASTER_N]
    delay = aperture(t, differential, held, clock)
    reference = clock + (delay or 0.0)
    errors = numpy.asarray(measure.phase_errors(zero_crossings, reference, MULTIPLIER))
    # Cycles are counted in windows that open a quarter cycle after each sampling instant. A locked ring
    # has its rising crossing of I at the instant (or its falling one, half a cycle off), so no crossing
    # sits on a window's edge, where a few picoseconds would count it in the period before or after.
    counts = numpy.asarray(measure.cycles_per_period(ring_rising, reference + UI / 4))
    return columns, reference, errors, counts, delay


def main():
    args = arguments()
    corner = corner_from(args)
    corner.workdir.mkdir(parents=True, exist_ok=True)
    behavioural = [cell for cell in args.behavioural.split(",") if cell]
    library = corner.workdir / "cells_loop.spice"
    library.write_text(loopdeck.cell_library(corner.netlist.read_text(), behavioural))

    def note(text):
        print(text.replace(" = ", ": "), file=sys.stderr)

    # BLOCK BENCH: RING TUNING AT THIS CORNER
    if args.preset:
        range_code, band, vctrl = args.preset.split(",")
        codes = loopdeck.Codes(int(range_code), int(band), BETA_CODE, float(vctrl))
        note(f"preset given: range {codes.range_code}, band {codes.band}, v_ctrl {codes.vctrl:.4f} V")
    else:
        if corner.name not in loopdeck.RING_800:
            raise loopdeck.SimulationError(f"no preset codes for corner {corner.name}")
        range_code, band, _ = loopdeck.RING_800[corner.name]
        preset = loopdeck.Codes(range_code, band, BETA_CODE)
        codes, frequency, gain = loopdeck.tune(corner, library, TARGET + args.offset_mhz * 1e6, preset,
                                              corner.workdir / "tune", log=note)
        note(f"preset: range {codes.range_code}, band {codes.band}, v_ctrl {codes.vctrl:.4f} V, "
             f"{frequency / 1e6:.3f} MHz, gain {gain / 1e6:.1f} MHz/V")

    # WHOLE LOOP
    first = 5e-9 + (0.5 * UI if args.crossing == "falling" else 0.0)
    if args.hold_periods:
        periods = args.hold_periods + 20
        steps = []
    else:
        # The steps come once the PD path has finished its periods at N = 1.
        settle_periods, step_periods, spur_periods = PD_MODE_PERIODS + PD_FAST_PERIODS + 1, 12, 33
        periods = settle_periods + 2 * step_periods + spur_periods
        up = first + settle_periods * loopdeck.T_REF - loopdeck.T_REF / 4
        down = up + step_periods * loopdeck.T_REF
        steps = [(up, STEP_UI), (down, -STEP_UI)]
    # The spur window runs at 50 steps a cycle like the rest: at 200 the run would be far past the
    # 30 minutes a corner that the whole transistor loop may take (signoff/pending, D10).
    edges = reference_edges(first, periods, steps)
    tstop = edges[-1] + loopdeck.T_REF * 0.9
    # The run starts where FD mode leaves the loop, so PD mode follows after 16 periods with no quadrant
    # change, as the start-up sequence has it (mid-period, away from the clock edges).
    pd_mode = first + (PD_MODE_PERIODS - 0.5) * loopdeck.T_REF
    stimulus = loopdeck.Stimulus(edges, codes, tstop, pd_mode=pd_mode, logic=not args.no_logic, saves=SAVES)
    before = child_cpu_seconds()
    wave, log = loopdeck.run_ngspice(loopdeck.loop_deck(corner, library, stimulus), corner.workdir, "loop")
    cpu = child_cpu_seconds() - before
    points, seconds = loopdeck.simulation_cost(log)
    columns, reference, errors, counts, delay = analyse(wave)
    if delay is None:
        note(f"loop: {points} time points, {seconds:.0f} s of analysis; the held I was never in its linear range, "
             "so the error is taken at the master's clock")
    else:
        note(f"loop: {points} time points, {seconds:.0f} s of analysis, sampling {delay * 1e12:.0f} ps "
             "after the master's clock")

    # FIGURES
    for index in range(len(counts)):
        note(f"period {index}: {reference[index] * 1e9:8.2f} ns, {counts[index]} cycles, "
             f"error {errors[index]:+.4f} UI, v_ctrl {numpy.interp(reference[index], columns['time'], columns['v(vctrl)']):.4f} V")
    lock = measure.lock(counts, errors[:len(counts)], MULTIPLIER)
    print(f"lock = {lock}")
    if args.hold_periods:
        held = counts[-args.hold_periods:]
        print(f"slips = {int(numpy.sum(held != MULTIPLIER))}")
    else:
        settle = []
        for start, size in steps:
            after = [k for k, edge in enumerate(reference) if edge >= start]
            window = after[:step_periods]
            final = float(numpy.mean(errors[window[-4:]]))
            settle.append(measure.settle_time(reference[window], errors[window], reference[window[0]], final,
                                              0.2 * abs(size)))
        print(f"settle_ns = {max(settle) * 1e9:.2f}")
        out_edges = measure.crossings(columns["time"], columns["v(out)"], corner.vdd / 2, "rise")
        print(f"spur_dbc = {measure.spur_dbc(out_edges, loopdeck.F_REF, 32):.2f}")
        start = reference[-33]
        stop = reference[-1]
        print(f"analog_power_mw = {measure.power_mw(columns['time'], -columns['i(vdd)'], corner.vdd, start, stop):.3f}")
    print(f"sim_points = {points}")
    print(f"sim_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loopdeck.SimulationError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
