#!/usr/bin/env python3
"""Keeper study of ucan_fa14_1: the weak bench on every candidate at every corner, as one table."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ucan import cdl  # noqa: E402

MARGIN = 10.0        # % of VDD, the specification's weak margin
OUTPUT_ERROR = 10.0  # % of VDD from the right rail
FIGURE = re.compile(r"^(weak_\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def corners():
    data = tomllib.loads((ROOT / "signoff" / "ucan.limits.toml").read_text())
    return [entry["name"] for entry in data["corner"]]


def size(path):
    subckt = cdl.read(path, "ucan_fa14_1")
    devices = subckt.devices.values()
    return len(devices), sum(device.w * device.m for device in devices)


def one(candidate, corner, period, work):
    folder = Path(work) / candidate.stem / corner
    command = [sys.executable, str(ROOT / "benches" / "weak.py"), "--cell", "ucan_fa14_1", "--cdl", str(candidate),
               "--corner", corner, "--period", str(period), "--work", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{candidate.stem} at {corner}: {result.stderr.strip()}")
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    if set(figures) != {"weak_margin", "weak_output_error", "weak_settle_ns"}:
        raise RuntimeError(f"{candidate.stem} at {corner}: figures missing from {result.stdout!r}")
    where = re.search(r"^\* smallest margin: (.*)$", result.stdout, re.MULTILINE)
    figures["where"] = where.group(1) if where else ""
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="+", type=Path)
    parser.add_argument("--period", type=float, default=10.0, help="ns from each pin edge to the sample")
    parser.add_argument("--work", default="build/study/fa14")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    names = corners()
    tasks = [(candidate, corner) for candidate in arguments.candidates for corner in names]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as executor:
        futures = {task: executor.submit(one, *task, arguments.period, arguments.work) for task in tasks}
        try:
            results = {task: future.result() for task, future in futures.items()}
        except RuntimeError as error:
            print(f"study: {error}", file=sys.stderr)
            return 1

    print(f"Sample {arguments.period:g} ns after each pin edge; pass = margin >= {MARGIN:g}% "
          f"and outputs within {OUTPUT_ERROR:g}% of VDD.")
    print()
    print("| candidate | devices | width um | " + " | ".join(names) +
          " | settle ns, slow_1p08V_m40C | smallest margin |")
    print("|---" * (len(names) + 5) + "|")
    for candidate in arguments.candidates:
        count, width = size(candidate)
        cells = []
        for corner in names:
            figures = results[(candidate, corner)]
            passed = figures["weak_margin"] >= MARGIN and figures["weak_output_error"] <= OUTPUT_ERROR
            cells.append(f"{'pass' if passed else 'FAIL'} {figures['weak_margin']:.1f}")
        smallest = min(names, key=lambda corner: results[(candidate, corner)]["weak_margin"])
        worst = results[(candidate, smallest)]
        print(f"| {candidate.stem} | {count} | {width:.2f} | " + " | ".join(cells) +
              f" | {results[(candidate, 'slow_1p08V_m40C')]['weak_settle_ns']:.2f} | "
              f"{worst['weak_margin']:.1f} at {smallest}: {worst['where']} |")
    print()
    for candidate in arguments.candidates:
        for corner in names:
            figures = results[(candidate, corner)]
            print(f"{candidate.stem} {corner}: margin {figures['weak_margin']:.2f}, output error "
                  f"{figures['weak_output_error']:.2f}, settle {figures['weak_settle_ns']:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
