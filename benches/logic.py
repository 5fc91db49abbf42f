#!/usr/bin/env python3
import csv
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import logic_cases  # noqa: E402
from joniq import cosim, model  # noqa: E402

RESET_TEST = ROOT / "rtl" / "tb" / "joniq_ctrl_reset_tb.sv"
WORKERS = 2                   # Icarus runs side by side
GROUPS = 3                    # simulations the fixed-synchroniser cases are split into


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


# PARAMETERS

def corner_parameters(folder):
    parameters = {}
    for corner in logic_cases.CORNERS:
        source = logic_cases.CASES / f"measured_{corner}.json"
        if not source.exists():
            fail(f"{source} is missing")
        parameters[corner] = model.Parameters.fit(json.loads(source.read_text()))
        parameters[corner].save(folder / f"parameters_{corner}.json")
    return parameters


# RESET TEST

def reset_test(folder):
    """unknown_outputs from the RTL's own reset testbench."""
    if not RESET_TEST.exists():
        fail(f"{RESET_TEST} is missing")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [RESET_TEST]
    binary = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    if build.returncode:
        fail(f"the reset testbench did not compile:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^\s*unknown_outputs\s*=\s*(\d+)\s*$", run.stdout, flags=re.M)
    if len(found) != 1:
        fail(f"the reset testbench printed {len(found)} unknown_outputs lines (log {folder / 'reset_tb.log'})")
    unknown = int(found[0])
    if (run.returncode != 0) != (unknown > 0):
        fail(f"the reset testbench exited {run.returncode} with unknown_outputs = {unknown}")
    return unknown


# CASES

def read_trace(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        fail(f"{path} holds no periods")
    return rows


def simulate(folder, name, specs, synchroniser):
    build = cosim.build(folder / name, synchroniser)
    return cosim.run(specs, folder / name, build, name=name, synchroniser_seed=1)


def main(folder, forced=True):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    parameters = corner_parameters(folder)
    unknown = reset_test(folder)

    listed = logic_cases.cases(parameters)
    specs = []
    for spec, rule, synchroniser in listed:
        spec = dict(spec, parameters=str(folder / f"parameters_{spec['corner']}.json"),
                    trace=str(folder / "traces" / f"{spec['name']}.csv"), forced_pulses=forced)
        specs.append((spec, rule, synchroniser))
    fixed = [spec for spec, _, synchroniser in specs if synchroniser == "fixed"]
    random = [spec for spec, _, synchroniser in specs if synchroniser == "random"]
    groups = [(f"fixed{index}", fixed[index::GROUPS], "fixed") for index in range(GROUPS)]
    groups.append(("random", random, "random"))
    for name, _, _ in groups:
        (folder / name).mkdir(exist_ok=True)

    results = {}
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            for found in pool.map(lambda group: simulate(folder, *group), groups):
                results.update({result["name"]: result for result in found})
    except RuntimeError as error:
        fail(str(error))

    failures = 0
    calibration = 0
    lines = []
    for spec, rule, _ in specs:
        result = results.get(spec["name"])
        if result is None:
            fail(f"no result for case {spec['name']}")
        rows = read_trace(result["trace"])
        passed, words = logic_cases.RULES[rule](spec, result, rows)
        if result["unknown_outputs"] and rule != "clean_relock":
            passed = False
            words += f", unknown outputs {result['unknown_outputs']}"
        if result["clk_div_edges_lost"] or result["clk_div_edges_repeated"]:
            words += (f"; against its divider count the model lost {result['clk_div_edges_lost']} clk_div edges "
                      f"and repeated {result['clk_div_edges_repeated']}")
        failures += not passed
        if spec["name"] == "reference_too_slow" and passed:
            calibration = 1
        lines.append(f"# {'PASS' if passed else 'FAIL'} {spec['name']}: {words} ({result['periods']} periods)")

    if not forced:
        print("# the detector as built: joniq_ctrl's forced FD pulses reach no pump")
    for line in lines:
        print(line)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"# {len(specs)} cases, {sum(result['periods'] for result in results.values())} reference periods, "
          f"{time.time() - start:.0f} s of wall time")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"calibration_failure_reported = {calibration}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    as_built = "--detector-as-built" in arguments
    arguments = [word for word in arguments if word != "--detector-as-built"]
    if len(arguments) > 1 or any(word.startswith("-") for word in arguments):
        fail("usage: logic.py [--detector-as-built] [FOLDER], FOLDER defaulting to $SIGNOFF_DIR")
    target = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not target:
        fail("no folder given and SIGNOFF_DIR is not set")
    main(target, forced=not as_built)
