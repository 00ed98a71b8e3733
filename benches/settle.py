#!/usr/bin/env python3
"""Settle bench: every output that a one-input change leaves at its level, its last crossing of VDD/2 against the
Liberty's delay from the changing pin."""

import argparse
import concurrent.futures
import itertools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ucan import cdl, characterise, liberty, library  # noqa: E402
import chain  # noqa: E402
import compare  # noqa: E402
import history  # noqa: E402
import weak as weak_bench  # noqa: E402

BenchError = weak_bench.BenchError

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
# The kit ships no Liberty at slow_1p08V_m40C, so sg13g2_inv_1's pin capacitance there is read from
# slow_1p08V_125C, which has the same models and VDD
KIT_CORNERS = {"slow_1p08V_m40C": "slow_1p08V_125C"}
SETUPS = ("gate", "grid")
SLEW = characterise.SLEWS[0]   # ns, 20 to 80%, the grid set-up's input
LOAD = characterise.LOADS[0]   # pF, the grid set-up's load on every output
# Edges sit off the 1 ps step grid, as in the history bench
START = 0.1023                 # ns, the input edge
STEP = 0.001                   # ns, the largest step
DATA = "settle.txt"
LIMIT = 1.0                    # the slowest settle over the Liberty's delay


@dataclass
class Hold:
    change: tuple    # (start state, index of the changing input)
    output: str
    setup: str
    move: float      # % of VDD, the deepest from its rail
    settle: float    # ns from the pin's VDD/2 crossing to the output's last, 0 where it has none
    bound: float     # ns, the Liberty's largest delay from the pin to the output
    slew: float      # ns at the pin, as the library writes a slew
    load: float      # pF

    @property
    def ratio(self):
        return self.settle / self.bound


def hold_cases(cell):
    """(change, output) for every one-input change of every state and every output that it leaves alone."""
    cases = []
    for state in itertools.product((0, 1), repeat=len(cell.inputs)):
        for index in range(len(cell.inputs)):
            moved = history.following(cell, (state, index))
            cases += [((state, index), output) for output in cell.outputs if output not in moved]
    return cases


# LIBERTY

def read_library(path, corner_name):
    found = chain.read_library(path)
    if chain.corner_of(found).name != corner_name:
        raise BenchError(f"{path}: not the Liberty of {corner_name}")
    return found


def bound(library_, cell_name, pin, output, slew, load):
    """The largest cell_rise or cell_fall (ns) over every arc from PIN to OUTPUT, at SLEW (ns) and LOAD (pF)."""
    where = f"{library_.args[0]}, {cell_name}"
    largest = None
    for group in library_.one("cell", cell_name).one("pin", output).find("timing"):
        if pin not in group.attributes.get("related_pin", "").split():
            continue
        label = f"{output} from {pin}, when {group.attributes['when']}" if "when" in group.attributes else \
            f"{output} from {pin}, default arc"
        tables = [group.one(kind) for kind in ("cell_rise", "cell_fall") if group.find(kind)]
        if not tables:
            raise BenchError(f"{where}: the arc {label} has no delay table")
        for table in tables:
            chain.check_template(library_, table, where)
            value = chain.bilinear(table, slew, load, f"{where}, {label}", faster=True)
            largest = value if largest is None else max(largest, value)
    if largest is None:
        raise BenchError(f"{where}: no arc from {pin} to {output}")
    if largest <= 0:
        raise BenchError(f"{where}: the delay from {pin} to {output} is {largest:g} ns")
    return largest


def grid_ramp(thresholds, edge):
    """ns from 0 to 100% of a straight ramp whose slew, as the library writes it, is the grid's least."""
    span = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
    return SLEW * thresholds["slew_derate_from_library"] / span


# DECK

def deck(title, model_lines, includes, cell, driver_ports, vdd, thresholds, runs, stop):
    """One fixture for each (change, set-up) of RUNS, numbered by its place, all starting at the operating point
    of their start states; the pin and every output of each are written to DATA."""
    lines, saved = compare.header(title, model_lines, includes, vdd), []
    for number, ((state, index), setup) in enumerate(runs):
        fixture = compare.Fixture(number, cell, cell.name, driver_ports)
        pin, before, after = cell.inputs[index], vdd * state[index], vdd * (1 - state[index])
        if setup == "gate":
            # The stimulus is inverted, because every driver inverts
            waves = {other: f"dc {vdd - vdd * value:g}" for other, value in zip(cell.inputs, state)}
            waves[pin] = (f"pwl(0 {vdd - before:g} {START}n {vdd - before:g} "
                          f"{START + compare.EDGE:.4f}n {vdd - after:g})")
            lines += fixture.lines(vdd, waves, loads=1)
        else:
            ramp = grid_ramp(thresholds, "rise" if after else "fall")
            lines += [f"{fixture.supply()} {fixture.net('VDD')} 0 {vdd:g}",
                      f"xdut{number} {' '.join(fixture.net(port) for port in cell.ports)} {cell.name}"]
            lines += [f"vpin{number}_{other} {fixture.net(other)} 0 dc {vdd * value:g}"
                      for other, value in zip(cell.inputs, state) if other != pin]
            lines += [f"vpin{number}_{pin} {fixture.net(pin)} 0 pwl(0 {before:g} {START}n {before:g} "
                      f"{START + ramp:.6f}n {after:g})"]
            lines += [f"cload{number}_{output} {fixture.net(output)} 0 {LOAD:g}p" for output in cell.outputs]
        saved += [f"v({fixture.net(port)})" for port in [pin] + cell.outputs]
    lines += [".control", f"save {' '.join(saved)}", f"tran {STEP:g}n {stop:.4f}n 0 {STEP:g}n",
              f"wrdata {DATA} {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines), saved


# WAVEFORMS

def last_crossing(rows, column, after, level):
    """Time (s) of the last crossing of LEVEL after AFTER (s), or None."""
    found = None
    for previous, row in zip(rows, rows[1:]):
        if (previous[column] - level) * (row[column] - level) <= 0 and previous[column] != row[column]:
            time_ = previous[0] + (level - previous[column]) / (row[column] - previous[column]) * (row[0] - previous[0])
            if time_ > after:
                found = time_
    return found


def read_run(rows, column, cell, change, vdd, thresholds, where):
    """Pin slew (ns, as the library writes it), {output: (settle in ns, move in % of VDD)} and the outputs that
    lie off the new state's rail at the end."""
    state, index = change
    after = history.toggle(state, index)
    start = START * 1e-9
    pin_time = weak_bench.crossing(rows, column[0], start, vdd / 2)
    if pin_time is None:
        raise BenchError(f"{where}: the pin does not cross VDD/2")
    edge = "rise" if after[index] else "fall"
    levels = [thresholds[f"slew_{side}_threshold_pct_{edge}"] * vdd / 100 for side in ("lower", "upper")]
    low, high = (weak_bench.crossing(rows, column[0], start, level) for level in levels)
    if low is None or high is None:
        raise BenchError(f"{where}: the pin does not cross both slew thresholds")
    slew = abs(high - low) * 1e9 / thresholds["slew_derate_from_library"]

    found, late = {}, []
    for number, output in enumerate(cell.outputs, 1):
        rail = vdd * cell.value(output, dict(zip(cell.inputs, state)))
        voltage = weak_bench.value_at(rows, column[number], start / 2)
        if abs(voltage - rail) > history.SETTLED * vdd:
            raise BenchError(f"{where}: {output} at {voltage:.3f} V at the operating point, off its rail")
        last = last_crossing(rows, column[number], pin_time, vdd / 2)
        move = max(abs(row[column[number]] - rail) for row in rows) / vdd * 100
        found[output] = (0.0 if last is None else (last - pin_time) * 1e9, move)
        new_rail = vdd * cell.value(output, dict(zip(cell.inputs, after)))
        if abs(rows[-1][column[number]] - new_rail) > history.SETTLED * vdd:
            late.append(f"{where}: {output} at {rows[-1][column[number]]:.3f} V at the end, off its rail")
    return slew, found, late


# RUNNING

def simulate(work, text):
    work.mkdir(parents=True, exist_ok=True)
    (work / DATA).unlink(missing_ok=True)
    try:
        _, problems = history.simulate(work, "settle.sp", text)
    except history.BenchError as error:
        raise BenchError(str(error)) from None
    if problems:
        raise BenchError(f"{work / 'settle.sp'}: ngspice reports '{problems[0]}'")


def measure(cell, netlist, kit_netlists, model_lines, vdd, library_, capacitance, work, jobs=2):
    """Every hold case in both set-ups, and the window (ns) at which every run settled."""
    ports = cdl.subckt_ports(netlist, cell.name)
    if ports != cell.ports:
        raise BenchError(f"{netlist}: {cell.name} has ports {' '.join(ports)}, the CDL {' '.join(cell.ports)}")
    driver = Path(kit_netlists) / f"{compare.DRIVER}.spice"
    driver_ports = cdl.subckt_ports(driver, compare.DRIVER)
    includes = [Path(netlist).resolve(), driver.resolve()]
    thresholds = chain.thresholds_of(library_)
    if thresholds["slew_derate_from_library"] <= 0:
        raise BenchError(f"{library_.args[0]}: slew_derate_from_library is not positive")
    cases = hold_cases(cell)
    if not cases:
        raise BenchError(f"{cell.name}: no change leaves an output at its level")
    runs = list(dict.fromkeys((change, setup) for change, _ in cases for setup in SETUPS))
    count = max(1, min(jobs, len(runs)))
    batches = [runs[number::count] for number in range(count)]

    def batch_run(number, window):
        text, saved = deck(f"{cell.name} settle, batch {number}", model_lines, includes, cell, driver_ports, vdd,
                           thresholds, batches[number], START + window)
        folder = Path(work) / f"batch{number}"
        simulate(folder, text)
        rows = weak_bench.read_data(folder / DATA, saved)
        width = 1 + len(cell.outputs)
        return [read_run(rows, list(range(1 + place * width, 1 + (place + 1) * width)), cell, change, vdd,
                         thresholds, f"{cell.name} {history.change_label(cell, change)}, {setup} set-up")
                for place, (change, setup) in enumerate(batches[number])]

    def attempt(window):
        with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
            found = list(pool.map(lambda number: batch_run(number, window), range(count)))
        measured = {run: result for number in range(count) for run, result in zip(batches[number], found[number])}
        return measured, [line for _, _, late in measured.values() for line in late]

    try:
        measured, rung = history.settle(attempt)
    except history.BenchError as error:
        raise BenchError(str(error)) from None
    holds = []
    for change, output in cases:
        for setup in SETUPS:
            slew, found, _ = measured[change, setup]
            slew, load = (slew, capacitance) if setup == "gate" else (SLEW, LOAD)
            settle, move = found[output]
            # sg13g2_inv_1 drives the pins faster than the grid's least slew at the typical and fast corners,
            # so the bound is extrapolated below it as OpenSTA extrapolates; a notes line names each such case
            delay = bound(library_, cell.name, cell.inputs[change[1]], output, slew, load)
            holds.append(Hold(change, output, setup, move, settle, delay, slew, load))
    return holds, history.PERIOD * 2 ** rung


# FIGURES

def worst(holds):
    """The hold case of the largest ratio and that of the deepest move; the first of equals wins."""
    if not holds:
        raise BenchError("no hold case to judge")
    return max(holds, key=lambda hold: hold.ratio), max(holds, key=lambda hold: hold.move)


def judge(ratio, ratio_limit=LIMIT):
    return "pass" if ratio <= ratio_limit else "fail"


def report(cell, holds, window):
    slowest, deepest = worst(holds)
    figures = {"settle_ratio": slowest.ratio, "hold_move_pct": deepest.move}
    notes = []
    for hold in holds:
        state = " ".join(f"{pin}={value}" for pin, value in zip(cell.inputs, hold.change[0]))
        pin = cell.inputs[hold.change[1]]
        notes.append(f"{state}, {pin} {'fall' if hold.change[0][hold.change[1]] else 'rise'}, {hold.output}, "
                     f"{hold.setup}: move {hold.move:.1f}%, last crossing {hold.settle * 1e3:.1f} ps, bound "
                     f"{hold.bound * 1e3:.1f} ps at {hold.slew * 1e3:.1f} ps and {hold.load * 1e3:.2f} fF"
                     + (" (slew below the grid, extrapolated)" if hold.slew < SLEW else ""))
    if slowest.ratio > 0:
        notes.append(f"slowest: {slowest.output} on {history.change_label(cell, slowest.change)}, {slowest.setup} "
                     f"set-up; every run settled within {window:g} ns")
    else:
        notes.append(f"no held output crosses VDD/2; every run settled within {window:g} ns")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cdl", help="default cells/CELL/CELL.cdl")
    parser.add_argument("--corner", help="a corner of signoff/ucan.limits.toml, where signoff sets none")
    parser.add_argument("--netlist", help="the cell's extracted SPICE; default $SIGNOFF_NETLIST")
    parser.add_argument("--liberty", help="default lib/ucan_CORNER.lib")
    parser.add_argument("--kit-netlists", default="build/extracted",
                        help="folder of the kit cells' extracted SPICE (signoff extract)")
    parser.add_argument("--work", help="default: $SIGNOFF_DIR, else build/settle/CELL/CORNER")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--require", action="store_true", help=f"exit 1 where settle_ratio is above {LIMIT:g}")
    arguments = parser.parse_args(argv)

    try:
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set")
        cell = library.load(arguments.cell, arguments.cdl or f"cells/{arguments.cell}/{arguments.cell}.cdl")
        model_lines, vdd, corner_name = characterise.bench_models(arguments.corner)
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise BenchError("no netlist: give --netlist or run under signoff")
        library_ = read_library(arguments.liberty or f"lib/ucan_{corner_name}.lib", corner_name)
        kit_corner = KIT_CORNERS.get(corner_name, corner_name)
        kit = read_library(Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY.format(corner=kit_corner), kit_corner)
        if abs(chain.corner_of(kit).vdd - vdd) > 1e-6:
            raise BenchError(f"the kit's Liberty of {kit_corner} is not at {vdd:g} V")
        capacitance = chain.pin_capacitance(kit.one("cell", compare.DRIVER), "A", compare.DRIVER)
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or f"build/settle/{arguments.cell}/{corner_name}")
        holds, window = measure(cell, netlist, arguments.kit_netlists, model_lines, vdd, library_, capacitance, work,
                                arguments.jobs)
        figures, notes = report(cell, holds, window)
    except (BenchError, cdl.CdlError, library.LibraryError, liberty.LibertyError,
            characterise.CharacteriseError) as error:
        print(f"settle bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for note in notes:
        print(f"* {note}")
    print(f"* gate set-up load: {compare.DRIVER}'s A from the kit's Liberty of {kit_corner}, "
          f"{capacitance * 1e3:.3f} fF")
    if arguments.require and judge(figures["settle_ratio"]) == "fail":
        print(f"settle bench: {arguments.cell}'s settle ratio is {figures['settle_ratio']:.3f} at {corner_name}, "
              f"against {LIMIT:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
