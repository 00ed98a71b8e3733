"""Hand-written CDL: subcircuits, ports, pin directions and device sizes."""

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}  # to um; a bare number is in metres


class CdlError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um
    l: float  # um
    m: int = 1
    ng: int = 1

    @property
    def kind(self):
        return "n" if self.model.endswith("nmos") else "p"


@dataclass
class Subckt:
    name: str
    ports: list
    directions: dict
    devices: dict


def _length(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unp]?)", text.strip())
    if not match:
        raise CdlError(f"{where}: cannot read length '{text}'")
    number, unit = match.groups()
    return round(float(number) * SCALE[unit], 6)


def subckt_ports(path, name):
    """Ports of subcircuit NAME in a SPICE or CDL file, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CdlError(f"{path}: {error.strerror}") from None
    for line in joined_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise CdlError(f"{path}: subcircuit {name} has no ports")
            return ports
    raise CdlError(f"{path}: no subcircuit {name}")


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise CdlError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def read(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CdlError(f"{path}: {error.strerror}") from None
    return parse(text, name, path.name)


def parse(text, name, source="CDL"):
    found = None
    for number, line in enumerate(joined_lines(text), 1):
        where = f"{source}, statement {number}"
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if found is None:
            if head == ".SUBCKT" and len(words) >= 2 and words[1] == name:
                found = Subckt(name, words[2:], {}, {})
            continue
        if head == ".ENDS":
            break
        if head == ".SUBCKT":
            raise CdlError(f"{where}: subcircuit {name} has no .ENDS")
        if line.startswith("*.PININFO"):
            for item in words[1:]:
                pin, _, mode = item.partition(":")
                if not pin or mode not in ("I", "O", "B"):
                    raise CdlError(f"{where}: garbled *.PININFO entry '{item}'")
                if pin in found.directions:
                    raise CdlError(f"{where}: *.PININFO lists pin {pin} twice")
                found.directions[pin] = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}[mode]
            continue
        if line.startswith("*"):
            continue
        if head.startswith("M"):
            device = _mos(words, where)
            if device.name in found.devices:
                raise CdlError(f"{where}: device {device.name} appears twice")
            found.devices[device.name] = device
            continue
        raise CdlError(f"{where}: cannot read '{line}'")
    else:
        if found is None:
            raise CdlError(f"{source}: no subcircuit {name}")
        raise CdlError(f"{source}: subcircuit {name} has no .ENDS")
    if found is None:
        raise CdlError(f"{source}: no subcircuit {name}")
    heads = [line.split()[:2] for line in joined_lines(text)]
    if sum(1 for head in heads if len(head) == 2 and head[0].upper() == ".SUBCKT" and head[1] == name) > 1:
        raise CdlError(f"{source}: subcircuit {name} is defined more than once")
    if not found.devices:
        raise CdlError(f"{source}: subcircuit {name} has no devices")
    if set(found.directions) != set(found.ports):
        raise CdlError(f"{source}: PININFO of {name} does not list exactly its ports {found.ports}")
    return found


def _mos(words, where):
    if len(words) < 6:
        raise CdlError(f"{where}: a MOS device needs four nodes and a model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MOS_MODELS:
        raise CdlError(f"{where}: model '{model}' is not one of {', '.join(MOS_MODELS)}")
    values = {}
    for item in words[6:]:
        key, equals, value = item.partition("=")
        if not equals:
            raise CdlError(f"{where}: cannot read parameter '{item}'")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise CdlError(f"{where}: device {name} has no {key}")
    try:
        m, ng = int(values.get("m", "1")), int(values.get("ng", "1"))
    except ValueError:
        raise CdlError(f"{where}: device {name} has a non-integer m or ng") from None
    return Device(name, drain, gate, source, bulk, model,
                  _length(values["w"], where), _length(values["l"], where), m, ng)
