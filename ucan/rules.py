"""The kit's layer numbers and design-rule values, read from tech/sg13g2_rules.toml."""

import tomllib
from pathlib import Path

from . import ROOT

RULES_FILE = ROOT / "tech" / "sg13g2_rules.toml"


class RuleError(Exception):
    pass


class Rules:
    def __init__(self, path=RULES_FILE):
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise RuleError(f"rule table {path} does not exist") from None
        except tomllib.TOMLDecodeError as error:
            raise RuleError(f"rule table {path} cannot be read: {error}") from None
        self.path = path
        self.document = data.get("document", "")
        self._layers = data.get("layers", {})
        self._rules = data.get("rules", {})
        self.grid = data.get("grid", {}).get("drawing_um")
        if not self.grid:
            raise RuleError(f"rule table {path} has no drawing grid")

    def __call__(self, name):
        """A rule's value in um (um2 for areas)."""
        try:
            entry = self._rules[name]
            return float(entry["value"])
        except (KeyError, TypeError, ValueError):
            raise RuleError(f"rule {name} is missing from {self.path.name}") from None

    def section(self, name):
        self(name)
        return self._rules[name].get("section", "")

    def layer(self, name):
        try:
            number, datatype = self._layers[name]
            return int(number), int(datatype)
        except (KeyError, TypeError, ValueError):
            raise RuleError(f"layer {name} is missing from {self.path.name}") from None

    def names(self):
        return sorted(self._rules)

    def layer_names(self):
        return sorted(self._layers)
