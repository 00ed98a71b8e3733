#!/usr/bin/env python3
"""History bench: each arc after every one-input change that leads into its start state, against the same
arc from a settled start."""

import argparse
import concurrent.futures
import itertools
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucan import cdl, characterise, library, logic, ngspice  # noqa: E402

SLEW = characterise.SLEWS[0]   # ns, 20 to 80%
LOAD = characterise.LOADS[0]   # pF on every output
RAMP = SLEW / (characterise.HIGH - characterise.LOW)
# ngspice stopped with "timestep too small" at an edge that lay a whole number of 2 ps largest steps
# after the breakpoint before it. The first edge, the ramp and the period less the ramp are therefore
# no whole number of steps (10.46, 6.2 and 193.8 of 5 ps).
START = 0.0523     # ns, the first edge
PERIOD = 1.0       # ns from one edge to the next at the first attempt, doubled at each retry
ATTEMPTS = 4
STEP = 0.005       # ns, the largest step; a 0.2 ps step moved no settled delay by more than 0.35%
SETTLED = 0.02     # share of VDD from its rail that a settled output may lie
LIMIT = 10.0       # %, the slowest history above the settled delay

VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
ASSIGNMENT = re.compile(r"^\w+\s*=")
PROBLEM = re.compile(r"\berror\b|\bfailed\b|not available", re.IGNORECASE)


class BenchError(Exception):
    pass


# CHANGES AND THE WALK
# A state is a tuple of input bits in the cell's pin order, and a change (state, index) toggles one input.

def toggle(state, index):
    return state[:index] + (1 - state[index],) + state[index + 1:]


def line_walk(count):
    """Changes of a closed walk from state 0 in which every ordered pair of consecutive one-input changes
    occurs exactly once: an Eulerian circuit of the line digraph of the directed COUNT-cube (Hierholzer,
    successors in pin order). The first change is repeated at the end, so the walk holds count * 2**count
    * count pairs in one more change than that."""
    if count < 1:
        raise BenchError("a walk needs at least one input")
    return logic.circuit(((0,) * count, 0),
                         lambda change: [(toggle(*change), index) for index in range(count)])


def walk_states(changes):
    states = [changes[0][0]]
    for state, index in changes:
        if state != states[-1]:
            raise BenchError(f"change {state}, {index} does not start where the walk stands ({states[-1]})")
        states.append(toggle(state, index))
    return states


def following(cell, change):
    """Outputs whose value the change moves."""
    state, index = change
    before = dict(zip(cell.inputs, state))
    after = dict(zip(cell.inputs, toggle(state, index)))
    return [output for output in cell.outputs if cell.value(output, before) != cell.value(output, after)]


def arcs(cell):
    """Every change that moves an output, with those outputs."""
    found = []
    for state in itertools.product((0, 1), repeat=len(cell.inputs)):
        for index in range(len(cell.inputs)):
            outputs = following(cell, (state, index))
            if outputs:
                found.append(((state, index), outputs))
    return found


def change_label(cell, change):
    state, index = change
    edge = "rise" if state[index] == 0 else "fall"
    held = " ".join(f"{pin}={value}" for number, (pin, value) in enumerate(zip(cell.inputs, state))
                    if number != index)
    return f"{cell.inputs[index]} {edge} ({held})" if held else f"{cell.inputs[index]} {edge}"


# DECKS

def header(title, model_lines, netlist, cell, vdd, waves):
    """waves: pin: the PWL points (ns, V) of its ideal source."""
    lines = [f"* {title}", *model_lines, characterise.THREADS, f".include {Path(netlist).resolve()}",
             f"xdut {' '.join(cell.ports)} {cell.name}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0"]
    lines += [f"v{pin} {pin} 0 pwl({points_text(waves[pin])})" for pin in cell.inputs]
    lines += [f"cload{output} {output} 0 {LOAD:g}p" for output in cell.outputs]
    return lines


def points_text(points):
    return " ".join(f"{time_:.6f}n {level:g}" for time_, level in points)


def transient(stop):
    return f"tran {STEP:g}n {stop + STEP:.6f}n 0 {STEP:g}n"


def level_lines(name, cell, at):
    return [f"meas tran {name}_{output}_level find v({output}) at={at:.6f}n" for output in cell.outputs]


def window_lines(name, cell, change, begin, end, vdd):
    """The pin's crossing of VDD/2, each moved output's last crossing and their difference, all within
    BEGIN to END (ns), and every output's level at END."""
    pin = cell.inputs[change[1]]
    lines = [f"meas tran {name}_pin when v({pin})={vdd / 2:g} cross=1 from={begin:.6f}n to={end:.6f}n"]
    for output in following(cell, change):
        lines += [f"meas tran {name}_{output}_cross when v({output})={vdd / 2:g} cross=LAST "
                  f"from={begin:.6f}n to={end:.6f}n",
                  f"let {name}_{output}_delay = {name}_{output}_cross - {name}_pin",
                  f"print {name}_{output}_delay"]
    return lines + level_lines(f"{name}_end", cell, end)


def settled_deck(title, model_lines, netlist, cell, vdd, period, changes):
    """Each change in a transient of its own from the operating point of its start state; the sources
    change by alter."""
    stop = START + period
    waves = {pin: [(0, 0), (1, 0)] for pin in cell.inputs}
    lines = header(title, model_lines, netlist, cell, vdd, waves) + [".control", "set numdgt=10"]
    for number, change in enumerate(changes):
        state, index = change
        for position, pin in enumerate(cell.inputs):
            before = vdd * state[position]
            after = vdd * (1 - state[position]) if position == index else before
            points = [(0, before), (START, before), (START + RAMP, after)]
            lines.append(f"alter @v{pin}[pwl] = [ {points_text(points)} ]")
        lines.append(transient(stop))
        lines += level_lines(f"s{number}_begin", cell, START / 2)
        lines += window_lines(f"s{number}", cell, change, START, stop, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def walk_deck(title, model_lines, netlist, cell, vdd, period, changes):
    """One transient from the operating point of the walk's first state, one change each PERIOD ns."""
    states = walk_states(changes)
    waves = {pin: [(0, vdd * states[0][position])] for position, pin in enumerate(cell.inputs)}
    for number, (state, index) in enumerate(changes):
        time_ = START + number * period
        waves[cell.inputs[index]] += [(time_, vdd * state[index]), (time_ + RAMP, vdd * (1 - state[index]))]
    stop = START + len(changes) * period
    for points in waves.values():
        points.append((stop + STEP, points[-1][1]))
    lines = header(title, model_lines, netlist, cell, vdd, waves) + [".control", "set numdgt=10", transient(stop)]
    lines += level_lines("w_begin", cell, START / 2)
    for number, change in enumerate(changes):
        begin = START + number * period
        lines += window_lines(f"w{number}", cell, change, begin, begin + period, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RESULTS

def read_log(text):
    """Values by lower-case name, and the lines in which ngspice reports a failure."""
    values, problems = {}, []
    for line in text.splitlines():
        stripped = line.strip()
        match = VALUE.match(stripped)
        if match:
            name = match.group(1).lower()
            if name in values:
                raise BenchError(f"ngspice log: {name} given twice")
            values[name] = float(match.group(2))
        elif ASSIGNMENT.match(stripped):
            raise BenchError(f"ngspice log: unparsed line '{stripped}'")
        elif PROBLEM.search(stripped):
            problems.append(stripped)
    return values, problems


def need(values, name, where):
    if name.lower() not in values:
        raise BenchError(f"{where}: no value for {name}")
    return values[name.lower()]


def settled_level(voltage, expected, vdd):
    return abs(voltage - vdd * expected) <= SETTLED * vdd


def late_outputs(values, cell, name, state, vdd, where):
    """Outputs of measurement group NAME that lie more than SETTLED from the function's rail."""
    late = []
    inputs = dict(zip(cell.inputs, state))
    for output in cell.outputs:
        place = f"{where}, {output} in {logic.when(inputs)}"
        expected = cell.value(output, inputs)
        voltage = need(values, f"{name}_{output}_level", place)
        if not settled_level(voltage, expected, vdd):
            late.append(f"{place}: {voltage:.3f} V where the function gives {expected}")
    return late


def read_delays(values, problems, cell, name, change, where):
    """Output: delay (s) of one window, after every level has been found settled."""
    if problems:
        raise BenchError(f"{where}: ngspice reports '{problems[0]}'")
    delays = {}
    for output in following(cell, change):
        delay = need(values, f"{name}_{output}_delay", f"{where}, {output} on {change_label(cell, change)}")
        if delay <= 0:
            raise BenchError(f"{where}, {output} on {change_label(cell, change)}: the output crossed before the pin")
        delays[output] = delay
    return delays


def read_settled(log, cell, changes, vdd, where):
    """(change, output): delay, and the outputs not settled at the end of their window."""
    values, problems = log
    late = []
    for number, (state, index) in enumerate(changes):
        place = f"{where}, {change_label(cell, (state, index))}"
        before = late_outputs(values, cell, f"s{number}_begin", state, vdd, place + " before the edge")
        if before:
            raise BenchError(f"{before[0]} at the operating point")
        late += late_outputs(values, cell, f"s{number}_end", toggle(state, index), vdd, place)
    if late:
        return {}, late
    delays = {}
    for number, change in enumerate(changes):
        for output, delay in read_delays(values, problems, cell, f"s{number}", change, where).items():
            delays[change, output] = delay
    return delays, []


def read_walk(log, cell, changes, vdd, where):
    """[(step, change, output, delay)], and the outputs not settled at the end of their step."""
    values, problems = log
    states = walk_states(changes)
    before = late_outputs(values, cell, "w_begin", states[0], vdd, f"{where}, before the first change")
    if before:
        raise BenchError(f"{before[0]} at the operating point")
    late = []
    for number, change in enumerate(changes):
        late += late_outputs(values, cell, f"w{number}_end", states[number + 1], vdd, f"{where} step {number}")
    if late:
        return [], late
    steps = []
    for number, change in enumerate(changes):
        for output, delay in read_delays(values, problems, cell, f"w{number}", change, f"{where} step {number}").items():
            steps.append((number, change, output, delay))
    return steps, []


# FIGURES

def histories(steps, changes):
    """(change, output): [(previous change, delay)] for every step of the walk that follows another."""
    found = {}
    for number, change, output, delay in steps:
        if number > 0:
            found.setdefault((change, output), []).append((changes[number - 1], delay))
    return found


def slowest(history):
    """(previous change, delay) of the slowest history; the first listed wins a tie."""
    if not history:
        raise BenchError("no history to pick the slowest from")
    return max(history, key=lambda item: item[1])


def spread_pct(history_delay, settled_delay):
    if settled_delay <= 0:
        raise BenchError(f"settled delay of {settled_delay:g} s")
    return (history_delay / settled_delay - 1) * 100


def worst_spread(settled, found):
    """(spread in %, change, output, previous change, history delay, settled delay) of the arc and output
    whose slowest history lies furthest above its settled delay; the first listed wins a tie."""
    worst = None
    for (change, output), settled_delay in settled.items():
        if (change, output) not in found:
            raise BenchError(f"no history of {change} on {output} in the walk")
        previous, delay = slowest(found[change, output])
        spread = spread_pct(delay, settled_delay)
        if worst is None or spread > worst[0]:
            worst = (spread, change, output, previous, delay, settled_delay)
    if worst is None:
        raise BenchError("no arc to judge")
    return worst


def judge(spread, spread_limit=LIMIT):
    return "pass" if spread <= spread_limit else "fail"


# RUNNING

def simulate(work, deck_name, text):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(characterise.spiceinit(os.environ["PDK_ROOT"]))
    (work / deck_name).write_text(text)
    try:
        return read_log(ngspice.run(work, deck_name))
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def settle(run, first=0):
    """RUN(period) from rung FIRST of the doubling periods until it returns no late output: its result
    and the rung."""
    for rung in range(first, ATTEMPTS):
        result, late = run(PERIOD * 2 ** rung)
        if not late:
            return result, rung
    raise BenchError(f"{late[0]} ({PERIOD * 2 ** (ATTEMPTS - 1):g} ns after the edge)")


def measure(cell, netlist, model_lines, vdd, work, jobs=2):
    """Settled delays, the walk's steps and changes, and the walk's period (ns)."""
    ports = cdl.subckt_ports(netlist, cell.name)
    if ports != cell.ports:
        raise BenchError(f"{netlist}: {cell.name} has ports {' '.join(ports)}, the CDL {' '.join(cell.ports)}")
    work = Path(work)
    changes = line_walk(len(cell.inputs))
    arc_changes = [change for change, _ in arcs(cell)]

    count = max(1, jobs)
    batches = [batch for batch in (arc_changes[number::count] for number in range(count)) if batch]

    def settled_run(period):
        def batch_run(number):
            text = settled_deck(f"{cell.name} settled arcs, batch {number}", model_lines, netlist, cell, vdd,
                                period, batches[number])
            log = simulate(work / f"settled{number}", "settled.sp", text)
            return read_settled(log, cell, batches[number], vdd, f"{cell.name} settled")

        with concurrent.futures.ThreadPoolExecutor(max_workers=len(batches)) as pool:
            results = list(pool.map(batch_run, range(len(batches))))
        delays = {key: value for found, _ in results for key, value in found.items()}
        return delays, [line for _, late in results for line in late]

    def walk_run(period):
        text = walk_deck(f"{cell.name} history walk", model_lines, netlist, cell, vdd, period, changes)
        log = simulate(work / "walk", "walk.sp", text)
        return read_walk(log, cell, changes, vdd, f"{cell.name} walk")

    # The walk starts at the period at which every settled arc settled, which spares it the runs that
    # are too short for the same edges
    settled, rung = settle(settled_run)
    steps, rung = settle(walk_run, rung)
    return settled, steps, changes, PERIOD * 2 ** rung


def report(cell, settled, steps, changes, walk_period):
    """Figures and the lines that name the worst arc."""
    spread, change, output, previous, delay, settled_delay = worst_spread(settled, histories(steps, changes))
    figures = {"spread_pct": spread, "history_ps": delay * 1e12, "settled_ps": settled_delay * 1e12}
    notes = [f"worst arc: {output} on {change_label(cell, change)}, {delay * 1e12:.1f} ps after "
             f"{change_label(cell, previous)}, {settled_delay * 1e12:.1f} ps settled"]
    first = [(out, value) for number, _, out, value in steps if number == 0]
    notes += [f"first change of the walk, from the operating point: {out} on {change_label(cell, changes[0])} "
              f"{value * 1e12:.1f} ps, settled {settled[changes[0], out] * 1e12:.1f} ps" for out, value in first]
    notes.append(f"walk of {len(changes)} changes ({len(changes) - 1} pairs), {walk_period:g} ns a step")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cdl", help="default cells/CELL/CELL.cdl")
    parser.add_argument("--corner", help="a corner of signoff/ucan.limits.toml, where signoff sets none")
    parser.add_argument("--netlist", help="the cell's extracted SPICE; default $SIGNOFF_NETLIST, else "
                        "build/extracted/CELL.spice")
    parser.add_argument("--work", help="default: $SIGNOFF_DIR, else build/history/CELL/CORNER")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--require", action="store_true", help=f"exit 1 where the spread is above {LIMIT:g}%%")
    arguments = parser.parse_args(argv)

    try:
        cell = library.load(arguments.cell, arguments.cdl or f"cells/{arguments.cell}/{arguments.cell}.cdl")
        model_lines, vdd, corner_name = characterise.bench_models(arguments.corner)
        netlist = (arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
                   or f"build/extracted/{arguments.cell}.spice")
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR")
                    or f"build/history/{arguments.cell}/{corner_name}")
        settled, steps, changes, walk_period = measure(cell, netlist, model_lines, vdd, work, arguments.jobs)
        figures, notes = report(cell, settled, steps, changes, walk_period)
    except (BenchError, cdl.CdlError, library.LibraryError, characterise.CharacteriseError, KeyError) as error:
        print(f"history bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for note in notes:
        print(f"* {note}")
    if arguments.require and judge(figures["spread_pct"]) == "fail":
        print(f"history bench: {arguments.cell}'s slowest history is {figures['spread_pct']:.1f}% above its "
              f"settled delay at {corner_name}, against {LIMIT:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
