"""The cells' logic functions and pins, as the characteriser and the Verilog writer read them."""

from dataclasses import dataclass
from pathlib import Path

from ucan import cdl, logic

SUPPLIES = ("VDD", "VSS")

# Output functions in Liberty's syntax, with a one-line description for the Verilog model
CELLS = {
    "ucan_maj3_1": ("Majority of three", {"X": "(A&B)|(A&C)|(B&C)"}),
    "ucan_fa_1": ("Full adder", {"CO": "(A&B)|(A&CI)|(B&CI)", "S": "A^B^CI"}),
    "ucan_fa14_1": ("Full adder, 14-transistor type with an input-gated restore and carry stacks", {"CO": "(A&B)|(A&CI)|(B&CI)", "S": "A^B^CI"}),
    "ucan_ha_1": ("Half adder", {"CO": "A&B", "S": "A^B"}),
}

# Measurement fixtures, characterised as the cells are but never shipped; each is loaded from a given CDL
FIXTURES = {
    "xnfa_standin": ("Stand-in for ucan_xnfa_1: three kit XNOR2 into ucan_fa_1, a measurement fixture",
                     {"CO": "(!(A0^W0)&!(A1^W1))|(!(A0^W0)&!(A2^W2))|(!(A1^W1)&!(A2^W2))",
                      "S": "!(A0^W0)^!(A1^W1)^!(A2^W2)"}),
}


class LibraryError(Exception):
    pass


@dataclass
class Cell:
    name: str
    description: str
    ports: list     # the CDL's order, supplies included
    inputs: list
    outputs: list
    functions: dict  # output: parse tree
    texts: dict      # output: function as written

    def value(self, output, state):
        return logic.evaluate(self.functions[output], state)

    @property
    def footprint(self):
        return self.name.rsplit("_", 1)[0]


def load(name, cdl_path=None):
    if name in CELLS:
        description, texts = CELLS[name]
        cdl_path = Path(cdl_path or f"cells/{name}/{name}.cdl")
    elif name in FIXTURES:
        if not cdl_path:
            raise LibraryError(f"{name}: a fixture has no CDL under cells/, so its CDL path must be given")
        description, texts = FIXTURES[name]
        cdl_path = Path(cdl_path)
    else:
        raise LibraryError(f"{name}: no function in ucan/library.py")
    subckt = cdl.read(cdl_path, name)

    directions = subckt.directions
    inputs = [port for port in subckt.ports if directions.get(port) == "INPUT"]
    outputs = [port for port in subckt.ports if directions.get(port) == "OUTPUT"]
    others = [port for port in subckt.ports
              if port not in inputs and port not in outputs and port not in SUPPLIES]
    if others:
        raise LibraryError(f"{name}: ports {', '.join(others)} are neither inputs, outputs nor supplies")
    if sorted(outputs) != sorted(texts):
        raise LibraryError(f"{name}: the CDL's outputs {outputs} differ from the functions' {sorted(texts)}")

    functions = {}
    for output, text in texts.items():
        try:
            functions[output] = logic.parse(text)
        except logic.LogicError as error:
            raise LibraryError(f"{name}.{output}: {error}") from None
        unknown = logic.names(functions[output]) - set(inputs)
        if unknown:
            raise LibraryError(f"{name}.{output}: function names {', '.join(sorted(unknown))}, "
                               f"which are not inputs")
    return Cell(name, description, list(subckt.ports), inputs, outputs, functions, dict(texts))
