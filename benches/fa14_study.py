#!/usr/bin/env python3
"""Circuit study of ucan_fa14_1: the weak, compare, history and glitch benches on each candidate's schematic
at every corner, as one table."""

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
sys.path.insert(0, str(ROOT / "benches"))

import compare  # noqa: E402
import weak as weak_bench  # noqa: E402
from ucan import cdl, characterise, library, logic, ngspice  # noqa: E402

CELL = "ucan_fa14_1"
MARGIN = 10.0        # % of VDD, the specification's weak margin
OUTPUT_ERROR = 10.0  # % of VDD from the right rail
FULL_SWING = 90.0    # % of VDD towards the other rail, a full-swing glitch
GLITCH_STEP = 5.0    # ns from one change of the glitch walk to the next
HISTORY_CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C"]
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


class StudyError(Exception):
    pass


def corners():
    data = tomllib.loads((ROOT / "signoff" / "ucan.limits.toml").read_text())
    return [entry["name"] for entry in data["corner"]]


def size(path):
    subckt = cdl.read(path, CELL)
    devices = subckt.devices.values()
    return len(devices), sum(device.w * device.m for device in devices)


def kit_schematics(folder, kit_cells):
    """Each kit cell's schematic subcircuit from the kit's SPICE, one file each, as the compare bench
    reads extracted ones."""
    text = (Path(os.environ["PDK_ROOT"]) / weak_bench.STDCELLS).read_text()
    folder.mkdir(parents=True, exist_ok=True)
    for kit_cell in kit_cells:
        match = re.search(rf"^\.subckt {kit_cell}\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise StudyError(f"no subcircuit {kit_cell} in the kit's SPICE")
        (folder / f"{kit_cell}.spice").write_text(f"* {kit_cell}, the kit's schematic\n{match.group(0)}\n")
    return folder


def figures_of(text, names, where):
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)} in {text!r}")
    return found


def bench(command, where):
    result = subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{where}: {result.stderr.strip() or result.stdout.strip()}")
    return result.stdout


# WEAK BENCH

def weak_run(candidate, corner, period, work):
    folder = work / candidate.stem / corner / "weak"
    where = f"{candidate.stem} weak at {corner}"
    text = bench([str(ROOT / "benches" / "weak.py"), "--cell", CELL, "--cdl", str(candidate), "--corner", corner,
                  "--period", str(period), "--work", str(folder)], where)
    figures = figures_of(text, ["weak_margin", "weak_output_error", "weak_settle_ns"], where)
    figures["passed"] = figures["weak_margin"] >= MARGIN and figures["weak_output_error"] <= OUTPUT_ERROR
    return figures


def schematic(candidate, work):
    """The candidate's CDL as SPICE, whose X cards reach the kit's MOS subcircuits."""
    folder = work / candidate.stem
    folder.mkdir(parents=True, exist_ok=True)
    return weak_bench.cdl_as_spice(candidate, folder / f"{CELL}.spice")


# COMPARE BENCH ON SCHEMATICS

def delays_of(cell, includes, subckt, corner, folder, kit_folder):
    model_lines, vdd, _ = characterise.bench_models(corner)
    driver_ports = cdl.subckt_ports(kit_folder / f"{compare.DRIVER}.spice", compare.DRIVER)
    try:
        delays, charge, leakage = compare.measure_side(f"{cell.name} {subckt} at {corner}", model_lines, includes,
                                                       cell, subckt, driver_ports, vdd, folder, 2)
    except compare.BenchError as error:
        raise StudyError(f"{subckt} at {corner}: {error}") from None
    return {output: compare.worst(found) for output, found in delays.items()}, charge


def composition_files(cell, corner, work, kit_folder):
    parts = compare.COMPOSITIONS[CELL]
    kit_cells = sorted({kit_cell for kit_cell, _ in parts} | {compare.DRIVER})
    kit_ports = {kit_cell: cdl.subckt_ports(kit_folder / f"{kit_cell}.spice", kit_cell) for kit_cell in kit_cells}
    name, text = compare.composition_subckt(cell, parts, kit_ports)
    folder = work / "composition" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "composition.spice").write_text(f"* kit composition of {CELL}, schematics\n{text}\n")
    return name, [(kit_folder / f"{kit_cell}.spice").resolve() for kit_cell in kit_cells] + \
        [(folder / "composition.spice").resolve()], folder


# GLITCHES

def glitch_deck(title, model_lines, includes, cell, subckt, driver_ports, vdd):
    """The closed walk of every one-input change, the maximum and minimum of each output within each step."""
    states = logic.walk(len(cell.inputs))
    fixture = compare.Fixture(0, cell, subckt, driver_ports)
    waves = compare.walk_waves(cell, states, vdd, GLITCH_STEP)
    stop = compare.START + (len(states) - 1) * GLITCH_STEP
    control = []
    for number in range(1, len(states)):
        begin = compare.START + (number - 1) * GLITCH_STEP
        end = begin + GLITCH_STEP - compare.EDGE
        for output in cell.outputs:
            net = fixture.net(output)
            control += [f"meas tran high{number}_{output} max v({net}) from={begin:.4f}n to={end:.4f}n",
                        f"meas tran low{number}_{output} min v({net}) from={begin:.4f}n to={end:.4f}n",
                        f"meas tran end{number}_{output} find v({net}) at={end:.4f}n"]
    deck = compare.header(title, model_lines, includes, vdd) + fixture.lines(vdd, waves) + [
        ".control", f"tran 1p {stop}n 0 {compare.ARC_STEP}", *control, ".endc", ".end", ""]
    return "\n".join(deck), states


def glitches(values, states, cell, vdd, where):
    """output: (depth in % of VDD, the change) of the deepest excursion towards the other rail of an output
    whose level the change leaves alone."""
    deepest = {output: (0.0, "none") for output in cell.outputs}
    for number in range(1, len(states)):
        before = dict(zip(cell.inputs, states[number - 1]))
        after = dict(zip(cell.inputs, states[number]))
        moved = [pin for pin in cell.inputs if before[pin] != after[pin]][0]
        change = f"{moved} {'rise' if after[moved] else 'fall'} ({logic.when(after)})"
        for output in cell.outputs:
            place = f"{where}, {output} on {change}"
            level = cell.value(output, after)
            end = compare.need(values, f"end{number}_{output}", place)
            if abs(end - vdd * level) > compare.SETTLED * vdd:
                raise StudyError(f"{place}: {end:.3f} V at the end of the step, where the function gives {level}")
            if cell.value(output, before) != level:
                continue
            if level:
                depth = (vdd - compare.need(values, f"low{number}_{output}", place)) / vdd * 100
            else:
                depth = compare.need(values, f"high{number}_{output}", place) / vdd * 100
            if depth > deepest[output][0]:
                deepest[output] = (depth, change)
    return deepest


def glitch_run(cell, subckt, includes, corner, folder, kit_folder):
    model_lines, vdd, _ = characterise.bench_models(corner)
    driver_ports = cdl.subckt_ports(kit_folder / f"{compare.DRIVER}.spice", compare.DRIVER)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(characterise.spiceinit(os.environ["PDK_ROOT"]))
    text, states = glitch_deck(f"{subckt} glitches at {corner}", model_lines, includes, cell, subckt, driver_ports,
                               vdd)
    (folder / "glitch.sp").write_text(text)
    try:
        values = compare.measurements(ngspice.run(folder, "glitch.sp"))
        return glitches(values, states, cell, vdd, f"{subckt} at {corner}")
    except (ngspice.NgspiceError, compare.BenchError) as error:
        raise StudyError(str(error)) from None


def swing(depth):
    return "full" if depth >= FULL_SWING else "part"


# HISTORY BENCH

def history_run(candidate, netlist, corner, work):
    folder = work / candidate.stem / corner / "history"
    where = f"{candidate.stem} history at {corner}"
    text = bench([str(ROOT / "benches" / "history.py"), "--cell", CELL, "--cdl", str(candidate), "--netlist",
                  str(netlist), "--corner", corner, "--work", str(folder), "--jobs", "1"], where)
    return figures_of(text, ["spread_pct"], where)["spread_pct"]


# STUDY

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="+", type=Path)
    parser.add_argument("--period", type=float, default=3.45, help="ns from each pin edge to the weak bench's sample")
    parser.add_argument("--work", type=Path, default=Path("build/study/fa14"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--corners", nargs="*", help="default: every corner of signoff/ucan.limits.toml")
    arguments = parser.parse_args(argv)

    names = arguments.corners or corners()
    work = arguments.work.resolve()
    kit_folder = kit_schematics(work / "kit", sorted({part for part, _ in compare.COMPOSITIONS[CELL]} |
                                                    {compare.DRIVER}))
    cells = {candidate: library.load(CELL, candidate) for candidate in arguments.candidates}
    netlists = {candidate: schematic(candidate, work).resolve() for candidate in arguments.candidates}
    driver = (kit_folder / f"{compare.DRIVER}.spice").resolve()
    first = cells[arguments.candidates[0]]

    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs // 2)) as pool:
        for corner in names:
            name, includes, folder = composition_files(first, corner, work, kit_folder)
            tasks["composition", corner, "delay"] = pool.submit(delays_of, first, includes, name, corner,
                                                               folder / "delay", kit_folder)
            tasks["composition", corner, "glitch"] = pool.submit(glitch_run, first, name, includes, corner,
                                                                folder / "glitch", kit_folder)
        for candidate in arguments.candidates:
            includes = [netlists[candidate], driver]
            for corner in names:
                folder = work / candidate.stem / corner
                tasks[candidate, corner, "weak"] = pool.submit(weak_run, candidate, corner, arguments.period, work)
                tasks[candidate, corner, "delay"] = pool.submit(delays_of, cells[candidate], includes, CELL,
                                                               corner, folder / "delay", kit_folder)
                tasks[candidate, corner, "glitch"] = pool.submit(glitch_run, cells[candidate], CELL, includes,
                                                                corner, folder / "glitch", kit_folder)
                if corner in HISTORY_CORNERS:
                    tasks[candidate, corner, "history"] = pool.submit(history_run, candidate, netlists[candidate],
                                                                     corner, work)
        try:
            results = {key: future.result() for key, future in tasks.items()}
        except (StudyError, cdl.CdlError, library.LibraryError, characterise.CharacteriseError) as error:
            print(f"study: {error}", file=sys.stderr)
            return 1

    print(f"Weak bench sampled {arguments.period:g} ns after each pin edge; pass = margin >= {MARGIN:g}% and "
          f"outputs within {OUTPUT_ERROR:g}% of VDD. Delay ratios are worst delays over the kit composition's, "
          f"both schematics. Glitch: the deepest swing of an output that the change leaves alone, % of VDD.")
    print()
    for candidate in arguments.candidates:
        count, width = size(candidate)
        print(f"## {candidate.stem}: {count} devices, {width:.2f} um")
        print("| corner | weak | margin % | settle ns | S ratio | CO ratio | charge ratio | history % | "
              "S glitch % | CO glitch % |")
        print("|---" * 10 + "|")
        for corner in names:
            weak = results[candidate, corner, "weak"]
            delays, charge = results[candidate, corner, "delay"]
            kit_delays, kit_charge = results["composition", corner, "delay"]
            glitch = results[candidate, corner, "glitch"]
            history = results.get((candidate, corner, "history"))
            print(f"| {corner} | {'pass' if weak['passed'] else 'FAIL'} | {weak['weak_margin']:.1f} | "
                  f"{weak['weak_settle_ns']:.2f} | "
                  f"{delays['S'][1] / kit_delays['S'][1]:.3f} | {delays['CO'][1] / kit_delays['CO'][1]:.3f} | "
                  f"{charge / kit_charge:.3f} | {'' if history is None else f'{history:.2f}'} | "
                  f"{glitch['S'][0]:.0f} {swing(glitch['S'][0])} | {glitch['CO'][0]:.0f} {swing(glitch['CO'][0])} |")
        print()
    print("## worst arcs and glitches")
    for corner in names:
        kit_delays, _ = results["composition", corner, "delay"]
        glitch = results["composition", corner, "glitch"]
        print(f"composition {corner}: " + ", ".join(
            f"{output} {label} {delay * 1e12:.1f} ps, glitch {glitch[output][0]:.0f}% on {glitch[output][1]}"
            for output, (label, delay) in kit_delays.items()))
    for candidate in arguments.candidates:
        for corner in names:
            delays, _ = results[candidate, corner, "delay"]
            glitch = results[candidate, corner, "glitch"]
            print(f"{candidate.stem} {corner}: " + ", ".join(
                f"{output} {label} {delay * 1e12:.1f} ps, glitch {glitch[output][0]:.0f}% on {glitch[output][1]}"
                for output, (label, delay) in delays.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
