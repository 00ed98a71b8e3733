"""Liberty in the kit's form: writing the characteriser's tables, and reading Liberty back."""

import re
from dataclasses import dataclass, field

from ucan import logic

DELAY_TEMPLATE = "TIMING_DELAY_7x7"
POWER_TEMPLATE = "POWER_7x7"
GENERATOR = "python3 -m ucan.characterise"


class LibertyError(Exception):
    pass


# WHAT THE CHARACTERISER HANDS OVER

@dataclass
class Condition:
    """A set of side states; its when is their sum, as Liberty and SDF write it."""
    states: list

    @property
    def when(self):
        terms = [logic.when(state) for state in self.states]
        return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)

    @property
    def sdf_cond(self):
        terms = [logic.sdf_cond(state) for state in self.states]
        return " || ".join(f"({term})" for term in terms)


@dataclass
class Arc:
    related_pin: str
    sense: str             # positive_unate, negative_unate or non_unate
    condition: Condition   # None for the default arc
    tables: dict           # cell_rise, cell_fall, rise_transition, fall_transition (ns)
    fastest: bool = False  # a single fastest state's own arc, for hold


@dataclass
class Power:
    related_pin: str
    condition: Condition
    rise: list             # pJ
    fall: list


@dataclass
class OutputData:
    function: str
    timing: list = field(default_factory=list)
    power: list = field(default_factory=list)


@dataclass
class CellData:
    name: str
    area: float
    footprint: str
    leakage: list = field(default_factory=list)   # (when, pW)
    inputs: dict = field(default_factory=dict)    # pin: (rise capacitance, fall capacitance) in pF
    outputs: dict = field(default_factory=dict)   # pin: OutputData


# WRITING

def number(value):
    text = f"{value:.6g}"
    if text in ("-0", "nan", "inf", "-inf"):
        if text == "-0":
            return "0"
        raise LibertyError(f"cannot write the number {value}")
    return text


def _index(values):
    return ", ".join(number(value) for value in values)


def _table(lines, indent, kind, template, values, slews, loads):
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{kind} table is not {len(slews)} by {len(loads)}")
    pad = " " * indent
    lines.append(f"{pad}{kind} ({template}) {{")
    lines.append(f'{pad}  index_1 ("{_index(slews)}");')
    lines.append(f'{pad}  index_2 ("{_index(loads)}");')
    lines.append(f"{pad}  values ( \\")
    rows = [f'{pad}    "{_index(row)}"' for row in values]
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def _cell(lines, cell, slews, loads):
    lines.append(f"  cell ({cell.name}) {{")
    lines.append(f"    area : {number(cell.area)};")
    lines.append(f'    cell_footprint : "{cell.footprint}";')
    if not cell.leakage:
        raise LibertyError(f"{cell.name}: no leakage")
    mean = sum(value for _, value in cell.leakage) / len(cell.leakage)
    lines.append(f"    cell_leakage_power : {number(mean)};")
    for when, value in cell.leakage:
        lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]

    for pin, data in cell.outputs.items():
        lines += [f"    pin ({pin}) {{",
                  '      direction : "output";',
                  f'      function : "({data.function})";',
                  f"      min_capacitance : {number(loads[0])};",
                  f"      max_capacitance : {number(loads[-1])};"]
        for arc in data.timing:
            lines += ["      timing () {", f'        related_pin : "{arc.related_pin}";']
            if arc.condition is not None:
                lines.append(f'        sdf_cond : "{arc.condition.sdf_cond}";')
            lines += [f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            if arc.condition is not None:
                lines.append(f'        when : "{arc.condition.when}";')
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                _table(lines, 8, kind, DELAY_TEMPLATE, arc.tables[kind], slews, loads)
            lines.append("      }")
        for power in data.power:
            lines += ["      internal_power () {", f'        related_pin : "{power.related_pin}";']
            if power.condition is not None:
                lines.append(f'        when : "{power.condition.when}";')
            _table(lines, 8, "rise_power", POWER_TEMPLATE, power.rise, slews, loads)
            _table(lines, 8, "fall_power", POWER_TEMPLATE, power.fall, slews, loads)
            lines.append("      }")
        lines.append("    }")

    for pin, (rise, fall) in cell.inputs.items():
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";',
                  f"      max_transition : {number(slews[-1])};",
                  f"      capacitance : {number(max(rise, fall))};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};",
                  "    }"]
    lines.append("  }")


def write(name, corner, cells, slews, loads):
    lines = ["/* Generated by python3 -m ucan.characterise from the cells' extracted netlists; do not edit. */",
             "",
             f"library ({name}) {{",
             f'  comment : "UCAN carry-save cells for sg13g2_stdcell, {corner.name}";',
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.006;",
             "  default_input_pin_cap : 0.006;",
             "  default_leakage_power_density : 0;",
             f"  default_max_capacitance : {number(loads[-1])};",
             f"  default_max_transition : {number(slews[-1])};",
             "  default_output_pin_cap : 0;",
             "  in_place_swap_mode : match_footprint;",
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  nom_process : 1;",
             f"  nom_temperature : {number(corner.temp)};",
             f"  nom_voltage : {number(corner.vdd)};",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {number(corner.temp)};",
             f"    voltage : {number(corner.vdd)};",
             "  }",
             f"  default_operating_conditions : {name};",
             f"  lu_table_template ({DELAY_TEMPLATE}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{_index(slews)}");',
             f'    index_2 ("{_index(loads)}");',
             "  }",
             f"  power_lut_template ({POWER_TEMPLATE}) {{",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{_index(slews)}");',
             f'    index_2 ("{_index(loads)}");',
             "  }"]
    for cell in cells:
        _cell(lines, cell, slews, loads)
    lines += ["}", ""]
    return "\n".join(lines)


# READING

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)   # simple and complex attributes, last one wins
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.args and group.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has {len(found)} {kind} "
                               f"groups{' named ' + name if name else ''}, not one")
        return found[0]

    def values(self):
        """The values of a table group, as rows of floats."""
        if "values" not in self.attributes:
            raise LibertyError(f"{self.kind} has no values")
        try:
            return [[float(word) for word in row.split(",")] for row in self.attributes["values"]]
        except ValueError:
            raise LibertyError(f"{self.kind} has values that are not numbers") from None

    def index(self, number):
        key = f"index_{number}"
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} has no {key}")
        return [float(word) for word in self.attributes[key][0].split(",")]


TOKENS = re.compile(r'\s+|/\*.*?\*/|\\\n|"((?:[^"\\]|\\.)*)"|([A-Za-z0-9_.+\-!&|^*\[\]\']+)|([(){}:;,])',
                    re.DOTALL)


def _tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: cannot read '{text[position:position + 20]}'")
        string, word, punctuation = match.groups()
        if string is not None:
            tokens.append(("string", string))
        elif word is not None:
            tokens.append(("word", word))
        elif punctuation is not None:
            tokens.append(("mark", punctuation))
        position = match.end()
    return tokens


def parse(text):
    tokens = _tokens(text)
    position = 0

    def expect(mark):
        nonlocal position
        if position >= len(tokens) or tokens[position] != ("mark", mark):
            found = tokens[position][1] if position < len(tokens) else "the end"
            raise LibertyError(f"expected '{mark}', found '{found}'")
        position += 1

    def statements(group):
        nonlocal position
        while position < len(tokens) and tokens[position] != ("mark", "}"):
            kind, name = tokens[position]
            if kind != "word":
                raise LibertyError(f"expected a name, found '{name}'")
            position += 1
            if position < len(tokens) and tokens[position] == ("mark", ":"):
                position += 1
                if position >= len(tokens) or tokens[position][0] == "mark":
                    raise LibertyError(f"{name} has no value")
                group.attributes[name] = tokens[position][1]
                position += 1
                expect(";")
                continue
            expect("(")
            args = []
            while position < len(tokens) and tokens[position] != ("mark", ")"):
                if tokens[position] != ("mark", ","):
                    args.append(tokens[position][1])
                position += 1
            expect(")")
            if position < len(tokens) and tokens[position] == ("mark", "{"):
                position += 1
                child = Group(name, args)
                statements(child)
                expect("}")
                group.groups.append(child)
            else:
                group.attributes[name] = args
                if position < len(tokens) and tokens[position] == ("mark", ";"):
                    position += 1

    top = Group("file", [])
    statements(top)
    if position != len(tokens):
        raise LibertyError(f"unexpected '{tokens[position][1]}'")
    libraries = top.find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{len(libraries)} library groups, not one")
    return libraries[0]


def read(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
