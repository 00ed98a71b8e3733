#!/usr/bin/env python3
"""Weak bench: every weak node's margin against its readers' thresholds, one rated period after each edge."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ucan import cdl, characterise, fanout, logic, ngspice, weak  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RAMP = 0.05        # ns, the ideal stimulus into each driver
# Stimulus edges sit off the step grid, because ngspice stopped with "timestep too small" where a
# time point met a breakpoint at a whole multiple of the largest step
OFFSET = 0.0123    # ns
LARGEST_STEP = "19p"
ALLOWANCE = 2.0    # ns from a stimulus edge to the cell's pin, within which every driver switches
LOAD = 3e-15       # F on each output
FLAG = 0.10        # share of VDD from both rails that flags a node
CURRENT = 100e-9   # A per square, the constant-current threshold of a pass device

# Each diffusion-driving pin is driven by the weakest kit cell of the edge that matters, with the other
# inputs holding the stack on: four PMOS in series for a rising edge, four NMOS for a falling one.
DRIVERS = {"nor4": ("sg13g2_nor4_1", 0), "nand4": ("sg13g2_nand4_1", 1)}


class BenchError(Exception):
    pass


# THRESHOLDS

def readers(subckt, node):
    """('inverter', nmos, pmos) for each static inverter reading the node, ('device', d) for the rest."""
    devices = [device for device in subckt.devices.values() if device.gate == node]
    found, paired = [], set()
    for nmos in devices:
        if nmos.kind != "n" or "VSS" not in (nmos.source, nmos.drain):
            continue
        out = nmos.drain if nmos.source == "VSS" else nmos.source
        for pmos in devices:
            if pmos.kind == "p" and {pmos.source, pmos.drain} == {out, "VDD"}:
                found.append(("inverter", nmos, pmos))
                paired |= {nmos.name, pmos.name}
                break
    found += [("device", device) for device in devices if device.name not in paired]
    return found


def threshold_deck(header, readers_, vdd):
    lines = [f"* reader thresholds", *header]
    control = [".control"]
    for number, reader in enumerate(readers_):
        if reader[0] == "inverter":
            _, nmos, pmos = reader
            lines += [f"vin{number} in{number} 0 0",
                      f"xn{number} out{number} in{number} 0 0 sg13_lv_nmos w={nmos.w}u l={nmos.l}u",
                      f"xp{number} out{number} in{number} vdd vdd sg13_lv_pmos w={pmos.w}u l={pmos.l}u"]
            control += [f"dc vin{number} 0 {vdd} 0.001",
                        f"meas dc threshold{number} when v(out{number})=v(in{number})"]
        else:
            device = reader[1]
            target = CURRENT * device.w / device.l
            if device.kind == "n":
                lines += [f"vgs{number} g{number} 0 0", f"vds{number} d{number} 0 {vdd}",
                          f"x{number} d{number} g{number} 0 0 sg13_lv_nmos w={device.w}u l={device.l}u"]
                control += [f"dc vgs{number} 0 {vdd} 0.001",
                            f"meas dc threshold{number} when i(vds{number})={-target:g}"]
            else:
                lines += [f"vgs{number} g{number} 0 {vdd}", f"vds{number} d{number} 0 0",
                          f"x{number} d{number} g{number} vdd vdd sg13_lv_pmos w={device.w}u l={device.l}u"]
                control += [f"dc vgs{number} {vdd} 0 -0.001",
                            f"meas dc threshold{number} when i(vds{number})={target:g}"]
    lines.append(f"vdd vdd 0 {vdd}")
    return "\n".join(lines + control + [".endc", ".end", ""])


def measure_thresholds(every, header, vdd, work):
    """id(reader): its threshold (V), from one DC deck in WORK."""
    (Path(work) / "thresholds.sp").write_text(threshold_deck(header, every, vdd))
    text = simulate(work, "thresholds.sp")
    thresholds = {}
    for number, reader in enumerate(every):
        match = re.search(rf"^threshold{number}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise BenchError(f"no threshold for reader {reader_label(reader)} (log {Path(work) / 'thresholds.log'})")
        # For a PMOS the sweep gives the gate voltage below which it conducts, VDD less |Vt|
        thresholds[id(reader)] = float(match.group(1))
    return thresholds


def reader_label(reader):
    if reader[0] == "inverter":
        return f"inverter {reader[1].name}/{reader[2].name}"
    return reader[1].name


# TRANSIENT

def stimulus(values, vdd, step):
    """The PWL text into a driver for one value a step; inverted, because every driver inverts."""
    points = [(0.0, vdd * (1 - values[0]))]
    for number in range(1, len(values)):
        value = vdd * (1 - values[number])
        if value != points[-1][1]:
            start = number * step + OFFSET
            points += [(start, points[-1][1]), (start + RAMP, value)]
    return "pwl(" + " ".join(f"{time_:.4f}n {value:g}" for time_, value in points) + ")"


def transient_deck(header, netlist, subckt, pins, diffusion, driver, states, period, vdd, saved, data):
    cell_name, level = DRIVERS[driver]
    step = period + ALLOWANCE
    lines = ["* weak bench", *header, f".include {netlist}", f".include {stdcells()}",
             f"vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    for pin in pins:
        wave = stimulus([state[pins.index(pin)] for state in states], vdd, step)
        lines.append(f"vstim_{pin} stim_{pin} 0 {wave}")
        if pin in diffusion:
            held = "VDD" if level else "VSS"
            lines.append(f"xdrive_{pin} {pin} stim_{pin} {held} {held} {held} VDD VSS {cell_name}")
        else:
            lines.append(f"xdrive_{pin} {pin} stim_{pin} VDD VSS sg13g2_inv_1")
    for copy in (1, 2):
        nets = [f"{port}_{copy}" if subckt.directions.get(port) == "OUTPUT" else port for port in subckt.ports]
        lines.append(f"x{copy} {' '.join(nets)} {subckt.name}")
    for port in subckt.ports:
        if subckt.directions.get(port) == "OUTPUT":
            lines += [f"cload_{port}_{copy} {port}_{copy} 0 {LOAD}" for copy in (1, 2)]
    stop = len(states) * step
    lines += [".control", f"save {' '.join(saved)}", f"tran 2p {stop:.4f}n 0 {LARGEST_STEP}",
              f"wrdata {data} {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines)


def stdcells():
    return Path(os.environ["PDK_ROOT"]) / STDCELLS


def read_data(path, names):
    """Columns of an ngspice wrdata file: time, then one (time, value) pair per vector."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise BenchError(f"{path}: a line with {len(words)} columns for {len(names)} vectors")
        try:
            rows.append([float(words[0])] + [float(word) for word in words[1::2]])
        except ValueError:
            raise BenchError(f"{path}: a value that is not a number in {line.strip()!r}") from None
    if not rows:
        raise BenchError(f"{path}: no data")
    return rows


def value_at(rows, column, time_):
    for previous, row in zip(rows, rows[1:]):
        if previous[0] <= time_ <= row[0]:
            share = (time_ - previous[0]) / (row[0] - previous[0]) if row[0] > previous[0] else 0.0
            return previous[column] + share * (row[column] - previous[column])
    raise BenchError(f"no sample at {time_ * 1e9:.3f} ns")


def crossing(rows, column, after, level):
    for previous, row in zip(rows, rows[1:]):
        if row[0] <= after:
            continue
        if (previous[column] - level) * (row[column] - level) <= 0 and previous[column] != row[column]:
            share = (level - previous[column]) / (row[column] - previous[column])
            return previous[0] + share * (row[0] - previous[0])
    return None


# BENCH

def run(cdl_path, cell, netlist, header, vdd, period, work, drivers=("nor4", "nand4")):
    """Margins (% of VDD), output errors and flagged nodes over the walk, for each driver."""
    subckt = cdl.read(cdl_path, cell)
    report = weak.find(subckt)
    pins = [port for port in subckt.ports if subckt.directions.get(port) == "INPUT"]
    outputs = [port for port in subckt.ports if subckt.directions.get(port) == "OUTPUT"]
    gates = sorted({device.gate for device in subckt.devices.values()} - set(pins) - {"VDD", "VSS"})
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(characterise.spiceinit(os.environ["PDK_ROOT"]))

    # READER THRESHOLDS
    found = {node: readers(subckt, node) for node in report.weak}
    every = [reader for node in report.weak for reader in found[node]]
    thresholds = measure_thresholds(every, header, vdd, work) if every else {}

    # SOLVED LEVELS OF EVERY STATE
    states = logic.walk(len(pins))
    levels = {state: weak.solve(subckt, dict(zip(pins, state))) for state in set(states)}

    results = {"margin": None, "output_error": 0.0, "flagged": set(), "settle": 0.0, "where": ""}
    step = (period + ALLOWANCE) * 1e-9
    for driver in drivers:
        nodes = [f"x1.{node}" for node in gates] + [f"{port}_1" for port in outputs]
        saved = [f"v({name})" for name in pins + nodes]
        deck = transient_deck(header, netlist, subckt, pins, report.diffusion_pins, driver, states, period, vdd,
                              saved, f"{driver}.txt")
        known = {cell: (list(subckt.ports), report.diffusion_pins)}
        fanout.check(fanout.spice_instances(deck, known), known)
        (work / f"{driver}.sp").write_text(deck)
        simulate(work, f"{driver}.sp")
        rows = read_data(work / f"{driver}.txt", saved)
        column = {name: index + 1 for index, name in enumerate(pins + nodes)}

        for number in range(1, len(states)):
            before, state = states[number - 1], states[number]
            moved = [pin for pin, old, new in zip(pins, before, state) if old != new][0]
            edge = crossing(rows, column[moved], number * step, vdd / 2)
            if edge is None or edge > (number + 1) * step - period * 1e-9:
                raise BenchError(f"{moved} does not reach VDD/2 within {ALLOWANCE} ns after step {number}")
            sample = edge + period * 1e-9
            name = logic.when(dict(zip(pins, state)))

            for node, node_readers in found.items():
                level = levels[state][node][0]
                voltage = value_at(rows, column[f"x1.{node}"], sample)
                for reader in node_readers:
                    margin = signed(level, thresholds[id(reader)], voltage) / vdd * 100
                    if results["margin"] is None or margin < results["margin"]:
                        results["margin"] = margin
                        results["where"] = f"{node} after {moved} into {name}, {driver} drivers"

                # Settle: the last time before the sample at which any reader's margin is under the flag
                for row in rows:
                    if edge <= row[0] <= sample and any(
                            signed(level, thresholds[id(reader)], row[column[f"x1.{node}"]]) < FLAG * vdd
                            for reader in node_readers):
                        results["settle"] = max(results["settle"], (row[0] - edge) * 1e9)

            for port in outputs:
                expected = vdd * levels[state][port][0]
                error = abs(value_at(rows, column[f"{port}_1"], sample) - expected) / vdd * 100
                results["output_error"] = max(results["output_error"], error)
            for node in gates:
                voltage = value_at(rows, column[f"x1.{node}"], sample)
                if FLAG * vdd < voltage < (1 - FLAG) * vdd:
                    results["flagged"].add(node)
    if results["margin"] is None:
        results["margin"] = 100.0
        results["where"] = "no weak node"
    return results


def signed(level, threshold, voltage):
    """Distance from a reader's threshold, positive on the side of the node's level."""
    return threshold - voltage if level == 0 else voltage - threshold


def simulate(work, deck):
    try:
        return ngspice.run(work, deck)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def cdl_as_spice(cdl_path, out):
    """The CDL with its M cards as X cards, because the kit's MOS models are subcircuits."""
    lines = []
    for line in Path(cdl_path).read_text().splitlines():
        lines.append("X" + line if line[:1] in "Mm" else line)
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cdl", help="default cells/CELL/CELL.cdl")
    parser.add_argument("--corner", help="a corner of signoff/ucan.limits.toml, where signoff sets none")
    parser.add_argument("--netlist", help="the cell's SPICE; default: $SIGNOFF_NETLIST, else the CDL")
    parser.add_argument("--period", type=float, required=True, help="ns from the pin's edge to the sample")
    parser.add_argument("--work", help="default: $SIGNOFF_DIR, else build/weak/CELL/CORNER")
    parser.add_argument("--require", type=float, help="exit 1 where weak_margin is below this (%% of VDD)")
    arguments = parser.parse_args(argv)

    try:
        cdl_path = arguments.cdl or f"cells/{arguments.cell}/{arguments.cell}.cdl"
        cdl.read(cdl_path, arguments.cell)
        models, vdd, corner_name = characterise.bench_models(arguments.corner)
        header = models + [".options num_threads=1"]
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or f"build/weak/{arguments.cell}/{corner_name}")
        work.mkdir(parents=True, exist_ok=True)
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST") or \
            cdl_as_spice(cdl_path, work / f"{arguments.cell}.spice")
        results = run(cdl_path, arguments.cell, Path(netlist).resolve(), header, vdd, arguments.period, work)
    except (BenchError, cdl.CdlError, weak.WeakError, characterise.CharacteriseError, fanout.FanoutError) as error:
        print(f"weak bench: {error}", file=sys.stderr)
        return 1
    print(f"weak_margin = {results['margin']:.2f}")
    print(f"weak_output_error = {results['output_error']:.2f}")
    print(f"weak_settle_ns = {results['settle']:.3f}")
    print(f"* smallest margin: {results['where']}")
    print(f"* flagged nodes: {' '.join(sorted(results['flagged'])) or 'none'}")
    if arguments.require is not None and results["margin"] < arguments.require:
        print(f"weak bench: weak_margin {results['margin']:.2f} is below {arguments.require:g}% of VDD at "
              f"{corner_name}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
