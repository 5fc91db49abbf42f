#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import ring  # noqa: E402
import ring_codes  # noqa: E402
from joniq import slots  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FAILURE = re.compile(r"\berror\b|\bfail|singular matrix|timestep too small|aborted", re.I)


class BenchError(RuntimeError):
    pass


# CODES

def ring_targets(words):
    """Prefix and target of each ring, from words such as a=600."""
    targets = []
    for word in words:
        prefix, _, target = word.partition("=")
        if not re.fullmatch(r"[a-z]\w*", prefix) or not target.isdigit():
            raise BenchError(f"a ring is given as prefix=target_mhz, got {word!r}")
        targets.append((prefix, int(target)))
    if not targets or len({prefix for prefix, _ in targets}) != len(targets):
        raise BenchError("every ring needs its own prefix")
    return targets


def code_parameters(prefix, code):
    """A .param line with the ring's range and band bits and its vctrl, named prefix_r1 to prefix_vctrl."""
    range_code, band, vctrl = code
    bits = [f"{prefix}_r{bit}={(range_code >> bit) & 1}" for bit in (1, 0)]
    bits += [f"{prefix}_b{bit}={(band >> bit) & 1}" for bit in (4, 3, 2, 1, 0)]
    return ".param " + " ".join(bits) + f" {prefix}_vctrl={vctrl}"


def table_parameters(corner, temp_c, targets, table=ring_codes.TABLE):
    """Parameter lines for every ring at the corner and temperature; a missing row raises MissingCode."""
    return [code_parameters(prefix, ring_codes.codes(corner, target, temp_c, table)) for prefix, target in targets]


# DECK

def deck(body, header, netlist, kit, parameters):
    """The body's title line, signoff's header and cells, the kit cells, the codes, then the body."""
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the deck body must begin with its title line")
    rest = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", kit.rstrip("\n"), *parameters,
                      rest]) + "\n"


def figures(log):
    """Every name = number line that the deck printed, in order; a figure that is not a number raises."""
    printed = [(match.group(1), match.group(2)) for match in map(FIGURE.match, log.splitlines()) if match]
    for name, value in printed:
        if not NUMBER.fullmatch(value):
            raise BenchError(f"{name} = {value} is not a number")
    return printed


def failures(log):
    """Lines that void a run. ngspice echoes the title as Circuit: ..., and ring_iq's title holds "error"."""
    return [line.strip() for line in log.splitlines() if FAILURE.search(line) and not line.startswith("Circuit:")]


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log, slots.slot():
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = failures(log)
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed ({result.returncode}) in {folder / name}.log: " + "; ".join(bad[:3]))
    printed = figures(log)
    if not printed:
        raise BenchError(f"no figure in {folder / name}.log")
    return printed


def main():
    parser = argparse.ArgumentParser(description="A ring deck at the code table's codes for its corner and "
                                                 "temperature, as a signoff command bench.")
    parser.add_argument("body", type=Path)
    parser.add_argument("rings", nargs="+", help="prefix=target_mhz, e.g. a=600 b=800")
    parser.add_argument("--own-temperature", action="store_true",
                        help="take the codes of the corner's own temperature wherever the run is")
    args = parser.parse_args()
    name = args.body.stem
    try:
        names = ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [variable for variable in names if not os.environ.get(variable)]
        if missing:
            raise BenchError("missing environment " + " ".join(missing))
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
        temp_c = ring_codes.own_temperature(corner) if args.own_temperature else float(os.environ["SIGNOFF_TEMP"])
        parameters = table_parameters(corner, temp_c, ring_targets(args.rings))
        text = deck(args.body.read_text(), header, netlist, ring.kit_cells(netlist), parameters)
        printed = simulate(work, name, text)
    except (BenchError, ring.BenchError, ring_codes.MissingCode, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in printed:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
