#!/usr/bin/env python3
"""Every grid point of one run of the characteriser, with its reruns, against the same decks at a fine fixed step."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucan import cdl, characterise, library, weak  # noqa: E402

FINE_STEP = 0.0005   # ns
RELATIVE = 0.05      # signoff's arcs bound: 5% or 2 ps, whichever is looser
ABSOLUTE = 2e-12     # s


class AccuracyError(Exception):
    pass


def compare(rule, fine, tables=characterise.TABLES):
    """Worst error of each output's table: {(output, table): (share, seconds, point, rule value, fine value)}.

    rule and fine map each grid point to the characteriser's figures at that point. A point or table
    missing on either side is an error, not a gap.
    """
    if set(rule) != set(fine):
        missing = sorted(set(rule) ^ set(fine))
        raise AccuracyError(f"points measured on one side only: {missing}")
    if not rule:
        raise AccuracyError("no points to compare")
    worst = {}
    for point in sorted(rule):
        for output, values in fine[point]["outputs"].items():
            if output not in rule[point]["outputs"]:
                raise AccuracyError(f"no {output} at point {point} in the rule's run")
            for table in tables:
                if table not in values or table not in rule[point]["outputs"][output]:
                    raise AccuracyError(f"no {table} of {output} at point {point}")
                ours, reference = rule[point]["outputs"][output][table], values[table]
                seconds = abs(ours - reference)
                share = seconds / abs(reference)
                key = (output, table)
                if key not in worst or share > worst[key][0]:
                    worst[key] = (share, seconds, point, ours, reference)
    return worst


def within(share, seconds):
    return share <= RELATIVE or seconds <= ABSOLUTE


def measure(pool, cell, corner, netlist, run, weak_nodes, step, label):
    """Figures of every grid point at a fixed step (ns)."""
    tasks = []
    batches = characterise._batches(characterise.GRID)
    for number, batch in enumerate(batches):
        deck = characterise.transient_deck(cell, corner, netlist, run, batch, pool.pdk_root,
                                           weak_nodes=weak_nodes, step=step)
        tasks.append((f"{label}{number}", deck, label, 2 * len(batch)))
    found = {}
    for batch, (text, log) in zip(batches, pool.map(tasks)):
        points = characterise.read_points(text)
        for index in batch:
            if index not in points:
                raise AccuracyError(f"{label}: no measurements at point {index} (log {log})")
            try:
                found[index] = characterise.figures(run, points[index], corner.vdd, weak_nodes)
            except characterise.CharacteriseError as error:
                raise AccuracyError(f"{label}: point {index}: {error} (log {log})") from None
    return found


def characterised(pool, cell, corner, netlist, run, weak_nodes):
    """Figures of every grid point as the characteriser takes them: the screened points, then the rest at
    the steps that those predict, reruns at a shorter step included."""
    results = {cell.name: characterise.CellResult(cell, [run], weak_nodes)}
    netlists = {cell.name: netlist}
    characterise.simulate(pool, results, corner, netlists, "screen", [(cell.name, run, characterise.SCREEN_GRID, 0, {})])
    characterise.simulate(pool, results, corner, netlists, "grid", [characterise.rest_of_grid(results[cell.name], run,
                                                                                               corner.vdd)])
    return results[cell.name].points[run]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/accuracy.py", description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--run", required=True, help="the run's label, as the characteriser names it (B_01)")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--limits", default="signoff/ucan.limits.toml")
    parser.add_argument("--cdl", default="cells/{cell}/{cell}.cdl")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--work", default="build/accuracy/{cell}_{corner}")
    parser.add_argument("--fine-step", type=float, default=FINE_STEP, help="ns")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root or not (Path(pdk_root) / characterise.MODELS).is_file():
            raise AccuracyError(f"no ihp-sg13g2 models under PDK_ROOT ({pdk_root or 'unset'})")
        corner = characterise.read_corner(arguments.limits, arguments.corner)
        schematic = Path(arguments.cdl.format(cell=arguments.cell))
        cell = library.load(arguments.cell, schematic)
        netlist = Path(arguments.netlist.format(cell=arguments.cell)).resolve()
        if not netlist.is_file():
            raise AccuracyError(f"{netlist}: no extracted netlist")
        chosen = [run for run in characterise.runs(cell) if run.label == arguments.run]
        if not chosen:
            raise AccuracyError(f"{arguments.cell} has no run {arguments.run}")
        run = chosen[0]
        weak_nodes = tuple(sorted(node.lower() for node in weak.find(cdl.read(schematic, cell.name)).weak))
        pool = characterise.Pool(arguments.work.format(cell=cell.name, corner=corner.name),
                                 max(1, arguments.jobs), pdk_root)
        rule = characterised(pool, cell, corner, netlist, run, weak_nodes)
        fine = measure(pool, cell, corner, netlist, run, weak_nodes, arguments.fine_step, "fine")
        worst = compare(rule, fine)
    except (AccuracyError, characterise.CharacteriseError, library.LibraryError, cdl.CdlError,
            weak.WeakError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1

    print(f"{cell.name} {run.label} at {corner.name}: {len(rule)} points, the step rule against "
          f"{arguments.fine_step * 1000:g} ps")
    print(f"{'output':8} {'table':16} {'worst %':>8} {'ps':>7} {'point':>7} {'rule ps':>9} {'fine ps':>9}")
    failed = 0
    for (output, table), (share, seconds, point, ours, reference) in sorted(worst.items()):
        mark = "" if within(share, seconds) else "  past 5% and 2 ps"
        failed += bool(mark)
        print(f"{output:8} {table:16} {share * 100:8.2f} {seconds * 1e12:7.2f} {str(point):>7} "
              f"{ours * 1e12:9.2f} {reference * 1e12:9.2f}{mark}")
    print(f"ngspice seconds: rule {pool.seconds.get(cell.name, 0.0):.1f}, fine {pool.seconds.get('fine', 0.0):.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
