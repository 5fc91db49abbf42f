#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POWER = ROOT / "rtl" / "power"
LIBERTY_NAME = "sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST = "joniq_ctrl_netlist.v"
VCD = "activity.vcd"


class PowerError(Exception):
    pass


def run(command, work, log_name, environment=None):
    """Runs one step in the work folder with its output in a log; a non-zero exit is an error."""
    log = work / log_name
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    if result.returncode != 0:
        raise PowerError(f"{command[0]} exited with {result.returncode}, see {log}:\n{text[-2000:]}")
    return text


def link(target, name, work):
    if not target.exists():
        raise PowerError(f"missing {target}")
    path = work / name
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(target)


# STEPS

def synthesise(work, liberty):
    link(ROOT / "rtl", "rtl", work)
    link(liberty, LIBERTY_NAME, work)
    for name in (NETLIST, "synth_stat.txt"):
        (work / name).unlink(missing_ok=True)

    # abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    run(["yosys", "-q", "-l", "yosys.log", "-s", str(POWER / "synth.ys")], work, "yosys.out", environment)
    if not (work / NETLIST).exists():
        raise PowerError("Yosys wrote no netlist")

    stat = (work / "synth_stat.txt").read_text()
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", stat, re.M)
    area = re.search(r"Chip area for module '\\joniq_ctrl': ([0-9.]+)", stat)
    flops = sum(int(count) for count in re.findall(r"^\s*(\d+)\s+\S+\s+sky130_fd_sc_hd__df\w+\s*$", stat, re.M))
    if not cells or not area or flops == 0:
        raise PowerError("no cell count, area or flip-flops in synth_stat.txt")
    return int(cells.group(1)), flops, float(area.group(1))


def simulate(work, pdk_root):
    models = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", work / NETLIST, POWER / "activity_tb.sv"]
    for source in sources:
        if not source.exists():
            raise PowerError(f"missing {source}")
    (work / VCD).unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "joniq_ctrl_activity_tb",
         "-o", "activity.vvp"] + [str(source) for source in sources], work, "iverilog.log")
    text = run(["vvp", "-n", "activity.vvp"], work, "vvp.log")
    lock = re.search(r"lock after (\d+) periods", text)
    window = re.search(r"vcd window (\d+) periods in lock", text)
    if not lock or not window or not (work / VCD).exists():
        raise PowerError(f"the activity testbench did not hold lock over its window:\n{text[-2000:]}")
    return int(lock.group(1)), int(window.group(1))


def report(work):
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(POWER / "power.tcl")], work, "sta.log")
    annotated = re.search(r"Annotated (\d+) pin activities", text)
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError("OpenSTA annotated no activity from the VCD")
    if not total:
        raise PowerError("no Total line in report_power")
    try:
        watts = float(total.group(4))
    except ValueError:
        raise PowerError(f"unreadable Total line: {total.group(0)}")
    if watts <= 0.0:
        raise PowerError(f"total power {watts} W")
    return watts * 1e3, int(annotated.group(1))


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else "build/logic_power").resolve() / "joniq_ctrl"
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    liberty = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY_NAME

    try:
        cells, flops, area = synthesise(work, liberty)
        lock_periods, window_periods = simulate(work, pdk_root)
        power_mw, pins = report(work)
    except (PowerError, OSError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    print(f"logic_cells = {cells}")
    print(f"logic_flip_flops = {flops}")
    print(f"logic_area_um2 = {area:.1f}")
    print(f"lock_periods = {lock_periods}")
    print(f"window_periods = {window_periods}")
    print(f"annotated_pins = {pins}")
    print(f"logic_power_mw = {power_mw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
