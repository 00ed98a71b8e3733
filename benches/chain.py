#!/usr/bin/env python3
"""Chain bench: four adder cells in series, every output and gate-driving node sampled one rated period after
each change of the first stage's inputs."""

import argparse
import bisect
import concurrent.futures
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ucan import cdl, characterise, fanout, liberty, logic, weak  # noqa: E402
import compare  # noqa: E402
import weak as weak_bench  # noqa: E402

BenchError = weak_bench.BenchError

STAGES = 4
# A and B of a later stage are driven by S and CO of the stage before. Every other input (CI) is driven
# from the stimulus at every stage.
LINKS = {"A": "S", "B": "CO"}
MODES = {"held0": "CIs of stages 2 to 4 held at 0",
         "held1": "CIs of stages 2 to 4 held at 1",
         "toggled": "CIs of stages 2 to 4 toggled at every step"}
FLAG = weak_bench.FLAG

# RATED PERIOD
SCALE = 1.25
GRID = 0.05                   # ns, the period is rounded up to this
LIMITS = "signoff/ucan.limits.toml"
EDGE_DRIVERS = (("inv_1", "sg13g2_inv_1", None),     # (label, kit cell, level of the held inputs)
                ("nor4_1", "sg13g2_nor4_1", 0),
                ("nand4_1", "sg13g2_nand4_1", 1))
TABLE_AXES = ("input_net_transition", "total_output_net_capacitance")


@dataclass
class Sample:
    value: float     # % of VDD, or ns for a settle
    stage: int
    name: str        # output, node or node against reader
    change: str      # the step's change
    driver: str
    mode: str

    @property
    def where(self):
        return f"stage {self.stage} {self.name}, after {self.change}, {self.driver} drivers, {MODES[self.mode]}"


def worst(samples):
    """The largest sample; the first of equals wins."""
    if not samples:
        raise BenchError("no sample to pick a worst from")
    return max(samples, key=lambda sample: sample.value)


def least(samples):
    """The smallest sample; the first of equals wins."""
    if not samples:
        raise BenchError("no sample to pick a least from")
    return min(samples, key=lambda sample: sample.value)


# THE CHAIN

class Chain:
    """Nets, pin states and solved levels of the four stages."""

    def __init__(self, subckt):
        self.subckt = subckt
        self.pins = [port for port in subckt.ports if subckt.directions.get(port) == "INPUT"]
        self.outputs = [port for port in subckt.ports if subckt.directions.get(port) == "OUTPUT"]
        missing = [name for name in list(LINKS) + list(LINKS.values()) if name not in self.pins + self.outputs]
        if missing:
            raise BenchError(f"{subckt.name} has no pin {', '.join(missing)} to chain")
        self.free = [pin for pin in self.pins if pin not in LINKS]
        self.gates = sorted({device.gate for device in subckt.devices.values()} - set(self.pins) - {"VDD", "VSS"})
        # Inner nodes that drive diffusion only (an inverse that feeds a mux's data) are held to their rail
        # like the outputs; stack nodes are not sampled
        ends = {net for device in subckt.devices.values() for net in (device.source, device.drain)}
        self.inner = sorted(ends - set(self.gates) - set(self.pins) - set(self.outputs) - {"VDD", "VSS"} -
                            set(weak.find(subckt).stack))
        self._levels = {}

    def net(self, stage, port):
        if port in ("VDD", "VSS"):
            return port
        if port in LINKS and stage > 1:
            return f"{LINKS[port].lower()}{stage - 1}"
        return f"{port.lower()}{stage}"

    def node(self, stage, node):
        return f"x{stage}.{node}"

    def driven(self):
        """(stage, pin) of every pin driven from the stimulus."""
        return [(1, pin) for pin in self.pins] + [(stage, pin) for stage in range(2, STAGES + 1) for pin in self.free]

    def levels(self, state):
        if state not in self._levels:
            self._levels[state] = weak.solve(self.subckt, dict(zip(self.pins, state)))
        return self._levels[state]

    def states(self, first, free):
        """The input state of each stage, from the first stage's state and the free pins' value."""
        found = [tuple(first)]
        for _ in range(2, STAGES + 1):
            before = self.levels(found[-1])
            found.append(tuple(before[LINKS[pin]][0] if pin in LINKS else free for pin in self.pins))
        return found

    def level(self, state, node):
        return self.solved(state, node)[0]

    def solved(self, state, node):
        value = self.levels(state).get(node)
        if value is None:
            name = logic.when(dict(zip(self.pins, state)))
            raise BenchError(f"{self.subckt.name}: node {node} has no level in {name}")
        return value

    def rail(self, state, node):
        """The rail of an inner node that drives diffusion only, which must be driven strongly."""
        level, strength = self.solved(state, node)
        if strength != weak.STRONG:
            name = logic.when(dict(zip(self.pins, state)))
            raise BenchError(f"{self.subckt.name}: node {node} drives no gate and is weak in {name}, "
                             "and the bench has no limit for it")
        return level


def free_value(mode, number):
    if mode == "held0":
        return 0
    if mode == "held1":
        return 1
    if mode == "toggled":
        return number % 2
    raise BenchError(f"no mode {mode}")


def kit_ports(names):
    ports = {}
    for name in names:
        ports[name] = cdl.subckt_ports(weak_bench.stdcells(), name)
    return ports


def driver_line(instance, ports, cell_name, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell_name}: no net for its ports {' '.join(missing)}")
    return f"{instance} {' '.join(nets[port] for port in ports)} {cell_name}"


def transient_deck(header, netlist, chain, driver, mode, states, period, vdd, saved, data, ports):
    cell_name, held_level = weak_bench.DRIVERS[driver]
    held = "VDD" if held_level else "VSS"
    step = period + weak_bench.ALLOWANCE
    lines = ["* chain bench", *header, f".include {netlist}", f".include {weak_bench.stdcells()}",
             f"vvdd VDD 0 {vdd}", "vvss VSS 0 0"]

    # STIMULUS AND DRIVERS
    for stage, pin in chain.driven():
        net = chain.net(stage, pin)
        values = [state[chain.pins.index(pin)] if stage == 1 else free_value(mode, number)
                  for number, state in enumerate(states)]
        lines.append(f"vstim_{net} stim_{net} 0 {weak_bench.stimulus(values, vdd, step)}")
        if pin in chain.free:
            nets = {"Y": net, "A": f"stim_{net}", "B": held, "C": held, "D": held, "VDD": "VDD", "VSS": "VSS"}
            lines.append(driver_line(f"xdrive_{net}", ports[cell_name], cell_name, nets))
        else:
            nets = {"Y": net, "A": f"stim_{net}", "VDD": "VDD", "VSS": "VSS"}
            lines.append(driver_line(f"xdrive_{net}", ports["sg13g2_inv_1"], "sg13g2_inv_1", nets))

    # STAGES AND THE LAST STAGE'S LOADS
    for stage in range(1, STAGES + 1):
        nets = [chain.net(stage, port) for port in chain.subckt.ports]
        lines.append(f"x{stage} {' '.join(nets)} {chain.subckt.name}")
    lines += [f"cload_{output.lower()} {chain.net(STAGES, output)} 0 {weak_bench.LOAD}" for output in chain.outputs]

    stop = len(states) * step
    lines += [".control", f"save {' '.join(saved)}", f"tran 2p {stop:.4f}n 0 {weak_bench.LARGEST_STEP}",
              f"wrdata {data} {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines)


# THRESHOLDS

def reader_thresholds(chain, header, vdd, work):
    """node: [(reader label, threshold in V)] for every gate-driving node."""
    found = {node: weak_bench.readers(chain.subckt, node) for node in chain.gates}
    every = [reader for node in chain.gates for reader in found[node]]
    if not every:
        raise BenchError(f"{chain.subckt.name}: no gate-driving node to sample")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(characterise.spiceinit(os.environ["PDK_ROOT"]))
    values = weak_bench.measure_thresholds(every, header, vdd, work)
    return {node: [(weak_bench.reader_label(reader), values[id(reader)]) for reader in found[node]]
            for node in chain.gates}


# ONE DECK

def window(rows, times, start, stop):
    """Rows from the last at or before start to the first at or after stop."""
    first = max(0, bisect.bisect_right(times, start) - 1)
    last = bisect.bisect_left(times, stop) + 1
    return rows[first:last]


def analyse(rows, column, chain, thresholds, states, driver, mode, period, vdd):
    """Output errors, margins and settle times of every step of one deck."""
    step = (period + weak_bench.ALLOWANCE) * 1e-9
    times = [row[0] for row in rows]
    outputs, margins, settles = [], [], []
    for number in range(1, len(states)):
        before, state = states[number - 1], states[number]
        moved = [pin for pin, old, new in zip(chain.pins, before, state) if old != new]
        if len(moved) != 1:
            raise BenchError(f"step {number} changes {len(moved)} inputs of stage 1, not one")
        pin = moved[0]
        change = f"{pin} {'rising' if state[chain.pins.index(pin)] else 'falling'} into " \
                 f"{logic.when(dict(zip(chain.pins, state)))} (step {number})"

        # The edge is the latest VDD/2 crossing among the cell pins that changed in this step, the first
        # stage's pin and, where they toggle, the later stages' free pins
        changed = [(1, pin)]
        if free_value(mode, number) != free_value(mode, number - 1):
            changed += [(stage, free) for stage in range(2, STAGES + 1) for free in chain.free]
        start = number * step
        rows_here = window(rows, times, start, (number + 1) * step)
        crossings = []
        for stage, changed_pin in changed:
            net = chain.net(stage, changed_pin)
            time_ = weak_bench.crossing(rows_here, column[f"v({net})"], start, vdd / 2)
            if time_ is None or time_ > start + weak_bench.ALLOWANCE * 1e-9:
                raise BenchError(f"pin {changed_pin} of stage {stage} does not cross VDD/2 within "
                                 f"{weak_bench.ALLOWANCE:g} ns of step {number}, {driver} drivers, {MODES[mode]}")
            crossings.append(time_)
        edge = max(crossings)
        sample = edge + period * 1e-9

        # Every output against its rail and every gate-driving node against each reader, at the sample
        checks = []
        for stage, stage_state in enumerate(chain.states(state, free_value(mode, number)), 1):
            for output in chain.outputs:
                rail = vdd * chain.level(stage_state, output)
                name = chain.net(stage, output)
                checks.append(("output", stage, output, column[f"v({name})"], rail))
                error = abs(weak_bench.value_at(rows_here, column[f"v({name})"], sample) - rail) / vdd * 100
                outputs.append(Sample(error, stage, output, change, driver, mode))
            for node in chain.inner:
                rail = vdd * chain.rail(stage_state, node)
                index = column[f"v({chain.node(stage, node)})"]
                checks.append(("output", stage, node, index, rail))
                error = abs(weak_bench.value_at(rows_here, index, sample) - rail) / vdd * 100
                outputs.append(Sample(error, stage, node, change, driver, mode))
            for node in chain.gates:
                level = chain.level(stage_state, node)
                index = column[f"v({chain.node(stage, node)})"]
                voltage = weak_bench.value_at(rows_here, index, sample)
                for label, threshold in thresholds[node]:
                    checks.append(("margin", stage, f"{node} against {label}", index, (level, threshold)))
                    margin = weak_bench.signed(level, threshold, voltage) / vdd * 100
                    margins.append(Sample(margin, stage, f"{node} against {label}", change, driver, mode))

        # Settle: the last time, up to the sample, at which any check is outside 10% of VDD
        settle = Sample(0.0, 1, "nothing unsettled", change, driver, mode)
        for row in rows_here:
            if not edge <= row[0] <= sample:
                continue
            for kind, stage, name, index, target in checks:
                if kind == "output":
                    bad = abs(row[index] - target) > FLAG * vdd
                else:
                    bad = weak_bench.signed(*target, row[index]) < FLAG * vdd
                if bad:
                    settle = Sample((row[0] - edge) * 1e9, stage, name, change, driver, mode)
                    break
        settles.append(settle)
    return outputs, margins, settles


def saved_names(chain):
    nets = [chain.net(stage, pin) for stage, pin in chain.driven()]
    nets += [chain.net(stage, output) for stage in range(1, STAGES + 1) for output in chain.outputs]
    nets += [chain.node(stage, node) for stage in range(1, STAGES + 1) for node in chain.gates + chain.inner]
    return [f"v({net})" for net in nets]


def run_deck(chain, netlist, header, vdd, period, work, driver, mode, states, thresholds, known, ports):
    folder = Path(work) / f"{driver}_{mode}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(characterise.spiceinit(os.environ["PDK_ROOT"]))
    saved = saved_names(chain)
    deck = transient_deck(header, netlist, chain, driver, mode, states, period, vdd, saved, "chain.txt", ports)
    fanout.check(fanout.spice_instances(deck, known), known)
    (folder / "chain.sp").write_text(deck)
    weak_bench.simulate(folder, "chain.sp")
    rows = weak_bench.read_data(folder / "chain.txt", saved)
    column = {name: index + 1 for index, name in enumerate(saved)}
    return analyse(rows, column, chain, thresholds, states, driver, mode, period, vdd)


def run(cdl_path, cell, netlist, header, vdd, period, work, jobs=2, drivers=tuple(weak_bench.DRIVERS),
        modes=tuple(MODES), states=None):
    """Every sample of every deck: {"outputs", "margins", "settles": {(driver, mode): [Sample]}}."""
    subckt = cdl.read(cdl_path, cell)
    chain = Chain(subckt)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist}: no such file")
    if cdl.subckt_ports(netlist, cell) != subckt.ports:
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(cdl.subckt_ports(netlist, cell))}, the CDL "
                         f"{' '.join(subckt.ports)}")
    if not Path(weak_bench.stdcells()).is_file():
        raise BenchError(f"{weak_bench.stdcells()}: the kit's cell SPICE is missing")
    states = states or logic.walk(len(chain.pins))
    work = Path(work)
    thresholds = reader_thresholds(chain, header, vdd, work / "thresholds")
    known = {cell: (list(subckt.ports), weak.diffusion_pins(subckt))}
    ports = kit_ports(["sg13g2_inv_1"] + [weak_bench.DRIVERS[driver][0] for driver in drivers])

    results = {"outputs": [], "margins": [], "settles": {}}
    decks = [(driver, mode) for driver in drivers for mode in modes]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {deck: pool.submit(run_deck, chain, netlist.resolve(), header, vdd, period, work, *deck, states,
                                     thresholds, known, ports) for deck in decks}
        for deck in decks:
            outputs, margins, settles = futures[deck].result()
            results["outputs"] += outputs
            results["margins"] += margins
            results["settles"][deck] = settles
    return results


# RATED PERIOD

def round_up(value, grid=GRID):
    """value rounded up to a whole number of grid steps; a value on a step stays."""
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def rated_period(sums):
    """(corner, sum, period) from [(corner, sum of stage delays in ns)]: the larger sum, scaled, rounded up.
    The first of equal sums wins."""
    if not sums:
        raise BenchError("no corner to rate the chain at")
    corner, total = max(sums, key=lambda item: item[1])
    return corner, total, round_up(SCALE * total)


def bilinear(table, slew, load, where, faster=False):
    """OpenSTA's bilinear interpolation of a table indexed by input slew and load, within the table only;
    with `faster`, a slew below the table's least is extrapolated from its first two rows, as OpenSTA does."""
    slews, loads, values = table.index(1), table.index(2), table.values()
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise BenchError(f"{where}: {table.kind} is not {len(slews)} by {len(loads)}")
    for name, axis, point in (("slew", slews, slew), ("load", loads, load)):
        if faster and name == "slew" and point < axis[0]:
            continue
        if not axis[0] <= point <= axis[-1]:
            raise BenchError(f"{where}: {table.kind} at {name} {point:.6g} lies outside the table "
                             f"({axis[0]:g} to {axis[-1]:g}) and is not extrapolated")
        if len(axis) < 2:
            raise BenchError(f"{where}: {table.kind} has one {name} point")

    def position(axis, point):
        index = min(max(bisect.bisect_right(axis, point) - 1, 0), len(axis) - 2)
        return index, (point - axis[index]) / (axis[index + 1] - axis[index])

    i, x = position(slews, slew)
    j, y = position(loads, load)
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j]
            + (1 - x) * y * values[i][j + 1] + x * y * values[i + 1][j + 1])


def check_template(library, table, where):
    name = table.args[0] if table.args else None
    templates = library.find("lu_table_template", name)
    if len(templates) != 1:
        raise BenchError(f"{where}: {table.kind} names template {name}, which the library does not hold once")
    axes = (templates[0].attributes.get("variable_1"), templates[0].attributes.get("variable_2"))
    if axes != TABLE_AXES:
        raise BenchError(f"{where}: template {name} is indexed by {axes[0]} and {axes[1]}, not input slew and load")


def pin_capacitance(cell, pin, where):
    group = cell.one("pin", pin)
    if "capacitance" not in group.attributes:
        raise BenchError(f"{where}: pin {pin} has no capacitance")
    return float(group.attributes["capacitance"])


def stage_delay(library, cell, slews, loads, where):
    """Worst delay (ns) with its arc, and each output's worst transition, over every timing group."""
    delay, arc, transitions = None, None, {}
    for output, load in loads.items():
        groups = cell.one("pin", output).find("timing")
        if not groups:
            raise BenchError(f"{where}: output {output} has no timing group")
        for group in groups:
            related = group.attributes.get("related_pin", "").split()
            if not related:
                raise BenchError(f"{where}: a timing group of {output} has no related_pin")
            when = group.attributes.get("when")
            label = f"when {when}" if when else "default arc"
            for pin in related:
                if pin not in slews:
                    raise BenchError(f"{where}: {output} has an arc from {pin}, which is no input of the chain")
                found = 0
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tables = group.find(kind)
                    if not tables:
                        continue
                    check_template(library, tables[0], where)
                    value = bilinear(group.one(kind), slews[pin], load, f"{where}, {output} from {pin}, {label}")
                    if kind.startswith("cell_"):
                        found += 1
                        if delay is None or value > delay:
                            delay, arc = value, f"{output} {kind} from {pin}, {label}"
                    else:
                        transitions[output] = max(transitions.get(output, value), value)
                if not found:
                    raise BenchError(f"{where}: the arc from {pin} to {output}, {label}, has no delay table")
    if delay is None:
        raise BenchError(f"{where}: no arc")
    return delay, arc, transitions


def chain_delays(library, cell_name, driver_slews, last_load):
    """Stages as (slews, loads, delay, arc) and their sum, from the driver slews {pin: ns} of the first
    stage's pins and the free pins of every stage, and the last stage's load (pF)."""
    where = f"{library.args[0] if library.args else 'library'}, {cell_name}"
    found = library.find("cell", cell_name)
    if len(found) != 1:
        raise BenchError(f"{where}: the library holds {len(found)} cells of that name")
    cell = found[0]
    inputs = [group.args[0] for group in cell.find("pin") if group.attributes.get("direction") == "input"]
    missing = [name for name in list(LINKS) + list(LINKS.values()) if name not in [group.args[0] for group in
                                                                                    cell.find("pin")]]
    if missing:
        raise BenchError(f"{where}: no pin {', '.join(missing)}")
    capacitances = {pin: pin_capacitance(cell, pin, where) for pin in LINKS}

    unknown = [pin for pin in inputs if pin not in driver_slews]
    if unknown:
        raise BenchError(f"{where}: no driver slew for pin {', '.join(unknown)}")

    stages, total = [], 0.0
    slews = {pin: driver_slews[pin] for pin in inputs}
    for stage in range(1, STAGES + 1):
        loads = {output: capacitances[pin] if stage < STAGES else last_load for pin, output in LINKS.items()}
        delay, arc, transitions = stage_delay(library, cell, slews, loads, f"{where}, stage {stage}")
        stages.append((dict(slews), loads, delay, arc))
        total += delay
        if stage < STAGES:
            missing = [output for output in LINKS.values() if output not in transitions]
            if missing:
                raise BenchError(f"{where}, stage {stage}: output {', '.join(missing)} has no transition table")
            slews = {pin: transitions[LINKS[pin]] if pin in LINKS else driver_slews[pin] for pin in inputs}
    return stages, total


def thresholds_of(library):
    """Slew thresholds (shares of VDD) for rise and fall, and slew_derate_from_library."""
    found = {}
    for name in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        if name not in library.attributes:
            raise BenchError(f"library {library.args[0] if library.args else ''} has no {name}")
        found[name] = float(library.attributes[name])
    return found


def corner_of(library, limits=LIMITS):
    """The corner of the limits file whose name ends the library's name, checked against its VDD and
    temperature."""
    name = library.args[0] if library.args else ""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{limits}: {error}") from None
    names = [entry.get("name", "") for entry in data.get("corner", [])]
    matches = [corner for corner in names if corner and name.endswith(f"_{corner}")]
    if len(matches) != 1:
        raise BenchError(f"library {name}: no single corner of {limits} in its name")
    corner = characterise.read_corner(limits, matches[0])
    for attribute, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if attribute not in library.attributes or abs(float(library.attributes[attribute]) - value) > 1e-6:
            raise BenchError(f"library {name}: {attribute} is not {value:g}, corner {corner.name}'s")
    return corner


def slew_deck(header, vdd, capacitances, thresholds, ports):
    """Each driver from a 50 ps ideal ramp into a pin's capacitance: inv_1 on both edges, nor4_1 rising,
    nand4_1 falling."""
    lines = ["* chain bench driver slews", *header, f".include {weak_bench.stdcells()}",
             f"vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    control = [".control", "tran 1p 12n 0 5p"]
    ramp = weak_bench.RAMP
    measures = []
    for label, cell_name, held_level in EDGE_DRIVERS:
        pins = LINKS if held_level is None else [pin for pin in capacitances if pin not in LINKS]
        for pin in pins:
            name = f"{label}_{pin.lower()}"
            held = "VDD" if held_level else "VSS"
            if held_level is None:
                # Output falls at 1 ns and rises at 6 ns
                wave = f"0 0 1n 0 {1 + ramp:g}n {vdd} 6n {vdd} {6 + ramp:g}n 0"
                edges = ("fall", "rise")
            else:
                rising = held_level == 0
                start, end = (vdd, 0) if rising else (0, vdd)
                wave = f"0 {start} 1n {start} {1 + ramp:g}n {end}"
                edges = ("rise",) if rising else ("fall",)
            nets = {"Y": f"y_{name}", "A": f"in_{name}", "B": held, "C": held, "D": held,
                    "VDD": "VDD", "VSS": "VSS"}
            lines += [f"vin_{name} in_{name} 0 pwl({wave})",
                      driver_line(f"x_{name}", ports[cell_name], cell_name, nets),
                      f"c_{name} y_{name} 0 {capacitances[pin]}p"]
            for edge in edges:
                low = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
                high = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
                control += [f"meas tran {name}_{edge}_low when v(y_{name})={low:g} {edge}=1",
                            f"meas tran {name}_{edge}_high when v(y_{name})={high:g} {edge}=1"]
                measures.append((label, pin, edge, f"{name}_{edge}"))
    return "\n".join(lines + control + [".endc", ".end", ""]), measures


def driver_slews(library, cell_name, work):
    """{(driver, pin, edge): slew in ns} at the library's corner, as the library's slew thresholds and
    derate write a slew."""
    corner = corner_of(library)
    cell = library.one("cell", cell_name)
    inputs = [group.args[0] for group in cell.find("pin") if group.attributes.get("direction") == "input"]
    capacitances = {pin: pin_capacitance(cell, pin, cell_name) for pin in inputs}
    thresholds = thresholds_of(library)
    if thresholds["slew_derate_from_library"] <= 0:
        raise BenchError(f"library {library.args[0]}: slew_derate_from_library is not positive")
    header = [f".lib {Path(os.environ['PDK_ROOT']) / characterise.MODELS} {corner.models}",
              f".temp {corner.temp:g}", characterise.THREADS]
    ports = kit_ports([cell for _, cell, _ in EDGE_DRIVERS])
    deck, measures = slew_deck(header, corner.vdd, capacitances, thresholds, ports)
    work = Path(work) / corner.name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(characterise.spiceinit(os.environ["PDK_ROOT"]))
    (work / "slews.sp").write_text(deck)
    values = compare.measurements(weak_bench.simulate(work, "slews.sp"))
    found = {}
    for label, pin, edge, name in measures:
        if f"{name}_low" not in values or f"{name}_high" not in values:
            raise BenchError(f"{corner.name}: no slew of {label} into {pin} on its {edge} (log {work / 'slews.log'})")
        span = abs(values[f"{name}_high"] - values[f"{name}_low"]) * 1e9
        found[(label, pin, edge)] = span / thresholds["slew_derate_from_library"]
    return corner, capacitances, found


def first_stage_slews(measured, inputs):
    """Each pin's slew: the worst edge of its driver (inv_1 for the linked pins, nor4_1 rising and
    nand4_1 falling for the free pins)."""
    slews = {}
    for pin in inputs:
        edges = [slew for (label, driven, edge), slew in measured.items() if driven == pin]
        if not edges:
            raise BenchError(f"no driver slew for pin {pin}")
        slews[pin] = max(edges)
    return slews


def read_library(path):
    """A Liberty file in ns and pF, the units that the delay tables are read in."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise BenchError(str(error)) from None
    for attribute, value in (("time_unit", "1ns"), ("capacitive_load_unit", ["1", "pf"])):
        if library.attributes.get(attribute) != value:
            raise BenchError(f"{path}: {attribute} is {library.attributes.get(attribute)}, not {value}")
    return library


def rate(lib_paths, cell_name, work):
    """Printed lines of the computation, and the rated period (ns)."""
    lines, sums = [], []
    for path in lib_paths:
        library = read_library(path)
        corner, capacitances, measured = driver_slews(library, cell_name, work)
        slews = first_stage_slews(measured, list(capacitances))
        stages, total = chain_delays(library, cell_name, slews, weak_bench.LOAD * 1e12)
        lines.append(f"{library.args[0]} ({corner.name}):")
        lines.append("  driver slews from a 50 ps ramp into the pin's capacitance: " + ", ".join(
            f"{label} {edge} into {pin} ({capacitances[pin] * 1e3:.3f} fF) {slew:.4f} ns"
            for (label, pin, edge), slew in measured.items()))
        for number, (stage_slews, loads, delay, arc) in enumerate(stages, 1):
            slew_text = ", ".join(f"{pin} {slew:.4f}" for pin, slew in stage_slews.items())
            load_text = ", ".join(f"{output} {load * 1e3:.3f}" for output, load in loads.items())
            lines.append(f"  stage {number}: slews {slew_text} ns; loads {load_text} fF; worst delay {delay:.4f} ns "
                         f"({arc})")
        lines.append(f"  sum {total:.4f} ns")
        sums.append((corner.name, total))
    corner, total, period = rated_period(sums)
    lines.append(f"larger sum: {corner}, {total:.4f} ns; {SCALE:g} times that is {SCALE * total:.4f} ns, "
                 f"rounded up to {GRID * 1e3:.0f} ps")
    return lines, period


# REPORT

def report(results):
    """Figures and note lines."""
    output = worst(results["outputs"])
    margin = least(results["margins"])
    slowest = {deck: worst(settles) for deck, settles in results["settles"].items()}
    settle = worst(list(slowest.values()))
    figures = {"chain_outputs": f"{output.value:.2f}", "chain_margin": f"{margin.value:.2f}",
               "chain_settle_ns": f"{settle.value:.3f}"}
    notes = [f"worst output: {output.value:.2f}% of VDD from its rail, {output.where}",
             f"least margin: {margin.value:.2f}% of VDD, {margin.where}",
             f"slowest settle: {settle.value:.3f} ns, last unsettled {settle.where}"]
    for (driver, mode), sample in slowest.items():
        notes.append(f"settle {driver} {mode}: {sample.value:.3f} ns, last unsettled stage {sample.stage} "
                     f"{sample.name} after {sample.change}")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cdl", help="default cells/CELL/CELL.cdl")
    parser.add_argument("--corner", help="a corner of signoff/ucan.limits.toml, where signoff sets none")
    parser.add_argument("--netlist", help="the cell's extracted SPICE; default $SIGNOFF_NETLIST")
    parser.add_argument("--work", help="default: $SIGNOFF_DIR, else build/chain/CELL/CORNER")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    chosen = parser.add_mutually_exclusive_group(required=True)
    chosen.add_argument("--period", type=float, help="ns from each edge to its sample")
    chosen.add_argument("--rate", nargs=2, metavar="LIBERTY", help="print the rated period from the Liberty of "
                        "the two slow corners")
    arguments = parser.parse_args(argv)

    try:
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set")
        if arguments.rate:
            work = Path(arguments.work or f"build/chain/{arguments.cell}/rate")
            lines, period = rate(arguments.rate, arguments.cell, work)
            for line in lines:
                print(f"* {line}")
            print(f"rated_period_ns = {period:.2f}")
            return 0

        if arguments.period <= 0:
            raise BenchError(f"period {arguments.period:g} ns is not positive")
        cdl_path = arguments.cdl or f"cells/{arguments.cell}/{arguments.cell}.cdl"
        cdl.read(cdl_path, arguments.cell)
        model_lines, vdd, corner_name = characterise.bench_models(arguments.corner)
        header = model_lines + [characterise.THREADS]
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise BenchError("no netlist: give --netlist or run under signoff")
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or f"build/chain/{arguments.cell}/{corner_name}")
        results = run(cdl_path, arguments.cell, netlist, header, vdd, arguments.period, work, arguments.jobs)
        figures, notes = report(results)
    except (BenchError, cdl.CdlError, weak.WeakError, characterise.CharacteriseError, fanout.FanoutError,
            liberty.LibertyError) as error:
        print(f"chain bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    for note in notes:
        print(f"* {note}")
    print(f"* period {arguments.period:g} ns at {corner_name}, {len(results['settles'])} decks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
