"""Input pins that drive diffusion, of any UCAN cells, counted on each net of a netlist."""

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ucan import ROOT, cdl, weak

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
    for line in cdl.joined_lines(text):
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


MODELS = str(ROOT / "cells" / "{cell}" / "{cell}.v")


def yosys(path, commands, outputs):
    """{output: JSON} from Yosys reading one Verilog file and running commands."""
    if shutil.which("yosys") is None:
        raise FanoutError(f"{path}: yosys is not on PATH, so the Verilog cannot be read")
    with tempfile.TemporaryDirectory(prefix="fanout") as folder:
        work = Path(folder)
        try:
            shutil.copyfile(path, work / "netlist.v")
        except OSError as error:
            raise FanoutError(f"{path}: {error.strerror}") from None
        script = "; ".join(["read_verilog netlist.v", *commands])
        try:
            result = subprocess.run(["yosys", "-q", "-p", script], cwd=work, capture_output=True, text=True,
                                    timeout=600)
        except subprocess.TimeoutExpired:
            raise FanoutError(f"{path}: yosys did not finish within 600 s") from None
        if result.returncode != 0:
            lines = [line for line in (result.stderr + result.stdout).splitlines() if "ERROR" in line]
            message = lines[0] if lines else f"yosys exited with status {result.returncode}"
            if message.startswith("netlist.v:"):
                message = str(path) + message[len("netlist.v"):]
            raise FanoutError(f"yosys cannot read {path}: {message}")
        try:
            return {name: json.loads((work / name).read_text()) for name in outputs}
        except (OSError, ValueError) as error:
            raise FanoutError(f"{path}: no Yosys JSON ({error})") from None


def verilog_ports(cell, models, found):
    """Ports of a cell in the order of its Verilog model's module header."""
    if cell not in found:
        path = models.format(cell=cell)
        modules = yosys(path, ["write_json model.json"], ["model.json"])["model.json"]["modules"]
        if cell not in modules:
            raise FanoutError(f"{path} has no module {cell}")
        found[cell] = list(modules[cell]["ports"])
    return found[cell]


def net_names(module):
    """bit: the name of its net, preferring public names nearest the top."""
    names = {}
    order = sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], item[0].count("."), item[0]))
    for net, entry in order:
        bits = entry["bits"]
        offset = entry.get("offset", 0)
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            if len(bits) == 1 and offset == 0:
                names[bit] = net
            else:
                index = offset + (len(bits) - 1 - position if entry.get("upto") else position)
                names[bit] = f"{net}[{index}]"
    return names


def net_of(bits, names, instance, pin):
    """The net on a one-bit pin, or None when it is left open, undriven or floating."""
    if len(bits) > 1:
        raise FanoutError(f"instance {instance} connects {len(bits)} bits to pin {pin}")
    if not bits or bits[0] in ("x", "z"):
        return None
    if bits[0] in ("0", "1"):
        return f"1'b{bits[0]}"
    return names.get(bits[0], f"bit {bits[0]}")


def verilog_instances(path, known, models=MODELS):
    """(instance, cell, {port: net}) for every instance of a known cell, read by Yosys with the hierarchy flattened.

    Every module that no other module instantiates is counted on its own. When there are several, their nets are
    named module/net so that equal names in two modules stay apart.
    """
    design = yosys(path, ["hierarchy", "write_json hierarchy.json", "flatten", "write_json flat.json"],
                   ["hierarchy.json", "flat.json"])
    modules = design["hierarchy.json"]["modules"]
    flat = design["flat.json"]["modules"]

    # MODULES TO COUNT
    for name, module in modules.items():
        if (name in known or name.startswith("ucan_")) and "blackbox" not in module.get("attributes", {}):
            raise FanoutError(f"{path} defines module {name}, which would hide the cell's pins")
    used = {cell["type"] for module in modules.values() for cell in module["cells"].values()}
    tops = [name for name, module in modules.items()
            if name not in used and "blackbox" not in module.get("attributes", {})]
    if not tops:
        raise FanoutError(f"{path} has no module")

    # INSTANCES OF UCAN CELLS
    instances = []
    ports = {}
    for top in tops:
        names = net_names(flat[top])
        prefix = f"{top}/" if len(tops) > 1 else ""
        for instance, entry in flat[top]["cells"].items():
            cell = entry["type"]
            if cell not in known:
                if cell.startswith("ucan_"):
                    raise FanoutError(f"instance {instance} is of {cell}, which is not among the cells read")
                continue
            connections = entry["connections"]
            positional = [port for port in connections if port.startswith("$")]
            if positional:
                order = verilog_ports(cell, models, ports)
                if len(positional) != len(connections) or len(connections) != len(order):
                    raise FanoutError(f"instance {instance} of {cell} has {len(connections)} connections "
                                      f"for {len(order)} ports")
                connections = {order[int(port[1:]) - 1]: bits for port, bits in connections.items()}
            nets = {}
            for pin, bits in connections.items():
                net = net_of(bits, names, instance, pin)
                if net is not None:
                    nets[pin] = prefix + net
            instances.append((instance, cell, nets))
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
            if path.endswith(".v"):
                instances = verilog_instances(path, known)
            else:
                try:
                    text = Path(path).read_text()
                except OSError as error:
                    raise FanoutError(f"{path}: {error.strerror}") from None
                instances = spice_instances(text, known)
            check(instances, known)
            print(f"{path}: {len(instances)} UCAN instances, at most {LIMIT} diffusion-driving pins on every net")
    except (cdl.CdlError, FanoutError) as error:
        print(f"fanout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
