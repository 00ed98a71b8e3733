"""Liberty of the built cells from ngspice runs on the netlists that `signoff extract` writes."""

import argparse
import concurrent.futures
import os
import queue
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ucan import cdl, library, liberty, logic, weak

# THE KIT'S INDEX AND THRESHOLDS
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)  # ns, 20 to 80%
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)        # pF
LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8

# The corners and middle of the grid, so that screened points are part of the full grid
SCREEN = (0, 3, 6)
GRID = [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
SCREEN_GRID = [(i, j) for i in SCREEN for j in SCREEN]
TIE = 0.01               # share within which a screened state stands for another

# Input capacitance is the charge over the swing of one edge, at a middle slew and the least load
CAPACITANCE_POINT = (3, 0)

PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
        "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi")

# ngspice starts two OpenMP threads for the device models unless told otherwise
THREADS = ".options num_threads=1"

START = 0.05             # ns, the input edge
SETTLED = 0.02           # share of VDD from its rail that outputs and weak nodes reach by the end of an edge
ATTEMPTS = 5
STEPS = 10               # largest step, as a share of the output's estimated and measured 20 to 80% time
RERUN_STEPS = 12         # a rerun's step, as a share of the shortest 20 to 80% time that the point measured
REFINEMENTS = 3          # reruns of one point at a shorter step
SMALLEST_STEP = 0.002    # ns
LARGEST_STEP = 0.05      # ns
SETTLE = 0.3             # ns after the ramp, before the output's own share
BATCH = 20               # grid points per ngspice process
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


class CharacteriseError(Exception):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def models(self):
        return PROCESSES[self.process]


def read_corner(path, name):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    for entry in data.get("corner", []):
        if entry.get("name") == name:
            try:
                corner = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
            except (KeyError, TypeError, ValueError) as error:
                raise CharacteriseError(f"{path}: corner {name} lacks or garbles {error}") from None
            if corner.process not in PROCESSES:
                raise CharacteriseError(f"{path}: corner {name} has unknown process '{corner.process}'")
            return corner
    raise CharacteriseError(f"{path}: no corner named {name}")


def bench_models(corner_name, limits="signoff/ucan.limits.toml"):
    """Model lines, VDD and corner name for a bench: signoff's header where signoff runs it, else the
    named corner of the limits file."""
    if "SIGNOFF_HEADER" in os.environ:
        return ([f".include {os.environ['SIGNOFF_HEADER']}"], float(os.environ["SIGNOFF_VDD"]),
                os.environ.get("SIGNOFF_CORNER", "signoff"))
    if not corner_name:
        raise CharacteriseError("no corner: give --corner or run under signoff")
    corner = read_corner(limits, corner_name)
    return ([f".lib {Path(os.environ['PDK_ROOT']) / MODELS} {corner.models}", f".temp {corner.temp:g}"],
            corner.vdd, corner.name)


# SIDE STATES

@dataclass(frozen=True)
class Run:
    """One input pin toggled up and down with the other inputs held."""
    pin: str
    side: tuple    # ((pin, value), ...)
    senses: tuple  # ((output, "positive" or "negative"), ...), the outputs that follow the pin

    @property
    def label(self):
        return self.pin + ("_" + "".join(str(value) for _, value in self.side) if self.side else "")

    def sense(self, output):
        return dict(self.senses).get(output)


def runs(cell):
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for side in logic.states(others):
            senses = []
            for output in cell.outputs:
                low = cell.value(output, {**side, pin: 0})
                high = cell.value(output, {**side, pin: 1})
                if low != high:
                    senses.append((output, "positive" if high else "negative"))
            if senses:
                found.append(Run(pin, tuple(side.items()), tuple(senses)))
    return found


def classes(subckt, candidates):
    """Runs grouped where their transients are the same circuit: {first run: [every run of its class]}.

    Two side states of one pin are alike when, by a switch-level solution of the schematic at both
    levels of the pin, every node of the channel-connected groups that the pin can reach, and every
    gate that those groups hold, has the same value. The other nodes are static in both, and what
    differs among them joins the moving part through no channel and no gate.
    """
    devices = list(subckt.devices.values())
    rails = set(weak.SUPPLIES)
    inputs = {port for port in subckt.ports if subckt.directions.get(port) == "INPUT"}

    # channel-connected groups, split at rails and input pins
    owner = {}
    for device in devices:
        owner.setdefault(device.drain, set()).add(device)
        owner.setdefault(device.source, set()).add(device)
    group_of = {}
    for device in devices:
        if device in group_of:
            continue
        members, frontier = set(), [device]
        while frontier:
            at = frontier.pop()
            if at in members:
                continue
            members.add(at)
            for terminal in (at.drain, at.source):
                if terminal not in rails and terminal not in inputs:
                    frontier += [other for other in owner[terminal] if other not in members]
        frozen = frozenset(members)
        for member in members:
            group_of[member] = frozen

    def cone(pin):
        """Channel-connected groups that the pin reaches, through gates and channels, at any state."""
        region, reached = set(), {pin}
        while True:
            more = {group_of[device] for device in devices
                    if device.gate in reached or device.drain in reached or device.source in reached}
            if more <= region:
                return region
            region |= more
            reached = {terminal for group in region for device in group
                       for terminal in (device.drain, device.source)} - rails

    def solved(run, level):
        try:
            return weak.solve(subckt, {**dict(run.side), run.pin: level})
        except weak.WeakError as error:
            raise CharacteriseError(str(error)) from None

    cones = {}
    def signature(run):
        if run.pin not in cones:
            cones[run.pin] = cone(run.pin)
        region = cones[run.pin]
        nodes = {terminal for group in region for device in group
                 for terminal in (device.drain, device.gate, device.source)}
        low, high = solved(run, 0), solved(run, 1)
        return run.pin, tuple(sorted((node, low.get(node), high.get(node)) for node in nodes))

    found = {}
    for run in candidates:
        found.setdefault(signature(run), []).append(run)
    return {members[0]: members for members in found.values()}


def envelope(tables):
    """Point-wise maximum of equal-shaped tables."""
    if not tables:
        raise CharacteriseError("no table to take the maximum of")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise CharacteriseError("tables of different shapes")
    return [[max(table[i][j] for table in tables) for j in range(width)] for i, width in enumerate(shape)]


def mean(tables):
    if not tables:
        raise CharacteriseError("no table to average")
    shape = [len(row) for row in tables[0]]
    if any([len(row) for row in table] != shape for table in tables[1:]):
        raise CharacteriseError("tables of different shapes")
    return [[sum(table[i][j] for table in tables) / len(tables) for j in range(width)]
            for i, width in enumerate(shape)]


def cover(screens, pick):
    """Fewest states whose best value at every screening point lies within TIE of the best of all.

    pick is max for the slowest states and min for the fastest. States are taken greedily, the one
    that reaches the most points still open first, and the earlier state where two reach as many.
    """
    count = len(next(iter(screens.values())))
    best = [pick(values[point] for values in screens.values()) for point in range(count)]
    reaches = {state: {point for point in range(count)
                       if abs(values[point] - best[point]) <= TIE * abs(best[point])}
               for state, values in screens.items()}
    chosen, open_points = set(), set(range(count))
    while open_points:
        state = max(screens, key=lambda candidate: len(reaches[candidate] & open_points))
        chosen.add(state)
        open_points -= reaches[state]
    return chosen


def extremes(screens):
    """The fewest states that hold the slowest value at every screening point, and the fewest that
    hold the fastest, each within TIE.

    screens maps each state to its values, one for each screening point in the same order.
    """
    if not screens:
        raise CharacteriseError("no state to screen")
    counts = {len(values) for values in screens.values()}
    if len(counts) != 1 or 0 in counts:
        raise CharacteriseError("states screened at different numbers of points")
    return cover(screens, max), cover(screens, min)


# DECKS

def spiceinit(pdk_root):
    return "".join(f"osdi '{Path(pdk_root) / path}'\n" for path in OSDI)


def timing(slew, load, vdd, attempt=0, step=None):
    """Ramp, settle time after the ramp, and largest step (ns) for one grid point.

    Each retry doubles the settle time and shortens the step by a tenth, so that a step
    that lands on a breakpoint of the input's ramp is not met again. A given step replaces
    the rule, for reruns and for runs that check it.
    """
    ramp = slew / (HIGH - LOW)
    # A long estimate of the output's 20 to 80% time, 8 ns/pF at 1.2 V against sg13g2_inv_1's 3 to 4, which
    # sets the window and the first step
    output = 0.03 + 8.0 * load * (1.2 / vdd) ** 2
    settle = (SETTLE + 3.0 * output) * 2 ** attempt
    # The step follows the output edge, which the ramp's breakpoints do not bound
    if step is None:
        step = min(max(output / STEPS, SMALLEST_STEP), LARGEST_STEP)
    return ramp, settle, step * 0.9 ** attempt


def _header(title, cell, corner, netlist, pdk_root, models=None):
    if models is None:
        models = [f".lib {Path(pdk_root) / MODELS} {corner.models}", f".temp {corner.temp:g}"]
    return [f"* {title}",
            *models,
            THREADS,
            f".include {Path(netlist).resolve()}",
            "xdut " + " ".join(cell.ports) + f" {cell.name}",
            f"vvdd VDD 0 {corner.vdd:g}",
            "vvss VSS 0 0"]


def transient_deck(cell, corner, netlist, run, points, pdk_root, attempt=0, weak_nodes=(), step=None, steps=None,
                   models=None):
    """One ngspice deck for a batch of grid points of one run; the sources change by alter.

    steps maps a grid point to its own largest step (ns), predicted or a rerun's, which replaces the rule
    and step.
    models, lines that load the corner's models (a bench's under signoff), replace the kit's library
    and the corner's temperature.

    Each edge is a transient of its own that starts from the operating point of its side state,
    inner stack nodes included, as signoff's arcs check starts it. Each weak node of the cell is
    sampled with the outputs at the end of each edge, because a node that its keeper has not yet
    restored would not be the settled state of the other edge.
    """
    vdd = corner.vdd
    side = dict(run.side)
    lines = _header(f"{cell.name} {run.label} at {corner.name}", cell, corner, netlist, pdk_root, models)
    for pin in cell.inputs:
        if pin == run.pin:
            lines.append(f"v{pin} {pin} 0 pwl(0 0 1n 0)")
        else:
            lines.append(f"v{pin} {pin} 0 {vdd if side[pin] else 0:g}")
    for output in cell.outputs:
        lines.append(f"cload{output} {output} 0 1f")

    lines.append(".control")
    for index in points:
        slew, load = SLEWS[index[0]], LOADS[index[1]]
        ramp, settle, largest = timing(slew, load, vdd, attempt, (steps or {}).get(index, step))
        ta = START
        stop = ta + ramp + settle
        lines.append(f"echo POINT {index[0]} {index[1]}")
        lines += [f"alter cload{output} = {load:g}p" for output in cell.outputs]
        for edge, before, after in (("up", 0, vdd), ("down", vdd, 0)):
            lines += [f"alter @v{run.pin}[pwl] = [ 0 {before:g} {ta:.6g}n {before:g} {ta + ramp:.6g}n {after:g} ]",
                      f"tran {largest:.6g}n {stop + largest:.6g}n 0 {largest:.6g}n",
                      f"meas tran in_{edge} when v({run.pin})={MIDDLE * vdd:g} cross=1"]
            for output, sense in run.senses:
                rising = (sense == "positive") == (edge == "up")
                if rising:
                    shares = (("r20", LOW), ("r50", MIDDLE), ("r80", HIGH))
                else:
                    shares = (("f80", HIGH), ("f50", MIDDLE), ("f20", LOW))
                for name, share in shares:
                    direction = "rise" if rising else "fall"
                    lines.append(f"meas tran {output}_{name} when v({output})={share * vdd:g} {direction}=1")
                lines.append(f"meas tran {output}_after_{edge} find v({output}) at={stop:.6g}n")
            for node in weak_nodes:
                lines.append(f"meas tran weak_{node}_after_{edge} find v(xdut.{node}) at={stop:.6g}n")
            lines += [f"meas tran e_{edge} integ i(vvdd) from={ta:.6g}n to={stop:.6g}n",
                      f"meas tran q_{edge} integ i(v{run.pin}) from={ta:.6g}n to={stop:.6g}n"]
        lines += [f"echo WINDOW {ta:.6g} {stop:.6g}",
                  f"echo END {index[0]} {index[1]}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, corner, netlist, pdk_root):
    lines = _header(f"{cell.name} leakage at {corner.name}", cell, corner, netlist, pdk_root)
    lines += [f"v{pin} {pin} 0 0" for pin in cell.inputs]
    lines.append(".control")
    for number, state in enumerate(logic.states(cell.inputs)):
        lines += [f"alter v{pin} {corner.vdd if value else 0:g}" for pin, value in state.items()]
        # Power from each source: the supply's, and that of the inputs held at VDD (gate leakage)
        held = [f"i(v{pin})" for pin, value in state.items() if value]
        lines += ["op",
                  f"let supply = -{corner.vdd:g} * i(vvdd)",
                  f"let inputs = -{corner.vdd:g} * ({' + '.join(held)})" if held else "let inputs = 0",
                  f"echo STATE {number}",
                  "print supply",
                  "print inputs"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RESULTS OF ONE RUN

def read_points(text):
    """Measurements of each grid point that the log closes with its END line."""
    points, current, values = {}, None, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["POINT"] and len(words) == 3:
            current, values = (int(words[1]), int(words[2])), {}
        elif words[:1] == ["WINDOW"] and current is not None and len(words) == 3:
            values["window"] = tuple(float(word) * 1e-9 for word in words[1:])
        elif words[:1] == ["END"] and current is not None:
            if (int(words[1]), int(words[2])) == current:
                points[current] = values
            current = None
        elif current is not None:
            match = MEASURE.match(line.strip())
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    return points


def figures(run, values, vdd, weak_nodes=()):
    """Delays, slews (s), supply energies (J) and input charges (C) of one grid point.

    Raises CharacteriseError where a measurement is missing, a crossing lies outside its edge's
    window or a node has not settled by the end of an edge, which a longer window may mend.
    """
    def get(name):
        if name not in values:
            raise CharacteriseError(f"no measurement {name}")
        return values[name]

    if "window" not in values:
        raise CharacteriseError("no window line")
    ta, stop = values["window"]
    result = {"outputs": {}}
    for output, sense in run.senses:
        output_name = output.lower()
        rise = [get(f"{output_name}_{name}") for name in ("r20", "r50", "r80")]
        fall = [get(f"{output_name}_{name}") for name in ("f80", "f50", "f20")]
        if not all(ta < time_ < stop for time_ in rise + fall):
            raise CharacteriseError(f"{output} crosses outside its edge window")
        rise_cause, fall_cause = (get("in_up"), get("in_down")) if sense == "positive" else \
            (get("in_down"), get("in_up"))
        after_up = vdd if sense == "positive" else 0.0
        for edge, rail in (("up", after_up), ("down", vdd - after_up)):
            if abs(get(f"{output_name}_after_{edge}") - rail) > SETTLED * vdd:
                raise CharacteriseError(f"{output} has not settled by the end of the {edge} edge")
        result["outputs"][output] = {
            "cell_rise": rise[1] - rise_cause,
            "cell_fall": fall[1] - fall_cause,
            "rise_transition": rise[2] - rise[0],
            "fall_transition": fall[2] - fall[0],
        }
    for node in weak_nodes:
        for edge in ("up", "down"):
            value = get(f"weak_{node}_after_{edge}")
            if min(abs(value), abs(vdd - value)) > SETTLED * vdd:
                raise CharacteriseError(f"weak node {node} has not settled by the end of the {edge} edge")
    result["energy_up"] = -vdd * get("e_up")
    result["energy_down"] = -vdd * get("e_down")
    result["charge_up"] = -get("q_up")
    result["charge_down"] = get("q_down")
    result["window"] = (ta, stop)
    return result


def read_leakage(text, count):
    """State number: (power from the supply, power from the inputs held at VDD), in W."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["STATE"] and len(words) == 2:
            current = int(words[1])
            found[current] = {}
        elif current is not None:
            match = re.match(r"^\s*(supply|inputs)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", line)
            if match:
                found[current][match.group(1)] = float(match.group(2))
    missing = [number for number in range(count) if set(found.get(number, {})) != {"supply", "inputs"}]
    if missing:
        raise CharacteriseError(f"no static power for input states {missing}")
    return {number: (found[number]["supply"], found[number]["inputs"]) for number in range(count)}


# WORKERS

class Pool:
    """Batches on a pool of workers, each with its own folder and one ngspice thread."""

    def __init__(self, work, jobs, pdk_root):
        self.work = Path(work)
        self.jobs = jobs
        self.pdk_root = pdk_root
        self.folders = queue.Queue()
        for number in range(jobs):
            folder = self.work / f"worker{number}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(spiceinit(pdk_root))
            self.folders.put(folder)
        self.environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.lock = threading.Lock()
        self.seconds = {}
        self.transients = {}

    def _simulate(self, name, deck, account, transients):
        folder = self.folders.get()
        try:
            (folder / f"{name}.sp").write_text(deck)
            log = folder / f"{name}.log"
            start = time.monotonic()
            # ngspice's progress lines on stderr carry no newline, so they go to a file of their own
            with open(log, "w") as output, open(folder / f"{name}.err", "w") as errors:
                status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                        stderr=errors, env=self.environment).returncode
            seconds = time.monotonic() - start
            with self.lock:
                self.seconds[account] = self.seconds.get(account, 0.0) + seconds
                self.transients[account] = self.transients.get(account, 0) + transients
            text = log.read_text(errors="replace")
            if status != 0:
                raise CharacteriseError(f"ngspice exited with {status} on {folder / name}.sp "
                                        f"(log {log})")
            return text, log
        finally:
            self.folders.put(folder)

    def map(self, tasks):
        """Runs (name, deck, account, transients) tasks; returns (text, log) in the same order."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as executor:
            futures = [executor.submit(self._simulate, *task) for task in tasks]
            return [future.result() for future in futures]


# ONE CELL AT ONE CORNER

@dataclass
class CellResult:
    cell: library.Cell
    runs: list                                    # the first run of each class, which is simulated
    weak_nodes: tuple = ()
    alike: dict = field(default_factory=dict)     # first run: every run of its class
    attempts: dict = field(default_factory=dict)  # run: the last attempt that its screened points needed
    leakage: dict = field(default_factory=dict)   # state number: (supply, inputs) static power (W)
    points: dict = field(default_factory=dict)    # run: {(i, j): figures}
    full: set = field(default_factory=set)        # runs with the full grid


def _batches(points):
    return [points[start:start + BATCH] for start in range(0, len(points), BATCH)]


def shortest_edge(point):
    """The shortest 20 to 80% time (ns) of any output at one grid point, on either edge."""
    return min(values[kind] for values in point["outputs"].values()
               for kind in ("rise_transition", "fall_transition")) * 1e9


def shorter_step(used, edge):
    """A twelfth of the edge (ns), but not below SMALLEST_STEP, where the step used is longer than a tenth
    of it and than SMALLEST_STEP, or else None. The twelfth leaves ten steps on an edge that a finer
    step measures a little shorter."""
    if used <= max(edge / STEPS, SMALLEST_STEP):
        return None
    return max(edge / RERUN_STEPS, SMALLEST_STEP)


def rerun_step(used, point):
    """The largest step (ns) to run a point again at, in its own window, or None where the step used
    already follows the shortest 20 to 80% time that the point measured."""
    return shorter_step(used, shortest_edge(point))


def predicted_steps(points, wanted, vdd):
    """A twelfth of the shortest 20 to 80% time that a run's screened points give at each wanted point
    (ns), by linear interpolation in slew and load, where the first rule's step is longer than a tenth
    of it.

    points maps each screened point of the run to its figures.
    """
    missing = [index for index in SCREEN_GRID if index not in points]
    if missing:
        raise CharacteriseError(f"no screened figures at {missing}")

    def bracket(index, values):
        low = max(screen for screen in SCREEN if screen <= index)
        high = min(screen for screen in SCREEN if screen >= index)
        share = 0.0 if high == low else (values[index] - values[low]) / (values[high] - values[low])
        return (low, 1.0 - share), (high, share)

    steps = {}
    for i, j in wanted:
        edge = sum(slew_weight * load_weight * shortest_edge(points[(slew, load)])
                   for slew, slew_weight in bracket(i, SLEWS) for load, load_weight in bracket(j, LOADS))
        step = shorter_step(timing(SLEWS[i], LOADS[j], vdd)[2], edge)
        if step is not None:
            steps[(i, j)] = step
    return steps


def rest_of_grid(result, run, vdd):
    """What simulate wants for the points of a screened run that the screen left out. They start at
    the settle time that its screened points needed and at the step that their edges predict."""
    rest = [index for index in GRID if index not in SCREEN_GRID]
    return (result.cell.name, run, rest, result.attempts.get(run, 0),
            predicted_steps(result.points[run], rest, vdd))


def simulate(pool, results, corner, netlists, stage, wanted, models=None):
    """Fills results[...].points for the wanted (cell, run, points, first attempt, first steps), with
    retries on unsettled points and reruns at a shorter step, and records in results[...].attempts the
    last attempt that each run needed. models replaces the decks' model lines, as in transient_deck."""
    pending = [(name, run, list(points), first, dict(steps)) for name, run, points, first, steps in wanted]
    refinements = {}
    round_ = 0
    while pending:
        tasks, owners = [], []
        for name, run, points, attempt, steps in pending:
            result = results[name]
            for number, batch in enumerate(_batches(points)):
                deck = transient_deck(result.cell, corner, netlists[name], run, batch, pool.pdk_root, attempt,
                                      result.weak_nodes, steps=steps, models=models)
                tasks.append((f"{name}_{run.label}_{stage}{number}_round{round_}_try{attempt}", deck, name,
                              2 * len(batch)))
                owners.append((name, run, batch, attempt, steps))
        outputs = pool.map(tasks)

        again = {}
        for (name, run, batch, attempt, steps), (text, log) in zip(owners, outputs):
            measured = read_points(text)
            for index in batch:
                key = (name, run, index)
                try:
                    if index not in measured:
                        raise CharacteriseError("no measurements")
                    point = figures(run, measured[index], corner.vdd, results[name].weak_nodes)
                except CharacteriseError as error:
                    if attempt + 1 >= ATTEMPTS:
                        raise CharacteriseError(f"{name} {run.label} at slew {SLEWS[index[0]]} ns, load "
                                                f"{LOADS[index[1]]} pF, {corner.name}: {error} after "
                                                f"{ATTEMPTS} attempts (log {log})") from None
                    entry = again.setdefault((name, run, attempt + 1), ([], {}))
                    entry[0].append(index)
                    if index in steps:
                        entry[1][index] = steps[index]
                    continue

                results[name].points.setdefault(run, {})[index] = point
                attempts = results[name].attempts
                attempts[run] = max(attempts.get(run, 0), attempt)
                used = timing(SLEWS[index[0]], LOADS[index[1]], corner.vdd, attempt, steps.get(index))[2]
                shorter = rerun_step(used, point)
                if shorter is None:
                    continue
                refinements[key] = refinements.get(key, 0) + 1
                if refinements[key] > REFINEMENTS:
                    raise CharacteriseError(f"{name} {run.label} at slew {SLEWS[index[0]]} ns, load "
                                            f"{LOADS[index[1]]} pF, {corner.name}: a {used * 1e3:.3g} ps step is "
                                            f"still longer than a tenth of the {shortest_edge(point) * 1e3:.3g} ps "
                                            f"edge after {REFINEMENTS} reruns (log {log})")
                entry = again.setdefault((name, run, attempt), ([], {}))
                entry[0].append(index)
                entry[1][index] = shorter
        pending = [(name, run, points, attempt, steps) for (name, run, attempt), (points, steps) in again.items()]
        round_ += 1


def groups(candidates):
    """(pin, output, sense): runs, in the order of the runs."""
    found = {}
    for run in candidates:
        for output, sense in run.senses:
            found.setdefault((run.pin, output, sense), []).append(run)
    return found


def select(result):
    """Runs that need the full grid, and the fastest runs that get their own when arcs."""
    full, own = set(), set()
    for (pin, output, sense), members in groups(result.runs).items():
        screens = {run: [result.points[run][index]["outputs"][output][table]
                         for table in ("cell_rise", "cell_fall") for index in SCREEN_GRID]
                   for run in members}
        slowest, fastest = extremes(screens)
        full |= slowest | fastest
        if len(members) > 1:
            own |= {(run, output) for run in fastest}
    return full, own


def table(result, run, output, kind):
    points = result.points[run]
    return [[points[(i, j)]["outputs"][output][kind] * 1e9 for j in range(len(LOADS))]
            for i in range(len(SLEWS))]


def energies(result, run, corner, supply_power):
    """Internal energy (pJ) of each output of the run for its rise and fall, on the full grid.

    The supply energy of an edge, less leakage over the window and the CV2 of each load that
    the supply charges, is shared equally among the outputs that switch on that edge.
    """
    vdd = corner.vdd
    side = dict(run.side)
    states = logic.states(result.cell.inputs)
    number = {tuple(sorted(state.items())): index for index, state in enumerate(states)}
    high_state = number[tuple(sorted({**side, run.pin: 1}.items()))]
    low_state = number[tuple(sorted({**side, run.pin: 0}.items()))]
    tables = {output: {"rise": [[0.0] * len(LOADS) for _ in SLEWS], "fall": [[0.0] * len(LOADS) for _ in SLEWS]}
              for output, _ in run.senses}
    for (i, j), point in result.points[run].items():
        ta, stop = point["window"]
        load = LOADS[j] * 1e-12
        rising_up = [output for output, sense in run.senses if sense == "positive"]
        rising_down = [output for output, sense in run.senses if sense == "negative"]
        up = point["energy_up"] - supply_power[high_state] * (stop - ta) - len(rising_up) * load * vdd ** 2
        down = point["energy_down"] - supply_power[low_state] * (stop - ta) - len(rising_down) * load * vdd ** 2
        share = len(run.senses)
        for output, sense in run.senses:
            first, second = ("rise", "fall") if sense == "positive" else ("fall", "rise")
            tables[output][first][i][j] = up / share * 1e12
            tables[output][second][i][j] = down / share * 1e12
    return tables


def cell_data(result, corner, area):
    cell = result.cell
    vdd = corner.vdd
    states = logic.states(cell.inputs)
    supply_power = {number: supply for number, (supply, _) in result.leakage.items()}

    data = liberty.CellData(name=cell.name, area=area, footprint=cell.footprint)
    for number, state in enumerate(states):
        data.leakage.append((logic.when(state), sum(result.leakage[number]) * 1e12))

    # INPUT CAPACITANCE
    for pin in cell.inputs:
        rise = max(result.points[run][CAPACITANCE_POINT]["charge_up"] for run in result.runs if run.pin == pin)
        fall = max(result.points[run][CAPACITANCE_POINT]["charge_down"] for run in result.runs if run.pin == pin)
        data.inputs[pin] = (rise / vdd * 1e12, fall / vdd * 1e12)

    # ARCS
    # Tables come from the simulated runs, and each `when` covers every run of their classes
    found = groups(result.runs)
    everyone_alike = groups([member for run in result.runs for member in result.alike.get(run, [run])])
    _, own = select(result)
    energy = {run: energies(result, run, corner, supply_power) for run in result.full}
    for output in cell.outputs:
        pin_data = liberty.OutputData(function=cell.texts[output])
        for pin in cell.inputs:
            members = {sense: [run for run in found.get((pin, output, sense), []) if run in result.full]
                       for sense in ("positive", "negative")}
            everyone = members["positive"] + members["negative"]
            if not everyone:
                continue
            for sense in ("positive", "negative"):
                chosen = members[sense]
                if not chosen:
                    continue
                condition = liberty.Condition([dict(run.side) for run in everyone_alike[(pin, output, sense)]])
                pin_data.timing.append(liberty.Arc(
                    pin, f"{sense}_unate", condition,
                    {kind: envelope([table(result, run, output, kind) for run in chosen]) for kind in TABLES}))
                weighted = [run for run in chosen for _ in result.alike.get(run, [run])]
                pin_data.power.append(liberty.Power(
                    pin, condition,
                    mean([energy[run][output]["rise"] for run in weighted]),
                    mean([energy[run][output]["fall"] for run in weighted])))
                for run in chosen:
                    if (run, output) in own:
                        pin_data.timing.append(liberty.Arc(
                            pin, f"{sense}_unate",
                            liberty.Condition([dict(member.side) for member in result.alike.get(run, [run])]),
                            {kind: table(result, run, output, kind) for kind in TABLES}, fastest=True))
            senses = {sense for sense in ("positive", "negative") if members[sense]}
            sense = f"{senses.pop()}_unate" if len(senses) == 1 else "non_unate"
            pin_data.timing.append(liberty.Arc(
                pin, sense, None,
                {kind: envelope([table(result, run, output, kind) for run in everyone]) for kind in TABLES}))
            weighted = [run for run in everyone for _ in result.alike.get(run, [run])]
            pin_data.power.append(liberty.Power(
                pin, None,
                mean([energy[run][output]["rise"] for run in weighted]),
                mean([energy[run][output]["fall"] for run in weighted])))
        data.outputs[output] = pin_data
    return data


# ALL CELLS AT ONE CORNER

def lef_area(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: {error.strerror}") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE statement")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def read_area(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: {error.strerror}") from None
    try:
        area = float(text.strip())
    except ValueError:
        raise CharacteriseError(f"{path}: not one number") from None
    if not area > 0:
        raise CharacteriseError(f"{path}: area {area:g} is not positive")
    return area


def characterise(names, corner, netlists, areas, work, jobs, pdk_root, report=print, schematics=None):
    pool = Pool(work, jobs, pdk_root)
    results = {}
    schematics = schematics or {name: Path("cells") / name / f"{name}.cdl" for name in names}
    for name in names:
        cell = library.load(name, schematics[name])
        netlist = Path(netlists[name])
        if not netlist.is_file():
            raise CharacteriseError(f"{netlist}: no extracted netlist (signoff extract)")
        text = netlist.read_text(errors="replace")
        if not re.search(rf"^\.subckt\s+{re.escape(name)}\s+" + r"\s+".join(map(re.escape, cell.ports)) + r"\s*$",
                         text, re.MULTILINE | re.IGNORECASE):
            raise CharacteriseError(f"{netlist}: no subcircuit {name} with the ports {' '.join(cell.ports)}")
        try:
            subckt = cdl.read(schematics[name], name)
            found = weak.find(subckt)
        except (cdl.CdlError, weak.WeakError) as error:
            raise CharacteriseError(f"{name}: {error}") from None
        alike = classes(subckt, runs(cell))
        results[name] = CellResult(cell, list(alike), tuple(sorted(node.lower() for node in found.weak)), alike)
    start = time.monotonic()

    # LEAKAGE
    tasks = [(f"{name}_leakage", leakage_deck(results[name].cell, corner, netlists[name], pdk_root), name, 0)
             for name in names]
    for name, (text, log) in zip(names, pool.map(tasks)):
        try:
            results[name].leakage = read_leakage(text, 2 ** len(results[name].cell.inputs))
        except CharacteriseError as error:
            raise CharacteriseError(f"{name} at {corner.name}: {error} (log {log})") from None

    # SCREENING, THEN THE FULL GRID FOR THE SLOWEST AND FASTEST STATES
    simulate(pool, results, corner, netlists, "screen",
             [(name, run, SCREEN_GRID, 0, {}) for name in names for run in results[name].runs])
    wanted = []
    for name in names:
        full, _ = select(results[name])
        results[name].full = full
        wanted += [rest_of_grid(results[name], run, corner.vdd) for run in results[name].runs if run in full]
    simulate(pool, results, corner, netlists, "grid", wanted)

    cells = [cell_data(results[name], corner, areas[name]) for name in names]
    wall = time.monotonic() - start
    for name in names:
        result = results[name]
        report(f"{name} {corner.name}: {sum(map(len, result.alike.values()))} side states in {len(result.runs)} "
               f"classes, {len(result.full)} on the full grid, "
               f"{pool.transients.get(name, 0)} transients, {pool.seconds.get(name, 0.0):.1f} s of ngspice")
    report(f"{corner.name}: {sum(pool.transients.values())} transients, "
           f"{sum(pool.seconds.values()):.1f} s of ngspice, {wall:.1f} s on {jobs} workers")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucan.characterise", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--limits", default="signoff/ucan.limits.toml")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    parser.add_argument("--cdl", default="cells/{cell}/{cell}.cdl")
    parser.add_argument("--lef", default="cells/{cell}/{cell}.lef")
    parser.add_argument("--area", help="a file that holds the area in um2, for a fixture without a LEF")
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default="build/characterise/{corner}")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    out.unlink(missing_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root or not (Path(pdk_root) / MODELS).is_file():
            raise CharacteriseError(f"no ihp-sg13g2 models under PDK_ROOT ({pdk_root or 'unset'})")
        corner = read_corner(arguments.limits, arguments.corner)
        netlists = {name: arguments.netlists.format(cell=name) for name in arguments.cells}
        schematics = {name: Path(arguments.cdl.format(cell=name)) for name in arguments.cells}
        if arguments.area:
            areas = {name: read_area(arguments.area.format(cell=name)) for name in arguments.cells}
        else:
            areas = {name: lef_area(arguments.lef.format(cell=name)) for name in arguments.cells}
        cells = characterise(arguments.cells, corner, netlists, areas,
                             arguments.work.format(corner=corner.name), max(1, arguments.jobs), pdk_root,
                             schematics=schematics)
        text = liberty.write(f"ucan_{corner.name}", corner, cells, SLEWS, LOADS)
    except (CharacteriseError, library.LibraryError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".partial")
    temporary.write_text(text)
    temporary.replace(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
