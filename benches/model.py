#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import injector  # noqa: E402
import loopdeck  # noqa: E402
import ring  # noqa: E402
import ring_codes  # noqa: E402
from joniq import measure, slots  # noqa: E402

MULTIPLIERS = (16, 15, 14, 13, 12)
MEASURED_MULTIPLIERS = (16, 12)
CROSSINGS = ("rise", "fall")
WORKERS = 8                    # parts at once; the machine-wide slots hold ngspice to one a core
COLD_START_PERIODS = 1000
COLD_START_SEED = 1
JITTER_CORNERS = ("typical", "slow", "fast")   # a part must meet the jitter row wherever it runs

# RING POINTS
RING_BANDS = (0, 16, 31)
RING_VCTRL = 0.9
FINE_VCTRL = (0.4, 0.525, 0.65, 0.775, 0.9, 1.025, 1.15, 1.275, 1.4)
RING_WARM_UP = 16e-9
RANGE_SETTLE = 10e-9           # vbn_ring recovers from the starve fingers switching
BAND_SETTLE = 5e-9
RING_MEASURE = 12e-9           # three cycles or more down to 250 MHz
RING_STEP = 18e-12             # 50 steps a cycle at 1.1 GHz, near the fastest point of any corner

# BLOCK DECKS
# The detector and bias decks with the corner's header, as signoff runs them. The pump steps come from a
# shorter copy of the pump bench, with its four pulses 40 ns apart.
DECKS = {
    "pump": ("benches/model_pump.sp", ["pd_step_up_mv", "pd_step_dn_mv", "fd_step_up_mv", "fd_step_dn_mv"]),
    "comparators": ("benches/comparators.sp", ["schmitt_trip_up_mv", "schmitt_trip_dn_mv", "pd_delay_ps",
                                               "pd_sign_errors"]),
    "vctrl_flags": ("benches/vctrl_flags.sp", ["high_set_v", "high_clear_v", "low_set_v", "low_clear_v"]),
    "bias_settle": ("benches/bias_settle.sp", ["vbn_ring_settle_ns", "vbn_ring_v"]),
}

# STATED FIGURES
# pd_sign is valid 1 to 1.5 ns after the reference edge and joniq_ctrl registers it on the next edge, so
# its pump pulse lands one period after the sample that it answers. The bench checks the comparator's
# delay against the strobe's place in the period before it states this.
PD_LATENCY_PERIODS = 1
STROBE_DELAY = 1.5e-9          # strobe after the reference edge, the latest of pulse_gen's range
PD_SETUP = 2e-9                # pd_sign settled this long before the next reference edge
VRST_V = 0.9                   # v_ctrl preset at mid fine control, driven by the logic's vrst input


class BenchError(RuntimeError):
    pass


# PARTS
# Each part runs in its own Python process, so that its CPU time counts every simulator it started.

@dataclass
class Part:
    name: str
    status: int
    cpu_s: float
    wall_s: float
    data: dict
    error: str


def run_part(workdir, name, arguments):
    log = workdir / f"part_{name}.log"
    output = workdir / f"part_{name}.json"
    output.unlink(missing_ok=True)
    start = time.monotonic()
    # The cold start's cocotb test module is imported by the Python inside Icarus, which sees only PYTHONPATH.
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    with open(log, "w") as handle:
        process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--part", name,
                                    "--output", str(output), *arguments],
                                   cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    data, error = None, ""
    if process.returncode == 0 and output.exists():
        data = json.loads(output.read_text())
    else:
        tail = log.read_text(errors="replace").strip().splitlines()[-3:]
        error = f"part {name} exited with {process.returncode}: " + " | ".join(tail)
    return Part(name, process.returncode, cpu, wall, data, error)


def run_parts(workdir, jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_part, workdir, name, arguments) for name, arguments in jobs]
        return {part.name: part for part in (future.result() for future in futures)}


# INJECTOR PART

def part_injector(arguments, environment):
    setup = injector.Setup(environment.name, environment.vdd, environment.header.resolve(),
                           Path(arguments.library), environment.workdir.resolve())
    results = injector.Multiplier(setup, arguments.multiplier).measure()
    return {"results": results, "analysis_s": setup.cpu}


def injector_entry(multiplier, results):
    both = injector.injection_both_signs(results["rise"]["moves"], injector.zero_kick(results))
    return {
        "code": injector.RESET_CODE[multiplier],
        "beta_rise": results["rise"]["beta"],
        "beta_fall": results["fall"]["beta"],
        "centre_cycles": results["centre_cycles"],
        "cm_charge_fc": abs(results["cm_charge_fc"]),
        "zero_kick_cycles": injector.zero_kick(results),
        "held_slope_v_per_cycle": results["rise"]["slope"],
        "held_zero_v": results["held_zero_v"],
        "held_limit_v": results["held_limit_v"],
        "shift_advance_cycles": both["shift_advance_cycles"],
        "shift_retard_cycles": both["shift_retard_cycles"],
        "kick_error_cycles": both["kick_error_cycles"],
    }


# RING PART

def ring_plan(corner):
    """Segments of one transient: every range at the three bands, then the fine control at the 800 MHz code.

    Ranges alternate the order of their bands, so that one step never opens every band bit at once."""
    range_800, band_800, vctrl_800 = ring_codes.codes(corner, 800)
    codes = []
    for range_code in range(4):
        bands = RING_BANDS if range_code % 2 == 0 else tuple(reversed(RING_BANDS))
        codes += [(range_code, band, RING_VCTRL) for band in bands]
    codes += [(range_800, band_800, vctrl) for vctrl in sorted(set(FINE_VCTRL) | {round(vctrl_800, 4)})]
    unique = list(dict.fromkeys(codes))
    segments = [ring.Segment(*unique[0], 0.0, RING_WARM_UP)]
    previous = unique[0]
    for code in unique:
        settle = RANGE_SETTLE if code[0] != previous[0] else BAND_SETTLE
        start = segments[-1].start + segments[-1].length
        segments.append(ring.Segment(*code, start, settle + RING_MEASURE, settle, least_cycles=2))
        previous = code
    return segments, (range_800, band_800, vctrl_800)


def part_ring(arguments, environment):
    netlist = environment.netlist.resolve()
    segments, code_800 = ring_plan(environment.name)
    table = ring.simulate(environment.workdir.resolve() / "ring", "model_ring", environment.header.resolve(),
                          netlist, ring.kit_cells(netlist), segments, RING_STEP, environment.vdd)
    points = [{"range": r, "band": b, "vctrl": v, "f_hz": f} for (r, b, v), f in table.items()]
    return {"points": points, "code_800": list(code_800)}


# DECK PART

def deck_library(netlist_text, path):
    """The cells of the netlist and the kit cells that the decks and the top level use."""
    decks = "".join((ROOT / deck).read_text() for deck, _ in DECKS.values())
    path.write_text(netlist_text + "\n" + injector.kit_cells(netlist_text + decks + loopdeck.TOP.read_text()))


def run_deck(name, header, library, workdir):
    deck, names = DECKS[name]
    lines = (ROOT / deck).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    text = f"{lines[0]}\n.include {header}\n.include {library}\n{body}\n"
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log, slots.slot():
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}")
    return deck_figures(output, names, deck)


def deck_figures(output, names, deck="deck"):
    """The named figures that a deck printed as name = number. Any error in the log voids the run."""
    bad = [line for line in output.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|aborted", line, re.I)
           and "no error" not in line.lower()]
    if bad:
        raise BenchError(f"{deck} failed: " + "; ".join(bad[:3]))
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise BenchError(f"{deck}: {match.group(1)} printed twice")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{deck}: {match.group(1)} reads {match.group(2)!r}") from None
    missing = [figure for figure in names if figure not in figures or not math.isfinite(figures[figure])]
    if missing:
        raise BenchError(f"{deck}: no value for " + " ".join(missing))
    return figures


def part_deck(arguments, environment):
    return run_deck(arguments.deck, environment.header.resolve(), Path(arguments.library),
                    environment.workdir.resolve())


# MODEL PARTS

def part_cold_start(arguments, environment):
    from joniq import cosim, model
    parameters = model.Parameters.load(arguments.parameters)
    folder = environment.workdir.resolve() / f"cold_start_m{arguments.multiplier}"
    folder.mkdir(parents=True, exist_ok=True)
    result = cosim.cold_start(parameters, arguments.multiplier, folder, seed=COLD_START_SEED,
                              max_periods=COLD_START_PERIODS)
    return {"locked": bool(result["locked"]), "lock_time_us": float(result["lock_time_us"]),
            "final_multiple": result.get("final_multiple"), "trace": str(result.get("trace"))}


def part_jitter(arguments, environment):
    import jitter
    from joniq import model
    parameters = model.Parameters.load(arguments.parameters)
    folder = environment.workdir.resolve() / "jitter"
    folder.mkdir(parents=True, exist_ok=True)
    result = jitter.estimate(environment, Path(arguments.library), folder, parameters, multiplier=16)
    return {key: result[key] for key in ("jitter_ps", "by_source_ps", "power_mw", "fom_db")}


PARTS = {"injector": part_injector, "ring": part_ring, "deck": part_deck, "cold_start": part_cold_start,
         "jitter": part_jitter}


def part_main(arguments):
    environment = loopdeck.Corner.from_environment()
    kind = "deck" if arguments.part in DECKS else re.sub(r"_m\d+$", "", arguments.part)
    try:
        data = PARTS[kind](arguments, environment)
    except Exception as error:          # every failure of a part is reported by the parent as a missing part
        print(f"{arguments.part}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(json.dumps(data, indent=1, default=float))
    return 0


# MEASURED DICT

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return head + (" with local changes" if dirty else "")


def measured_dict(environment, parts):
    measured = {"corner": environment.name, "vdd": environment.vdd,
                "run": f"benches/model.py at {environment.name} on the schematic netlists, commit {commit()}"}
    if parts["ring"].data:
        measured["ring_points"] = parts["ring"].data["points"]
    entries = {str(m): injector_entry(m, parts[f"injector_m{m}"].data["results"])
               for m in MEASURED_MULTIPLIERS if parts[f"injector_m{m}"].data}
    if entries:
        measured["injector"] = entries
    pump = parts["pump"].data
    if pump:
        measured["pump"] = {"fd_up_v": abs(pump["fd_step_up_mv"]) / 1e3, "fd_dn_v": abs(pump["fd_step_dn_mv"]) / 1e3,
                            "pd_up_v": abs(pump["pd_step_up_mv"]) / 1e3, "pd_dn_v": abs(pump["pd_step_dn_mv"]) / 1e3}
    comparators = parts["comparators"].data
    if comparators:
        measured["schmitt"] = {"trip_up_v": comparators["schmitt_trip_up_mv"] / 1e3,
                               "trip_dn_v": comparators["schmitt_trip_dn_mv"] / 1e3}
        if comparators["pd_sign_errors"] == 0 and STROBE_DELAY + comparators["pd_delay_ps"] * 1e-12 < \
                loopdeck.T_REF - PD_SETUP:
            measured["pd_latency_periods"] = PD_LATENCY_PERIODS
    flags = parts["vctrl_flags"].data
    if flags:
        measured["flags"] = {key: flags[key] for key in ("high_set_v", "high_clear_v", "low_set_v", "low_clear_v")}
    if parts["bias_settle"].data:
        measured["bias_settle_s"] = parts["bias_settle"].data["vbn_ring_settle_ns"] * 1e-9
    measured["vrst_v"] = VRST_V
    return measured


MEASURED_KEYS = ["corner", "vdd", "run", "ring_points", "injector", "pump", "schmitt", "flags",
                 "pd_latency_periods", "bias_settle_s", "vrst_v"]
FAILURES = "failures.txt"            # the bench's failures, one a line, written when it ends
GENERATED = "generated by make model-parameters (benches/model.py); the next run of that target replaces it"


def copy_measured(source, destination):
    """A complete measured dict, copied as a test input with a first key that names its generator.

    Returns the failures that the bench recorded beside it, which do not stop the copy."""
    measured = json.loads(Path(source).read_text())
    missing = [key for key in MEASURED_KEYS if key not in measured]
    missing += [f"injector {m}" for m in MEASURED_MULTIPLIERS if str(m) not in measured.get("injector", {})]
    if missing:
        raise BenchError(f"{source} lacks " + ", ".join(missing))
    failures = Path(source).with_name(FAILURES)
    if not failures.exists():
        raise BenchError(f"no {FAILURES} beside {source}, so the bench did not finish")
    Path(destination).write_text(json.dumps({"generated": GENERATED, **measured}, indent=1) + "\n")
    return failures.read_text().splitlines()


# FIGURES

def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def residuals(parameters, measured):
    """Largest misfit of the ring's frequency (%) and of beta at the measured multipliers."""
    ring_misfit = max(abs(parameters.frequency(p["range"], p["band"], p["vctrl"]) / p["f_hz"] - 1) * 100
                      for p in measured["ring_points"])
    beta_misfit = max(abs(parameters.beta(int(m), entry["code"], crossing) - entry[f"beta_{crossing}"])
                      for m, entry in measured["injector"].items() for crossing in CROSSINGS)
    return ring_misfit, beta_misfit


def main():
    parser = argparse.ArgumentParser(description="Block benches at one corner, the loop model's fit and its figures")
    parser.add_argument("--part", help=argparse.SUPPRESS)
    parser.add_argument("--output", help=argparse.SUPPRESS)
    parser.add_argument("--library", help=argparse.SUPPRESS)
    parser.add_argument("--multiplier", type=int, help=argparse.SUPPRESS)
    parser.add_argument("--deck", help=argparse.SUPPRESS)
    parser.add_argument("--parameters", help=argparse.SUPPRESS)
    parser.add_argument("--copy-measured", nargs=2, metavar=("MEASURED", "CASE"),
                        help="copy a run's measured.json to a test case, after checking that it is complete")
    arguments = parser.parse_args()
    if arguments.part:
        return part_main(arguments)
    if arguments.copy_measured:
        try:
            failures = copy_measured(*arguments.copy_measured)
        except (BenchError, OSError, ValueError) as error:
            print(f"model bench: {error}", file=sys.stderr)
            return 1
        for failure in failures:
            print(f"model bench failed in that run: {failure}", file=sys.stderr)
        return 1 if failures else 0

    started = time.monotonic()
    failures = []
    try:
        environment = loopdeck.Corner.from_environment()
        workdir = environment.workdir.resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        netlist_text = environment.netlist.read_text()
        injector_library = injector.environment().library
        decks_library = workdir / "model_deck_cells.spice"
        deck_library(netlist_text, decks_library)
        loop_library = workdir / "model_loop_cells.spice"
        loop_library.write_text(loopdeck.cell_library(netlist_text))
    except (BenchError, injector.BenchError, loopdeck.SimulationError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # BLOCK MEASUREMENTS
    jobs = [(f"injector_m{m}", ["--multiplier", str(m), "--library", str(injector_library)])
            for m in MEASURED_MULTIPLIERS]
    jobs.append(("ring", []))
    jobs += [(name, ["--deck", name, "--library", str(decks_library)]) for name in DECKS]
    parts = run_parts(workdir, jobs, WORKERS)
    failures += [part.error for part in parts.values() if part.data is None]

    injector_results = {m: parts[f"injector_m{m}"].data["results"] for m in MEASURED_MULTIPLIERS
                        if parts[f"injector_m{m}"].data}
    try:
        for name, value in injector.figures(injector_results, list(MEASURED_MULTIPLIERS)):
            print(f"{name} = {value}", flush=True)
    except measure.MeasurementError as error:
        failures.append(f"injector: {error}")

    if parts["ring"].data:
        points = parts["ring"].data["points"]
        show("ring_points", len(points), 0)
        range_800, band_800, vctrl_800 = parts["ring"].data["code_800"]
        at_code = [p for p in points if (p["range"], p["band"]) == (range_800, band_800)
                   and abs(p["vctrl"] - vctrl_800) < 1e-4]
        if at_code:
            show("ring_800_code_mhz", at_code[0]["f_hz"] / 1e6, 2)
    for name in DECKS:
        if parts[name].data:
            for figure, value in parts[name].data.items():
                show(figure, value)

    measured = measured_dict(environment, parts)
    (workdir / "measured.json").write_text(json.dumps(measured, indent=1) + "\n")
    if "pd_latency_periods" not in measured and parts["comparators"].data:
        failures.append("the PD comparator misses its decision or resolves too late for one period of latency")

    # FIT AND BANDWIDTH
    fit_started = resource.getrusage(resource.RUSAGE_SELF)
    parameters = None
    try:
        from joniq import model
        parameters = model.Parameters.fit(measured)
        parameters.save(workdir / "parameters.json")
        ring_misfit, beta_misfit = residuals(parameters, measured)
        show("ring_fit_residual_pct", ring_misfit, 3)
        show("beta_fit_residual", beta_misfit, 4)
        for m in MULTIPLIERS:
            for crossing in CROSSINGS:
                beta = parameters.beta(m, injector.RESET_CODE[m], crossing)
                if 2 / (1 + math.sqrt(2)) <= beta < 2:
                    # Past beta = 2 / (1 + sqrt 2) the response stays above -3 dB up to half the reference,
                    # so its -3 dB point lies beyond that, and half the reference is printed as a lower bound.
                    bandwidth = model.F_REF / 2e6
                    print(f"beta {beta:.4f} at M = {m}, {crossing} crossing: no -3 dB point below "
                          f"{bandwidth:.0f} MHz, which is printed as a lower bound", file=sys.stderr)
                else:
                    bandwidth = model.bandwidth_hz(beta) / 1e6
                show(f"bandwidth_m{m}_{crossing}_mhz", bandwidth, 3)
                show("bandwidth_mhz", bandwidth, 3)
    except Exception as error:            # a missing key, a failed fit or no model at all
        failures.append(f"model fit: {type(error).__name__}: {error}")
        parameters = None
    fit_done = resource.getrusage(resource.RUSAGE_SELF)
    fit_cpu = (fit_done.ru_utime + fit_done.ru_stime) - (fit_started.ru_utime + fit_started.ru_stime)

    # COLD START AND JITTER
    model_parts = {}
    if parameters is not None:
        jobs = []
        if environment.name in JITTER_CORNERS:
            jobs.append(("jitter", ["--parameters", str(workdir / "parameters.json"),
                                    "--library", str(loop_library)]))
        jobs += [(f"cold_start_m{m}", ["--multiplier", str(m), "--parameters", str(workdir / "parameters.json")])
                 for m in MULTIPLIERS]
        model_parts = run_parts(workdir, jobs, WORKERS)
        for m in MULTIPLIERS:
            part = model_parts[f"cold_start_m{m}"]
            if part.data is None:
                failures.append(part.error)
            elif not part.data["locked"]:
                failures.append(f"cold start at M = {m} did not lock within {COLD_START_PERIODS} periods")
            else:
                show(f"lock_time_m{m}_us", part.data["lock_time_us"], 3)
                show("lock_time_us", part.data["lock_time_us"], 3)
        if "jitter" in model_parts:
            part = model_parts["jitter"]
            if part.data is None:
                failures.append(part.error)
            else:
                show("jitter_ps", part.data["jitter_ps"], 3)
                for source, value in part.data["by_source_ps"].items():
                    show(f"jitter_{source}_ps", value, 3)
                show("power_mw", part.data["power_mw"], 3)
                show("fom_db", part.data["fom_db"], 2)

    # CPU TIME
    groups = {"injector": [f"injector_m{m}" for m in MEASURED_MULTIPLIERS], "ring": ["ring"]}
    groups.update({name: [name] for name in DECKS})
    for name, members in groups.items():
        show(f"cpu_s_{name}", sum(parts[member].cpu_s for member in members), 0)
    show("cpu_s_fit", fit_cpu, 1)
    if model_parts:
        show("cpu_s_cold_start", sum(part.cpu_s for key, part in model_parts.items() if key.startswith("cold")), 0)
        if "jitter" in model_parts:
            show("cpu_s_jitter", model_parts["jitter"].cpu_s, 0)
    own = resource.getrusage(resource.RUSAGE_SELF)
    total = sum(part.cpu_s for part in parts.values()) + sum(part.cpu_s for part in model_parts.values())
    show("cpu_s", total + own.ru_utime + own.ru_stime, 0)
    show("wall_s", time.monotonic() - started, 0)

    for failure in failures:
        print(f"model bench failed: {failure}", file=sys.stderr)
    (workdir / FAILURES).write_text("".join(f"{failure}\n" for failure in failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
