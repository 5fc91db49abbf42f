#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import ring  # noqa: E402
import ring_codes  # noqa: E402
from joniq import slots  # noqa: E402
from joniq.measure import MeasurementError, crossings, power_mw, read_wrdata  # noqa: E402

TARGETS_MHZ = (600, 800)
SETTLE = 16e-9
# At slow and -40 C the slow corner's codes run near 360 MHz, so the run goes on to 36 ns for six rising
# crossings of I. Power is read from 16 to 30 ns, as in ring_iq.
STOP = 36e-9
POWER_STOP = 30e-9
STEP = 10e-12
CYCLES = 5
WIRE = "2f"                # the front end's route to one ring output
INJECTOR_ROUTE = "6f"      # 2 fF in the front end and 4 fF in ring_core


# LOADS
# Each variant changes one load of ring_core, on both outputs of a stage where it names one, and the
# bench prints the change of the quadrature error and frequency against the base ring. A second copy of
# a load that the core already carries changes the error by the share of the first.

def wire(stage):
    return lambda suffix: [f"cw_extra_p{stage}_{suffix} p{stage}_{suffix} 0 {WIRE}",
                           f"cw_extra_n{stage}_{suffix} n{stage}_{suffix} 0 {WIRE}"]


def injector_drains(stage, route=None):
    def lines(suffix):
        added = [f"xextra_{suffix} vdd 0 p{stage}_{suffix} n{stage}_{suffix} injector_dummy"]
        if route:
            added += [f"cw_extra_p{stage}_{suffix} p{stage}_{suffix} 0 {route}",
                      f"cw_extra_n{stage}_{suffix} n{stage}_{suffix} 0 {route}"]
        return added
    return lines


def window_gate_p3(suffix):
    # The inverter that reads p3 in the window gate stops swinging, so p3 sees its bare gates.
    return [f"vpin_{suffix} xcore_{suffix}.xfrontend.x_inj.p3b 0 {{vdd}}"]


def top_level_taps(suffix):
    return [f"xpulse_gen_{suffix} vdd 0 low vbn_pulse_{suffix} tap_p1_{suffix} ck_s_gen_{suffix} pulse_{suffix} "
            f"strobe_{suffix} pulse_gen",
            f"xprescaler_{suffix} vdd 0 tap_n3_{suffix} clk_div_{suffix} prescaler",
            f"xout_buffer_{suffix} vdd 0 tap_p3_{suffix} out_{suffix} out_buffer",
            f"cload_{suffix} out_{suffix} 0 300f"]


VARIANTS = {
    "base": lambda suffix: [],
    "wire_stage0": wire(0),
    "wire_stage1": wire(1),
    "wire_stage2": wire(2),
    "wire_stage3": wire(3),
    "injector_drains_stage3": injector_drains(3),
    "injector_dummy_stage1": injector_drains(1, INJECTOR_ROUTE),
    "window_gate_p3": window_gate_p3,
    "top_level_taps": top_level_taps,
}


# DECK

def ring_lines(suffix, code, vdd, loads):
    range_code, band, vctrl = code
    bits = [(f"range1_{suffix}", range_code >> 1 & 1), (f"range0_{suffix}", range_code & 1)]
    bits += [(f"band{bit}_{suffix}", band >> bit & 1) for bit in (4, 3, 2, 1, 0)]
    names = " ".join(name for name, _ in bits)
    lines = [f"** ring at {suffix} MHz"]
    lines += [f"v{name} {name} 0 {vdd * value:.4g}" for name, value in bits]
    lines += [
        f"vvctrl_{suffix} vctrl_{suffix} 0 {vctrl:.4f}",
        f"xbias_{suffix} vdd 0 vdd vbn_{suffix} vbp_{suffix} vbn_ring_{suffix} vbn_pulse_{suffix} bias",
        f"xcore_{suffix} vdd 0 en vbn_ring_{suffix} vbn_{suffix} vctrl_{suffix} {names} low low low ck_s low",
        f"+ hi_p_{suffix} hi_n_{suffix} hq_p_{suffix} hq_n_{suffix}",
        "+ " + " ".join(f"{node}_{suffix}" for node in ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")),
        "+ " + " ".join(f"tap_{node}_{suffix}" for node in ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")),
        "+ ring_core",
    ]
    return lines + loads(suffix) + [""]


def deck(header, netlist, kit, variant, codes, vdd, wave):
    suffixes = [str(target) for target in codes]
    columns = []
    for suffix in suffixes:
        columns += [f"v(p0_{suffix})", f"v(n0_{suffix})", f"v(p2_{suffix})", f"v(n2_{suffix})", f"supply_{suffix}"]
    lines = [
        f"* ring_core quadrature with one added load ({variant})",
        f".include {header}",
        f".include {netlist}",
        f".include {ring.TOP}",
        kit,
        "** supply, enable, sampling clock held low through 50 ohm",
        "vdd vdd 0 {vdd}",
        f"ven en 0 {ring.pwl([(0, 0), (ring.T_ENABLE, 0), (ring.T_ENABLE + ring.EDGE, vdd)])}",
        "vclock clock 0 0",
        "rclock clock ck_s 50",
        "vlow low 0 0",
        "",
    ]
    for suffix, code in zip(suffixes, codes.values()):
        lines += ring_lines(suffix, code, vdd, VARIANTS[variant])
    lines += [
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(column for column in columns if column.startswith("v("))
        + " " + " ".join(f"i(v.xcore_{suffix}.xring.vsupply)" for suffix in suffixes),
        f"tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}",
        *[f"let supply_{suffix} = i(v.xcore_{suffix}.xring.vsupply)" for suffix in suffixes],
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata {wave} " + " ".join(columns),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", columns


# MEASUREMENT

def quadrature(time, i_diff, q_diff, settle=SETTLE, cycles=CYCLES):
    """Mean delay of Q's rising crossing after I's, in degrees less 90, and the frequency of I, as ring_iq."""
    i_rises = crossings(time, i_diff, 0.0, "rise")
    i_rises = i_rises[i_rises > settle]
    if i_rises.size < cycles + 1:
        raise MeasurementError(f"{i_rises.size} rising crossings of I after {settle * 1e9:.1f} ns, "
                               f"{cycles + 1} needed")
    q_rises = crossings(time, q_diff, 0.0, "rise")
    delays = []
    for start, end in zip(i_rises[:cycles], i_rises[1:cycles + 1]):
        later = q_rises[q_rises > start]
        if later.size == 0:
            raise MeasurementError(f"no rising crossing of Q after {start * 1e9:.3f} ns")
        delays.append(360 * (later[0] - start) / (end - start))
    return float(np.mean(delays) - 90), float(cycles / (i_rises[cycles] - i_rises[0]))


def simulate(work, header, netlist, kit, variant, codes, vdd):
    folder = work / variant
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / "wave.dat"
    wave.unlink(missing_ok=True)
    text, columns = deck(header, netlist, kit, variant, codes, vdd, wave)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log, slots.slot():
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    logged = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in logged.lower():
        raise ring.BenchError(f"ngspice failed in {folder}/run.log")
    data = read_wrdata(wave, columns)
    measured = {}
    for target in codes:
        error, frequency = quadrature(data["time"], data[f"v(p0_{target})"] - data[f"v(n0_{target})"],
                                      data[f"v(p2_{target})"] - data[f"v(n2_{target})"])
        power = power_mw(data["time"], data[f"supply_{target}"], vdd, SETTLE, POWER_STOP)
        measured[target] = (error, frequency, power)
    return measured


def check_probes(netlist):
    """The window-gate variant pins a node inside the injector, which must exist under that name."""
    text = Path(netlist).read_text().lower()
    if not re.search(r"^x_inj\s.*\binjector\s*$", text, re.MULTILINE):
        raise ring.BenchError(f"no instance x_inj of the injector in the front end of {netlist}")
    injector = text[text.find(".subckt injector "):]
    injector = injector[:injector.find(".ends")]
    if not re.search(r"\sp3b\s", injector):
        raise ring.BenchError(f"no node p3b in the injector of {netlist}")


def figures(results):
    lines = []
    for target in TARGETS_MHZ:
        error, frequency, power = results["base"][target]
        lines += [(f"quad_error_{target}_deg", error), (f"frequency_{target}_mhz", frequency / 1e6),
                  (f"ring_power_{target}_mw", power)]
    for variant in results:
        if variant == "base":
            continue
        for target in TARGETS_MHZ:
            error, frequency, _ = results[variant][target]
            base_error, base_frequency, _ = results["base"][target]
            lines += [(f"change_{variant}_{target}_deg", error - base_error),
                      (f"shift_{variant}_{target}_pct", 100 * (frequency / base_frequency - 1))]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Share of each added load in ring_core's quadrature error.")
    parser.add_argument("--variants", help="comma-separated subset of " + ",".join(VARIANTS))
    args = parser.parse_args()
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    try:
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ring.BenchError("missing environment " + " ".join(missing))
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        variants = args.variants.split(",") if args.variants else list(VARIANTS)
        unknown = [name for name in variants if name not in VARIANTS]
        if unknown or "base" not in variants:
            raise ring.BenchError(f"variants must include base and come from {', '.join(VARIANTS)}")
        check_probes(netlist)
        kit = ring.kit_cells(netlist)
        codes = {target: ring_codes.codes(corner, target) for target in TARGETS_MHZ}
        work.mkdir(parents=True, exist_ok=True)

        # One ngspice run at a time, each with both rings.
        results = {variant: simulate(work, header, netlist, kit, variant, codes, vdd) for variant in variants}
        lines = figures(results)
    except (ring.BenchError, MeasurementError, KeyError, ValueError) as error:
        print(f"ring_loads bench: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in lines:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
