"""Input pins that drive diffusion, of any UCAN cells, counted on each net of a netlist."""

import argparse
import re
import sys
from pathlib import Path

from ucan import cdl, weak

LIMIT = 2  # diffusion-driving pins on one net


class FanoutError(Exception):
    pass


def diffusion(cells, cdl_pattern="cells/{cell}/{cell}.cdl"):
    """cell: (ports, [pins that drive diffusion]) for every UCAN cell named."""
    found = {}
    for cell in cells:
        subckt = cdl.read(cdl_pattern.format(cell=cell), cell)
        found[cell] = (list(subckt.ports), weak.diffusion_pins(subckt))
    return found


def spice_instances(text, known):
    """(instance, cell, {port: net}) for each X line that names a known cell."""
    instances = []
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or not words[0][:1].upper() == "X":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if not nets:
            raise FanoutError(f"instance {words[0]} has no cell")
        cell = nets[-1]
        if cell not in known:
            continue
        ports = known[cell][0]
        if len(nets) - 1 != len(ports):
            raise FanoutError(f"instance {words[0]} of {cell} has {len(nets) - 1} nets for {len(ports)} ports")
        instances.append((words[0], cell, dict(zip(ports, nets[:-1]))))
    return instances


INSTANCE = re.compile(r"\b([A-Za-z_][\w$]*)\s+(\\?[\w$.\[\]]+)\s*\((\s*\..*?)\)\s*;", re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def verilog_instances(text, known):
    """(instance, cell, {port: net}) for each named-port instance of a known cell."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.DOTALL)
    instances = []
    for match in INSTANCE.finditer(text):
        cell, name, body = match.groups()
        if cell not in known:
            continue
        connections = dict(CONNECTION.findall(body))
        if not connections:
            raise FanoutError(f"instance {name} of {cell} has no named connection")
        instances.append((name, cell, connections))
    return instances


def count(instances, known):
    """net: [(instance, pin)] over the pins that drive diffusion."""
    nets = {}
    for name, cell, connections in instances:
        for pin in known[cell][1]:
            if pin not in connections:
                raise FanoutError(f"instance {name} of {cell} leaves pin {pin} unconnected")
            nets.setdefault(connections[pin], []).append((name, pin))
    return nets


def check(instances, known):
    crowded = {net: pins for net, pins in count(instances, known).items() if len(pins) > LIMIT}
    if crowded:
        net, pins = sorted(crowded.items())[0]
        listed = ", ".join(f"{name}.{pin}" for name, pin in pins)
        raise FanoutError(f"net {net} has {len(pins)} diffusion-driving pins ({listed}), more than {LIMIT}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ucan.fanout", description=__doc__)
    parser.add_argument("netlists", nargs="+", help="SPICE (.sp, .spice, .cdl) or Verilog (.v)")
    parser.add_argument("--cells", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        known = diffusion(arguments.cells)
        for path in arguments.netlists:
            try:
                text = Path(path).read_text()
            except OSError as error:
                raise FanoutError(f"{path}: {error.strerror}") from None
            reader = verilog_instances if path.endswith(".v") else spice_instances
            instances = reader(text, known)
            check(instances, known)
            print(f"{path}: {len(instances)} UCAN instances, at most {LIMIT} diffusion-driving pins on every net")
    except (cdl.CdlError, FanoutError) as error:
        print(f"fanout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
