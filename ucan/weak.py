"""Switch-level weak-node finder: the level and strength of every node of a CDL in every input state."""

import argparse
import sys
from dataclasses import dataclass, field

from ucan import cdl, logic

STRONG, WEAK = 2, 1
SUPPLIES = {"VDD": 1, "VSS": 0}


class WeakError(Exception):
    pass


@dataclass
class Report:
    cell: str
    weak: dict = field(default_factory=dict)      # node: (level, [state labels])
    kept: dict = field(default_factory=dict)      # node: [state labels] in which a keeper restores it
    stack: list = field(default_factory=list)     # gate-less inner nodes of series stacks
    keepers: dict = field(default_factory=dict)   # node: [device names]
    diffusion_pins: list = field(default_factory=list)

    def lines(self):
        rows = [f"{self.cell}"]
        for node, (level, states) in sorted(self.weak.items()):
            kept = "kept" if node in self.kept else "not kept"
            rows.append(f"  weak {level}  {node:10s} {kept:9s} in {', '.join(states)}")
        if not self.weak:
            rows.append("  no weak node")
        for node, devices in sorted(self.keepers.items()):
            rows.append(f"  keeper    {node:10s} {' '.join(devices)}")
        rows.append(f"  stack nodes: {' '.join(sorted(self.stack)) or 'none'}")
        rows.append(f"  pins driving diffusion: {' '.join(self.diffusion_pins) or 'none'}")
        return rows


def label(state):
    return "".join(f"{pin}={value} " for pin, value in state.items()).strip()


# NETWORK

def _network(subckt):
    """Devices, gate-driving nodes, and stack nodes: gate-less inner nodes among devices of one kind."""
    devices = list(subckt.devices.values())
    gates = {device.gate for device in devices}
    ports = set(subckt.ports)
    kinds = {}
    for device in devices:
        for terminal in (device.drain, device.source):
            kinds.setdefault(terminal, set()).add(device.kind)
    stack = {node for node, found in kinds.items()
             if node not in ports and node not in gates and len(found) == 1}
    return devices, gates, stack


def diffusion_pins(subckt):
    inputs = [port for port in subckt.ports if subckt.directions.get(port) == "INPUT"]
    touched = {terminal for device in subckt.devices.values() for terminal in (device.drain, device.source)}
    return [pin for pin in inputs if pin in touched]


def keepers(subckt):
    """Keeper devices of each node: series paths from the node to a rail, through stack nodes only,
    on which at least one device is gated by an output of the node's readers."""
    devices, _, stack = _network(subckt)
    found = {}
    for node in {device.gate for device in devices}:
        if node in SUPPLIES:
            continue
        # Outputs of static stages that read the node; pass devices gated by it drive no keeper
        outputs = set()
        for reader in devices:
            if reader.gate == node and (reader.drain in SUPPLIES) != (reader.source in SUPPLIES):
                outputs.add(reader.source if reader.drain in SUPPLIES else reader.drain)
        outputs.discard(node)

        # Walk series paths from the node to a rail
        paths, frontier = [], [(node, [])]
        while frontier:
            at, path = frontier.pop()
            for device in devices:
                if device in path or at not in (device.drain, device.source):
                    continue
                other = device.source if device.drain == at else device.drain
                if other in SUPPLIES:
                    paths.append(path + [device])
                elif other in stack:
                    frontier.append((other, path + [device]))
        for path in paths:
            if any(device.gate in outputs for device in path):
                found.setdefault(node, set()).update(device.name for device in path)
    return {node: sorted(names) for node, names in found.items()}


# ONE STATE

def _passes(device, level):
    """Strength that an on device keeps of a level: NMOS passes 0 and PMOS 1 at full strength."""
    return STRONG if (level == 0) == (device.kind == "n") else WEAK


def solve(subckt, state, skip=frozenset()):
    """Node values {node: (level, strength)} in one input state; None where undriven.

    Raises WeakError where a node is driven strongly to both levels (the state shorts the rails),
    or weakly to both with nothing stronger.
    """
    devices = [device for device in subckt.devices.values() if device.name not in skip]
    fixed = {**{rail: (level, STRONG) for rail, level in SUPPLIES.items()},
             **{pin: (value, STRONG) for pin, value in state.items()}}
    values = dict(fixed)
    for _ in range(len(devices) + 2):
        on = []
        for device in devices:
            gate = values.get(device.gate)
            if gate is not None and gate[0] == (1 if device.kind == "n" else 0):
                on.append(device)

        # Strongest drive of each level at each node, from the fixed nodes through on devices
        best = {node: {value[0]: value[1]} for node, value in fixed.items()}
        changed = True
        while changed:
            changed = False
            for device in on:
                for here, there in ((device.drain, device.source), (device.source, device.drain)):
                    if there in fixed:
                        continue
                    for level, strength in best.get(here, {}).items():
                        passed = min(strength, _passes(device, level))
                        if best.setdefault(there, {}).get(level, 0) < passed:
                            best[there][level] = passed
                            changed = True

        new = dict(fixed)
        for node, drives in best.items():
            if node in fixed:
                continue
            zero, one = drives.get(0, 0), drives.get(1, 0)
            if zero == one == STRONG:
                raise WeakError(f"{subckt.name}: {label(state)} shorts the rails at node {node}")
            if zero == one == WEAK:
                raise WeakError(f"{subckt.name}: node {node} is driven to weak 0 and weak 1 at once "
                                f"in {label(state)}")
            new[node] = (0, zero) if zero > one else (1, one)
        if new == values:
            return values
        values = new
    raise WeakError(f"{subckt.name}: node values do not settle in {label(state)}")


# WHOLE CELL

def find(subckt):
    devices, gates, stack = _network(subckt)
    inputs = [port for port in subckt.ports if subckt.directions.get(port) == "INPUT"]
    outputs = [port for port in subckt.ports if subckt.directions.get(port) == "OUTPUT"]
    if not inputs or not outputs:
        raise WeakError(f"{subckt.name}: no input or no output in *.PININFO")
    # A structural keeper counts only where its node is weak without it; otherwise it is a driver
    held = {}
    for node, names in keepers(subckt).items():
        for state in logic.states(inputs):
            without = solve(subckt, state, frozenset(names)).get(node)
            if without is not None and without[1] == WEAK:
                held[node] = names
                break
    keeper_devices = frozenset(name for names in held.values() for name in names)
    checked = (gates | set(outputs)) - set(SUPPLIES) - set(inputs)

    report = Report(subckt.name, stack=sorted(stack), keepers=held, diffusion_pins=diffusion_pins(subckt))
    levels = {}
    for state in logic.states(inputs):
        name = label(state)
        bare = solve(subckt, state, keeper_devices)
        full = solve(subckt, state)
        for node in sorted(checked, key=lambda node: (node in outputs, node)):
            value = full.get(node)
            if value is None:
                raise WeakError(f"{subckt.name}: node {node} floats in {name}")
            if node in outputs and value[1] == WEAK:
                raise WeakError(f"{subckt.name}: output {node} is weak {value[0]} in {name}")
            unkept = bare.get(node)
            if unkept is not None and unkept[1] == WEAK:
                levels.setdefault(node, {}).setdefault(unkept[0], []).append(name)
                if value[1] == STRONG:
                    if value[0] != unkept[0]:
                        raise WeakError(f"{subckt.name}: the keeper of node {node} turns its weak "
                                        f"{unkept[0]} over in {name}")
                    report.kept.setdefault(node, []).append(name)
    for node, found in levels.items():
        if len(found) > 1:
            raise WeakError(f"{subckt.name}: node {node} carries weak 0 in {found[0][0]} "
                            f"and weak 1 in {found[1][0]}")
        level, states = next(iter(found.items()))
        report.weak[node] = (level, states)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucan.weak", description=__doc__)
    parser.add_argument("cdl")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        report = find(cdl.read(arguments.cdl, arguments.cell))
    except (cdl.CdlError, WeakError) as error:
        print(f"weak: {error}", file=sys.stderr)
        return 1
    print("\n".join(report.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
