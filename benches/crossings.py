#!/usr/bin/env python3
import argparse
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"

# POINTS
# name: corner of benches/crossings.toml and the conditions set on it
POINTS = {
    "slow_cold": ("slow", ["temp=-40"]),
    "slow_cold_high_supply": ("slow", ["temp=-40", "vdd=1.89"]),
    "fast_hot_low_supply": ("fast", ["temp=100", "vdd=1.71"]),
    "slow_low_passives": ("slow_low_passives", []),
    "fast_high_passives": ("fast_high_passives", []),
}

# BENCHES
# name: bench and its own options; ring_start runs matched and with 30 mismatch samples
BENCHES = {
    "bias_settle": ("bias_settle", []),
    "bias_noise": ("bias_noise", []),
    "ring": ("ring", []),
    "ring_iq": ("ring_iq", ["--samples", "0"]),
    "ring_start": ("ring_start", []),
    "ring_start_mismatch": ("ring_start", ["--samples", "30"]),
    "injector": ("injector", []),
    "pump": ("pump", []),
    "comparators": ("comparators", []),
    "vctrl_flags": ("vctrl_flags", []),
    "fd_sequence": ("fd_sequence", []),
    "prescaler": ("prescaler", []),
    "out_buffer": ("out_buffer", []),
}


def command(point, bench, folder):
    corner, conditions = POINTS[point]
    name, options = BENCHES[bench]
    words = ["signoff", "sim", CONFIG, name, "--corner", corner, "--out", str(folder), *options]
    for condition in conditions:
        words += ["--at", condition]
    return words


def run(point, bench, out):
    folder = out / point / bench
    words = command(point, bench, folder)
    started = time.monotonic()
    with open(out / point / f"{bench}.txt", "w") as log:
        log.write("$ " + " ".join(words) + "\n")
        log.flush()
        result = subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return point, bench, result.returncode, time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("out", type=Path)
    parser.add_argument("--points", default=",".join(POINTS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--runs", type=int, default=3, help="signoff sim runs at once")
    arguments = parser.parse_args()
    points = arguments.points.split(",")
    benches = arguments.benches.split(",")
    unknown = [name for name in points if name not in POINTS] + [name for name in benches if name not in BENCHES]
    if unknown:
        print(f"crossings: unknown point or bench {', '.join(unknown)}", file=sys.stderr)
        return 2

    out = arguments.out.resolve()
    for point in points:
        (out / point).mkdir(parents=True, exist_ok=True)
    jobs = [(point, bench) for point in points for bench in benches]
    with ThreadPoolExecutor(max_workers=arguments.runs) as pool:
        results = list(pool.map(lambda job: run(*job, out), jobs))

    # Every run is listed with its exit status; signoff's own output is in POINT/BENCH.txt.
    failed = 0
    with open(out / "status.txt", "w") as status:
        for point, bench, code, seconds in results:
            line = f"{point} {bench}: exit {code}, {seconds:.0f} s"
            status.write(line + "\n")
            print(line)
            failed += code != 0
    print(f"crossings: {len(results) - failed} runs ended with exit 0, {failed} did not")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
