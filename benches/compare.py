#!/usr/bin/env python3
"""Compare bench: a cell against its kit composition, both extracted, on delay, charge, leakage and area."""

import argparse
import concurrent.futures
import itertools
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucan import cdl, characterise, library, logic, ngspice, weak, widths  # noqa: E402

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
DRIVER = "sg13g2_inv_1"
LOADS = 4          # sg13g2_inv_1 on each output
EDGE = 0.020       # ns, the ideal stimulus into each driver
START = 0.1        # ns, the input edge
WINDOW = 1.5       # ns after the edge at the first attempt, doubled at each retry
ATTEMPTS = 3
ARC_STEP = "5p"    # largest steps; 2 ps moved no delay by 0.1% and no charge by 0.3%
WALK_STEP = "20p"
SETTLED = 0.10     # share of VDD from its rail that a settled output may lie
STATIC_LIMIT = 1.00
WEAK_LIMIT = 1.25

# Kit compositions, each kit cell with its pins' nets; the cell's pins and the supplies keep their names
FULL_ADDER = [
    ("sg13g2_xor2_1", {"X": "P", "A": "A", "B": "B"}),
    ("sg13g2_xor2_1", {"X": "S", "A": "P", "B": "CI"}),
    ("sg13g2_a22oi_1", {"Y": "CN", "A1": "A", "A2": "B", "B1": "CI", "B2": "P"}),
    ("sg13g2_inv_1", {"Y": "CO", "A": "CN"}),
]
COMPOSITIONS = {
    "ucan_maj3_1": [
        ("sg13g2_nand2_1", {"Y": "N1", "A": "A", "B": "B"}),
        ("sg13g2_o21ai_1", {"Y": "N2", "A1": "A", "A2": "B", "B1": "C"}),
        ("sg13g2_nand2_1", {"Y": "X", "A": "N1", "B": "N2"}),
    ],
    "ucan_fa_1": FULL_ADDER,
    "ucan_fa14_1": FULL_ADDER,
    "ucan_ha_1": [
        ("sg13g2_xor2_1", {"X": "S", "A": "A", "B": "B"}),
        ("sg13g2_and2_1", {"X": "CO", "A": "A", "B": "B"}),
    ],
}


class BenchError(Exception):
    pass


# NETLISTS

def composition_subckt(cell, parts, kit_ports):
    """SPICE subcircuit of the kit composition, with the cell's ports in the cell's order."""
    name = f"composition_{cell.name}"
    lines = [f".subckt {name} {' '.join(cell.ports)}"]
    for number, (kit_cell, nets) in enumerate(parts):
        ports = kit_ports[kit_cell]
        nets = dict(nets, VDD="VDD", VSS="VSS")
        unknown = set(nets) - set(ports)
        missing = [port for port in ports if port not in nets]
        if unknown or missing:
            raise BenchError(f"composition of {cell.name}: {kit_cell} has ports {' '.join(ports)}, "
                             f"given {' '.join(sorted(nets))}")
        lines.append(f"x{number} {' '.join(nets[port] for port in ports)} {kit_cell}")
    lines.append(f".ends {name}")
    return name, "\n".join(lines)


# ARCS

def arcs(cell):
    """(pin, side state, outputs that follow the pin) for every sensitising side state."""
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            follow = [output for output in cell.outputs
                      if cell.value(output, dict(side, **{pin: 0})) != cell.value(output, dict(side, **{pin: 1}))]
            if follow:
                found.append((pin, side, follow))
    return found


def arc_label(pin, side, edge):
    held = " ".join(f"{other}={value}" for other, value in side.items())
    return f"{pin} {edge} ({held})" if held else f"{pin} {edge}"


def worst(delays):
    """(label, delay) of the largest delay; the first listed wins a tie."""
    if not delays:
        raise BenchError("no arc to pick a worst from")
    return max(delays, key=lambda item: item[1])


# DECKS

class Fixture:
    """One copy of the device under test with its own supply, inv_1 drivers and inv_1 loads."""

    def __init__(self, number, cell, subckt, driver_ports):
        self.number = number
        self.cell = cell
        self.subckt = subckt
        self.driver_ports = driver_ports

    def net(self, port):
        if port == "VDD":
            return f"vdd{self.number}"
        if port == "VSS":
            return "0"
        return f"{port.lower()}{self.number}"

    def supply(self):
        return f"vdut{self.number}"

    def lines(self, vdd, waves, loads=LOADS):
        """waves: pin: the PWL or DC text of the stimulus into that pin's driver."""
        number = self.number
        lines = [f"{self.supply()} {self.net('VDD')} 0 {vdd:g}",
                 f"xdut{number} {' '.join(self.net(port) for port in self.cell.ports)} {self.subckt}"]
        for pin in self.cell.inputs:
            lines += [f"vstim{number}_{pin} stim{number}_{pin} 0 {waves[pin]}",
                      self._inverter(f"xdrive{number}_{pin}", self.net(pin), f"stim{number}_{pin}")]
        for output in self.cell.outputs:
            lines += [self._inverter(f"xload{number}_{output}_{copy}", f"load{number}_{output}_{copy}",
                                     self.net(output)) for copy in range(loads)]
        return lines

    def _inverter(self, name, out, into):
        nets = {"Y": out, "A": into, "VDD": "vdrive", "VSS": "0"}
        return f"{name} {' '.join(nets[port] for port in self.driver_ports)} {DRIVER}"


def header(title, model_lines, includes, vdd):
    return [f"* {title}", *model_lines, ".options num_threads=1",
            *[f".include {path}" for path in includes], f"vdrive vdrive 0 {vdd:g}"]


def arc_deck(title, model_lines, includes, cell, subckt, driver_ports, vdd, window):
    """Every sensitising arc on both edges, one fixture each, all starting settled at t = 0."""
    fixtures, lines, control = [], [], []
    stop = START + window
    for pin, side, follow in arcs(cell):
        for edge in ("rise", "fall"):
            fixture = Fixture(len(fixtures), cell, subckt, driver_ports)
            before, after = (0, 1) if edge == "rise" else (1, 0)
            waves = {other: f"dc {vdd * (1 - value):g}" for other, value in side.items()}
            # The stimulus is inverted, because every driver inverts
            waves[pin] = (f"pwl(0 {vdd * (1 - before):g} {START}n {vdd * (1 - before):g} "
                          f"{START + EDGE}n {vdd * (1 - after):g})")
            lines += fixture.lines(vdd, waves)
            number = fixture.number
            control.append(f"meas tran pin{number} when v({fixture.net(pin)})={vdd / 2:g} cross=1")
            for output in cell.outputs:
                net = fixture.net(output)
                control += [f"meas tran begin{number}_{output} find v({net}) at={START / 2}n",
                            f"meas tran end{number}_{output} find v({net}) at={stop - EDGE:.4f}n"]
                if output in follow:
                    control.append(f"meas tran out{number}_{output} when v({net})={vdd / 2:g} cross=LAST")
            fixtures.append((fixture, pin, side, edge, follow))
    deck = header(title, model_lines, includes, vdd) + lines + [
        ".control", f"tran 1p {stop}n 0 {ARC_STEP}", *control, ".endc", ".end", ""]
    return "\n".join(deck), fixtures


def walk_waves(cell, states, vdd, step):
    """pin: the PWL into its driver for a walk of states, one change every `step` ns from START; the
    stimulus is inverted, because every driver inverts."""
    waves = {}
    for index, pin in enumerate(cell.inputs):
        points = [(0.0, vdd * (1 - states[0][index]))]
        for number in range(1, len(states)):
            value = vdd * (1 - states[number][index])
            if value != points[-1][1]:
                time_ = START + (number - 1) * step
                points += [(time_, points[-1][1]), (time_ + EDGE, value)]
        waves[pin] = "pwl(" + " ".join(f"{time_:.4f}n {value:g}" for time_, value in points) + ")"
    return waves


def walk_deck(title, model_lines, includes, cell, subckt, driver_ports, vdd, step):
    """A closed walk through every one-input change, with the charge from the cell's own supply."""
    states = logic.walk(len(cell.inputs))
    fixture = Fixture(0, cell, subckt, driver_ports)
    waves = walk_waves(cell, states, vdd, step)
    stop = START + (len(states) - 1) * step
    control = [f"meas tran charge integ i({fixture.supply()}) from={START}n to={stop}n"]
    for number in range(len(states)):
        sample = START - EDGE if number == 0 else START + number * step - EDGE
        control += [f"meas tran state{number}_{output} find v({fixture.net(output)}) at={sample:.4f}n"
                    for output in cell.outputs]
    deck = header(title, model_lines, includes, vdd) + fixture.lines(vdd, waves) + [
        ".control", f"tran 1p {stop}n 0 {WALK_STEP}", *control, ".endc", ".end", ""]
    return "\n".join(deck), states


def leakage_deck(title, model_lines, includes, cell, subckt, driver_ports, vdd):
    """Every static state as two fixtures, with the four loads on each output and with none, solved in
    one operating point; a high output feeds the loads' gate leakage from the cell's supply."""
    lines, control, states = [], ["op"], []
    count = 2 ** len(cell.inputs)
    for number, values in enumerate(itertools.product((0, 1), repeat=len(cell.inputs))):
        state = dict(zip(cell.inputs, values))
        waves = {pin: f"dc {vdd * (1 - value):g}" for pin, value in state.items()}
        for name, fixture, loads in (("leak", Fixture(number, cell, subckt, driver_ports), LOADS),
                                     ("bare", Fixture(count + number, cell, subckt, driver_ports), 0)):
            lines += fixture.lines(vdd, waves, loads=loads)
            control += [f"let {name}{number} = -i({fixture.supply()})", f"print {name}{number}"]
            for output in cell.outputs:
                control += [f"let {name}{number}_{output} = v({fixture.net(output)})",
                            f"print {name}{number}_{output}"]
        states.append(state)
    deck = header(title, model_lines, includes, vdd) + lines + [".control", *control, ".endc", ".end", ""]
    return "\n".join(deck), states


# RESULTS

def measurements(text):
    values = {}
    for line in text.splitlines():
        match = characterise.MEASURE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, name, where):
    if name.lower() not in values:
        raise BenchError(f"{where}: no value for {name}")
    return values[name.lower()]


def check_level(voltage, expected, vdd, where):
    """'ok', 'wrong' (near the other rail) or 'unsettled'."""
    error = abs(voltage - vdd * expected)
    if error <= SETTLED * vdd:
        return "ok"
    if error >= (1 - SETTLED) * vdd:
        raise BenchError(f"{where}: {voltage:.3f} V where the function gives {expected}")
    return "unsettled"


def read_arcs(values, fixtures, cell, vdd, where):
    """output: [(label, delay in s)], and the outputs that had not reached their new level at the end."""
    delays = {output: [] for output in cell.outputs}
    late = []
    for fixture, pin, side, edge, follow in fixtures:
        number = fixture.number
        before = dict(side, **{pin: 0 if edge == "rise" else 1})
        after = dict(side, **{pin: 1 if edge == "rise" else 0})
        label = arc_label(pin, side, edge)
        pin_time = need(values, f"pin{number}", f"{where}, {label}")
        for output in cell.outputs:
            place = f"{where}, {output} on {label}"
            if check_level(need(values, f"begin{number}_{output}", place), cell.value(output, before), vdd,
                           place + " before the edge") != "ok":
                raise BenchError(f"{place}: not settled before the edge")
            voltage = need(values, f"end{number}_{output}", place)
            if abs(voltage - vdd * cell.value(output, after)) > SETTLED * vdd:
                late.append(f"{place}: {voltage:.3f} V at the end, where the function gives "
                            f"{cell.value(output, after)}")
            elif output in follow:
                delay = need(values, f"out{number}_{output}", place) - pin_time
                if delay <= 0:
                    raise BenchError(f"{place}: the output crossed before the pin")
                delays[output].append((label, delay))
    return delays, late


def charge_per_transition(values, states, cell, vdd, where):
    for number, bits in enumerate(states):
        state = dict(zip(cell.inputs, bits))
        for output in cell.outputs:
            place = f"{where}, {output} in {logic.when(state)} (walk step {number})"
            if check_level(need(values, f"state{number}_{output}", place), cell.value(output, state), vdd,
                           place) != "ok":
                raise BenchError(f"{place}: not settled at the end of its step")
    # ngspice's source current flows into the positive node, so the supply delivers its negative
    return -need(values, "charge", where) / (len(states) - 1)


def mean_leakage(values, states, cell, vdd, where):
    """Mean supply power (W) over the static states, with the loads and without them."""
    means = []
    for name in ("leak", "bare"):
        currents = []
        for number, state in enumerate(states):
            for output in cell.outputs:
                place = f"{where}, {output} in {logic.when(state)}"
                if check_level(need(values, f"{name}{number}_{output}", place), cell.value(output, state), vdd,
                               place) != "ok":
                    raise BenchError(f"{place}: not settled at the operating point")
            currents.append(need(values, f"{name}{number}", where))
        means.append(sum(currents) / len(currents) * vdd)
    return tuple(means)


def kit_area(path, name):
    """Area of one kit macro, from the LEF reader that ucan.widths uses."""
    try:
        width, height = widths.macro_sizes(path)[name]
    except widths.WidthError as error:
        raise BenchError(f"{path}: no SIZE of {name} ({error})") from None
    except KeyError:
        raise BenchError(f"{path}: no SIZE of {name}, no such macro") from None
    return width * height


def limit(subckt):
    """The delay ratio limit: a weak-level cell's where the finder lists a weak node in a settled state."""
    return WEAK_LIMIT if weak.find(subckt).weak else STATIC_LIMIT


# RUNNING

def simulate(work, deck_name, text):
    (Path(work) / deck_name).write_text(text)
    try:
        return measurements(ngspice.run(work, deck_name))
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def measure_side(title, model_lines, includes, cell, subckt, driver_ports, vdd, work, jobs):
    """Delays by output, charge per transition (C) and mean leakage (W, loaded and unloaded) of one side."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(characterise.spiceinit(os.environ["PDK_ROOT"]))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        leak_text, leak_states = leakage_deck(f"{title} leakage", model_lines, includes, cell, subckt,
                                              driver_ports, vdd)
        leaking = pool.submit(simulate, work, "leakage.sp", leak_text)
        window = WINDOW
        for attempt in range(ATTEMPTS):
            text, fixtures = arc_deck(f"{title} arcs", model_lines, includes, cell, subckt, driver_ports, vdd,
                                      window)
            delays, late = read_arcs(simulate(work, "arcs.sp", text), fixtures, cell, vdd, f"{title} arcs")
            if not late:
                break
            window *= 2
        else:
            raise BenchError(f"{late[0]} ({window / 2:g} ns after the edge)")
        text, states = walk_deck(f"{title} walk", model_lines, includes, cell, subckt, driver_ports, vdd, window)
        charge = charge_per_transition(simulate(work, "walk.sp", text), states, cell, vdd, f"{title} walk")
        leakage = mean_leakage(leaking.result(), leak_states, cell, vdd, f"{title} leakage")
    return delays, charge, leakage


def compare(cell, netlist, kit_netlists, model_lines, vdd, work, jobs=2):
    """Figures of the cell against its composition, lines that name the worst arcs, and each side's
    (delays by output, charge, leakage)."""
    if cell.name not in COMPOSITIONS:
        raise BenchError(f"{cell.name}: no kit composition in benches/compare.py")
    parts = COMPOSITIONS[cell.name]
    kit_cells = sorted({kit_cell for kit_cell, _ in parts} | {DRIVER})
    kit_ports = {kit_cell: cdl.subckt_ports(Path(kit_netlists) / f"{kit_cell}.spice", kit_cell) for kit_cell in kit_cells}
    kit_files = [(Path(kit_netlists) / f"{kit_cell}.spice").resolve() for kit_cell in kit_cells]
    cell_ports = cdl.subckt_ports(netlist, cell.name)
    if cell_ports != cell.ports:
        raise BenchError(f"{netlist}: {cell.name} has ports {' '.join(cell_ports)}, the CDL "
                         f"{' '.join(cell.ports)}")
    name, text = composition_subckt(cell, parts, kit_ports)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "composition.spice").write_text(f"* kit composition of {cell.name}, written by benches/compare.py\n"
                                            f"{text}\n")
    sides = {
        "cell": (cell.name, [Path(netlist).resolve(), kit_files[kit_cells.index(DRIVER)]]),
        "composition": (name, kit_files + [(work / "composition.spice").resolve()]),
    }
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(2, jobs)) as pool:
        futures = {side: pool.submit(measure_side, f"{cell.name} {side}", model_lines, includes, cell, subckt,
                                     kit_ports[DRIVER], vdd, work / side, max(1, jobs // 2))
                   for side, (subckt, includes) in sides.items()}
        for side, future in futures.items():
            results[side] = future.result()

    figures, notes = {}, []
    (delays, charge, leakage), (kit_delays, kit_charge, kit_leakage) = results["cell"], results["composition"]
    for output in cell.outputs:
        label, delay = worst(delays[output])
        kit_label, kit_delay = worst(kit_delays[output])
        figures[f"{output}_delay_ps"] = delay * 1e12
        figures[f"{output}_composition_delay_ps"] = kit_delay * 1e12
        figures[f"{output}_delay_ratio"] = delay / kit_delay
        notes.append(f"{output} worst arc: {label} {delay * 1e12:.1f} ps; composition: {kit_label} "
                     f"{kit_delay * 1e12:.1f} ps")
    figures["charge_fC"] = charge * 1e15
    figures["composition_charge_fC"] = kit_charge * 1e15
    figures["charge_ratio"] = charge / kit_charge
    figures["leakage_nW"] = leakage[0] * 1e9
    figures["composition_leakage_nW"] = kit_leakage[0] * 1e9
    figures["leakage_ratio"] = leakage[0] / kit_leakage[0]
    figures["unloaded_leakage_nW"] = leakage[1] * 1e9
    figures["composition_unloaded_leakage_nW"] = kit_leakage[1] * 1e9
    figures["unloaded_leakage_ratio"] = leakage[1] / kit_leakage[1]
    return figures, notes, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cdl", help="default cells/CELL/CELL.cdl")
    parser.add_argument("--lef", help="the cell's LEF, for its area; default cells/CELL/CELL.lef")
    parser.add_argument("--corner", help="a corner of signoff/ucan.limits.toml, where signoff sets none")
    parser.add_argument("--netlist", help="the cell's extracted SPICE; default $SIGNOFF_NETLIST")
    parser.add_argument("--kit-netlists", default="build/extracted",
                        help="folder of the kit cells' extracted SPICE (signoff extract)")
    parser.add_argument("--work", help="default: $SIGNOFF_DIR, else build/compare/CELL/CORNER")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--require", action="store_true",
                        help="exit 1 where a delay ratio is above the cell's limit")
    arguments = parser.parse_args(argv)

    try:
        cdl_path = arguments.cdl or f"cells/{arguments.cell}/{arguments.cell}.cdl"
        cell = library.load(arguments.cell, cdl_path)
        ratio_limit = limit(cdl.read(cdl_path, arguments.cell))
        pdk_root = Path(os.environ["PDK_ROOT"])
        model_lines, vdd, corner_name = characterise.bench_models(arguments.corner)
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise BenchError("no netlist: give --netlist or run under signoff")
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or f"build/compare/{arguments.cell}/{corner_name}")
        figures, notes, _ = compare(cell, netlist, arguments.kit_netlists, model_lines, vdd, work, arguments.jobs)

        area = characterise.lef_area(arguments.lef or f"cells/{arguments.cell}/{arguments.cell}.lef")
        kit_area_um2 = sum(kit_area(pdk_root / KIT_LEF, kit_cell) for kit_cell, _ in COMPOSITIONS[cell.name])
        figures.update(area_um2=area, composition_area_um2=kit_area_um2, area_ratio=area / kit_area_um2)
    except (BenchError, cdl.CdlError, weak.WeakError, library.LibraryError, characterise.CharacteriseError,
            KeyError) as error:
        print(f"compare bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for note in notes:
        print(f"* {note}")
    print(f"* delay ratio limit of {arguments.cell}: {ratio_limit:.2f}")
    over = [output for output in cell.outputs if judge(figures[f"{output}_delay_ratio"], ratio_limit) == "fail"]
    if arguments.require and over:
        print(f"compare bench: {', '.join(over)} of {arguments.cell} slower than {ratio_limit:.2f} times the "
              f"composition at {corner_name}", file=sys.stderr)
        return 1
    return 0


def judge(ratio, ratio_limit):
    return "pass" if ratio <= ratio_limit else "fail"


if __name__ == "__main__":
    sys.exit(main())
