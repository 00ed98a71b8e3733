"""Fewest diffusion breaks of a row cell whose poly columns each hold devices of one gate net."""

import argparse
import itertools
import sys

from . import cdl

SUPPLY_WILDCARD = "*"


class ArrangementError(Exception):
    pass


def odd_nets(devices, kind):
    """Diffusion nets of odd degree in one row; a row needs at least half as many strips."""
    degree = {}
    for device in devices.values():
        if device.kind == kind:
            for net in (device.drain, device.source):
                degree[net] = degree.get(net, 0) + 1
    return sorted(net for net, count in degree.items() if count % 2)


def pairings(devices):
    """Every way of putting each NMOS in a column with a PMOS of its gate net, or alone.

    A PMOS must always find an NMOS, because every column holds an NMOS.
    """
    by_gate = {}
    for device in devices.values():
        by_gate.setdefault(device.gate, {"n": [], "p": []})[device.kind].append(device.name)
    choices = []
    for gate, rows in sorted(by_gate.items()):
        if len(rows["p"]) > len(rows["n"]):
            raise ArrangementError(f"gate net {gate} has more PMOS than NMOS devices")
        options = []
        padded = rows["p"] + [None] * (len(rows["n"]) - len(rows["p"]))
        for order in set(itertools.permutations(padded)):
            options.append(list(zip(rows["n"], order)))
        choices.append(options)
    for choice in itertools.product(*choices):
        yield [column for group in choice for column in group]


def sides(devices, column):
    """(left, right) slot nets of a column, as (NMOS net, PMOS net), in every orientation."""
    n, p = column
    ends = (devices[n].drain, devices[n].source)
    result = []
    for left, right in (ends, ends[::-1]):
        if p is None:
            result.append(((left, SUPPLY_WILDCARD), (right, SUPPLY_WILDCARD)))
            continue
        for p_left, p_right in ((devices[p].drain, devices[p].source), (devices[p].source, devices[p].drain)):
            result.append(((left, p_left), (right, p_right)))
    return result


def shares(right, left):
    """Whether two neighbouring columns can share a slot: one NMOS net and one PMOS net, where a
    column without a PMOS leaves its PMOS row free."""
    return right[0] == left[0] and SUPPLY_WILDCARD in (right[1], left[1]) or right == left


def fewest_breaks(devices, columns):
    """Fewest breaks over every order and orientation of the columns, by dynamic programming over
    the set of placed columns and the last one's orientation; returns (breaks, order)."""
    options = [sides(devices, column) for column in columns]
    best = {}
    for index, orientations in enumerate(options):
        for k in range(len(orientations)):
            best[(1 << index, index, k)] = (0, ((index, k),))
    for _ in range(len(columns) - 1):
        grown = {}
        for (placed, last, k), (breaks, order) in best.items():
            right = options[last][k][1]
            for index, orientations in enumerate(options):
                if placed >> index & 1:
                    continue
                for kk, (left, _) in enumerate(orientations):
                    key = (placed | 1 << index, index, kk)
                    value = (breaks + (0 if shares(right, left) else 1), order + ((index, kk),))
                    if key not in grown or value[0] < grown[key][0]:
                        grown[key] = value
        best = grown
    breaks, order = min(best.values())
    return breaks, [(columns[index], options[index][k]) for index, k in order]


def study(subckt):
    devices = subckt.devices
    if not devices:
        raise ArrangementError(f"{subckt.name} has no devices")
    result = None
    for columns in pairings(devices):
        breaks, order = fewest_breaks(devices, columns)
        if result is None or breaks < result[0]:
            result = (breaks, order)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fewest diffusion breaks of a cell's device rows.")
    parser.add_argument("cdl")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        subckt = cdl.read(args.cdl, args.cell)
        breaks, order = study(subckt)
    except (cdl.CdlError, ArrangementError) as error:
        print(f"arrangement: {error}", file=sys.stderr)
        return 1
    for kind in ("n", "p"):
        nets = odd_nets(subckt.devices, kind)
        print(f"{kind.upper()} row: {len(nets)} nets of odd degree ({' '.join(nets)}), "
              f"at least {max(1, len(nets) // 2)} strips")
    print(f"{len(order)} columns, fewest breaks {breaks}")
    for (n, p), (left, right) in order:
        print(f"  {left[0]}/{left[1]} [{n} {p or '-'}] {right[0]}/{right[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
