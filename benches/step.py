#!/usr/bin/env python3
"""Step bench: the Liberty's entries at the middle load, at the fastest and the slowest slew, against the
characteriser's own decks at a twentieth of the shortest edge there."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ucan import cdl, characterise, library, liberty, logic, weak  # noqa: E402
import chain  # noqa: E402
import weak as weak_bench  # noqa: E402

BenchError = weak_bench.BenchError

# The middle load is where the characteriser's first step is longest against the edge, because the
# 50 ps bound shortens it at the larger loads
POINTS = ((0, 3), (6, 3))      # (slew, load) indices of the grid
REFERENCE_STEPS = 20           # the reference step, as a share of the shortest 20 to 80% time at the point
RELATIVE = 0.05                # the library's bound: 5% or 2 ps, whichever is looser
ABSOLUTE = 0.002               # ns
LIMIT = 1.0                    # the worst error over its bound
WORST_SHOWN = 6


@dataclass
class Entry:
    output: str
    pin: str
    when: str      # "" for the default arc
    sense: str     # positive_unate, negative_unate or non_unate
    kind: str      # cell_rise, cell_fall, rise_transition or fall_transition
    point: tuple   # (slew index, load index)
    value: float   # ns, the Liberty's

    @property
    def label(self):
        return (f"{self.pin} to {self.output} {self.kind}" + (f" when {self.when}" if self.when else " (default)")
                + f" at {characterise.SLEWS[self.point[0]]:g} ns, {characterise.LOADS[self.point[1]] * 1e3:g} fF")


@dataclass
class Judged:
    entry: Entry
    reference: float   # ns
    flagged: bool      # the characteriser's first step was longer than a tenth of the entry's edge

    @property
    def error(self):
        return self.entry.value - self.reference

    @property
    def bound(self):
        return max(RELATIVE * abs(self.reference), ABSOLUTE)

    @property
    def ratio(self):
        return abs(self.error) / self.bound


# LIBERTY

def read_library(path, corner_name):
    library_ = chain.read_library(path)
    if chain.corner_of(library_).name != corner_name:
        raise BenchError(f"{path}: not the Liberty of {corner_name}")
    return library_


def _same(values, expected):
    return len(values) == len(expected) and all(abs(a - b) <= 1e-9 * max(1.0, abs(b))
                                                for a, b in zip(values, expected))


def entries(library_, cell, points=POINTS):
    """Every entry of every table of the cell's timing groups at the points, with the edge that each
    entry's output makes there (ns)."""
    where = f"{library_.args[0] if library_.args else 'library'}, {cell.name}"
    try:
        cell_group = library_.one("cell", cell.name)
        found = []
        for output in cell.outputs:
            for group in cell_group.one("pin", output).find("timing"):
                pin = group.attributes.get("related_pin")
                sense = group.attributes.get("timing_sense")
                if pin not in cell.inputs or sense not in ("positive_unate", "negative_unate", "non_unate"):
                    raise BenchError(f"{where}: a timing group of {output} has related_pin {pin} and "
                                     f"timing_sense {sense}")
                when = group.attributes.get("when", "")
                tables = {}
                for kind in characterise.TABLES:
                    table = group.one(kind)
                    if not (_same(table.index(1), characterise.SLEWS) and _same(table.index(2), characterise.LOADS)):
                        raise BenchError(f"{where}: {pin} to {output} {kind} is not on the characteriser's grid")
                    tables[kind] = table.values()
                    if [len(row) for row in tables[kind]] != [len(characterise.LOADS)] * len(characterise.SLEWS):
                        raise BenchError(f"{where}: {pin} to {output} {kind} is not a 7 by 7 table")
                for point in points:
                    i, j = point
                    for kind in characterise.TABLES:
                        edge = tables["rise_transition" if "rise" in kind else "fall_transition"][i][j]
                        found.append((Entry(output, pin, when, sense, kind, point, tables[kind][i][j]), edge))
    except liberty.LibertyError as error:
        raise BenchError(f"{where}: {error}") from None
    if not found:
        raise BenchError(f"{where}: no timing groups")
    return found


def reference_steps(found, points=POINTS):
    """A twentieth of the shortest 20 to 80% time in any of the cell's tables at each point (ns)."""
    steps = {}
    for point in points:
        edges = [edge for entry, edge in found if entry.point == point]
        if not edges or min(edges) <= 0:
            raise BenchError(f"no positive 20 to 80% time at point {point}")
        steps[point] = min(edges) / REFERENCE_STEPS
    return steps


# SIDE STATES

def covered(entry, runs, alike):
    """The simulated runs whose class holds a side state of the entry's when and that move its output
    in its sense."""
    try:
        tree = logic.parse(entry.when) if entry.when else None
    except logic.LogicError as error:
        raise BenchError(f"{entry.label}: when does not parse ({error})") from None
    chosen = []
    for run in runs:
        sense = run.sense(entry.output)
        if run.pin != entry.pin or sense is None:
            continue
        if entry.sense != "non_unate" and f"{sense}_unate" != entry.sense:
            continue
        try:
            if tree is not None and not any(logic.evaluate(tree, dict(member.side)) for member in alike[run]):
                continue
        except logic.LogicError as error:
            raise BenchError(f"{entry.label}: {error}") from None
        chosen.append(run)
    if not chosen:
        raise BenchError(f"{entry.label}: no side state of the cell meets it")
    return chosen


def judge_entries(found, measured, runs, alike, first_steps):
    """Each entry against the largest reference over the runs that its group covers.

    measured maps (run, point) to the characteriser's figures; first_steps maps a point to the
    characteriser's first step there (ns).
    """
    judged = []
    for entry, edge in found:
        values = []
        for run in covered(entry, runs, alike):
            figures = measured.get((run, entry.point))
            if figures is None or entry.output not in figures["outputs"]:
                raise BenchError(f"{entry.label}: no reference for {run.label}")
            values.append(figures["outputs"][entry.output][entry.kind] * 1e9)
        judged.append(Judged(entry, max(values), first_steps[entry.point] > edge / characterise.STEPS))
    return judged


def worst(judged):
    """The judged entry of the largest error over its bound; the first of equals wins."""
    if not judged:
        raise BenchError("no entry to judge")
    return max(judged, key=lambda item: item.ratio)


def judge(ratio, limit=LIMIT):
    return "pass" if ratio <= limit else "fail"


# SIMULATION

def measure(cell, corner, netlist, model_lines, runs, weak_nodes, steps, work, jobs, pdk_root):
    """The characteriser's figures of every run at every point of steps, each at its reference step,
    with the characteriser's retries of an unsettled point: {(run, point): figures}."""
    pool = characterise.Pool(work, jobs, pdk_root)
    results = {cell.name: characterise.CellResult(cell, list(runs), weak_nodes)}
    characterise.simulate(pool, results, corner, {cell.name: netlist}, "reference",
                          [(cell.name, run, sorted(steps), 0, steps) for run in runs], models=model_lines)
    measured = {(run, point): figures for run, points in results[cell.name].points.items()
                for point, figures in points.items()}
    return measured, pool


# REPORT

def report(judged, steps, first_steps):
    slowest = worst(judged)
    figures = {"step_error": slowest.ratio, "step_error_pct": 100 * abs(slowest.error) / abs(slowest.reference)}
    notes = []
    for point, step in sorted(steps.items()):
        count = sum(1 for item in judged if item.entry.point == point)
        flagged = sum(1 for item in judged if item.entry.point == point and item.flagged)
        notes.append(f"point {point}: {count} entries, {flagged} of them with the characteriser's first step "
                     f"({first_steps[point] * 1e3:.1f} ps) longer than a tenth of their edge; reference step "
                     f"{step * 1e3:.2f} ps")
    ranked = sorted(judged, key=lambda item: item.ratio, reverse=True)
    for item in ranked[:WORST_SHOWN]:
        notes.append(f"{item.entry.label}: Liberty {item.entry.value * 1e3:.2f} ps, reference "
                     f"{item.reference * 1e3:.2f} ps, {100 * item.error / item.reference:+.2f}% "
                     f"({item.error * 1e3:+.2f} ps, bound {item.bound * 1e3:.2f} ps)")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cdl", help="default cells/CELL/CELL.cdl")
    parser.add_argument("--corner", help="a corner of signoff/ucan.limits.toml, where signoff sets none")
    parser.add_argument("--limits", default="signoff/ucan.limits.toml")
    parser.add_argument("--netlist", help="the cell's extracted SPICE; default $SIGNOFF_NETLIST")
    parser.add_argument("--liberty", help="default lib/ucan_CORNER.lib")
    parser.add_argument("--work", help="default: $SIGNOFF_DIR, else build/step/CELL/CORNER")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--require", action="store_true", help=f"exit 1 where step_error is above {LIMIT:g}")
    arguments = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        schematic = Path(arguments.cdl or f"cells/{arguments.cell}/{arguments.cell}.cdl")
        cell = library.load(arguments.cell, schematic)
        model_lines, vdd, corner_name = characterise.bench_models(arguments.corner, arguments.limits)
        corner = characterise.read_corner(arguments.limits, corner_name)
        if abs(corner.vdd - vdd) > 1e-6:
            raise BenchError(f"corner {corner_name} of {arguments.limits} is not at {vdd:g} V")
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not Path(netlist).is_file():
            raise BenchError(f"no netlist ({netlist or 'give --netlist or run under signoff'})")
        library_ = read_library(arguments.liberty or f"lib/ucan_{corner_name}.lib", corner_name)

        found = entries(library_, cell)
        steps = reference_steps(found)
        first_steps = {point: characterise.timing(characterise.SLEWS[point[0]], characterise.LOADS[point[1]], vdd)[2]
                       for point in steps}
        subckt = cdl.read(schematic, cell.name)
        alike = characterise.classes(subckt, characterise.runs(cell))
        runs = list(alike)
        needed = list(dict.fromkeys(run for entry, _ in found for run in covered(entry, runs, alike)))
        weak_nodes = tuple(sorted(node.lower() for node in weak.find(subckt).weak))
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or f"build/step/{cell.name}/{corner_name}")
        measured, pool = measure(cell, corner, Path(netlist).resolve(), model_lines, needed, weak_nodes, steps, work,
                                 max(1, arguments.jobs), pdk_root)
        judged = judge_entries(found, measured, runs, alike, first_steps)
        figures, notes = report(judged, steps, first_steps)
    except (BenchError, cdl.CdlError, library.LibraryError, liberty.LibertyError, weak.WeakError,
            characterise.CharacteriseError) as error:
        print(f"step bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for note in notes:
        print(f"* {note}")
    print(f"* {len(needed)} side-state classes, {pool.transients.get(cell.name, 0)} transients, "
          f"{pool.seconds.get(cell.name, 0.0):.1f} s of ngspice")
    if arguments.require and judge(figures["step_error"]) == "fail":
        print(f"step bench: {cell.name}'s step error is {figures['step_error']:.3f} of its bound at {corner_name}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
