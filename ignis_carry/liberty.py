"""Liberty writer and reader"""
import math
import re
from pathlib import Path

import numpy as np


class LibertyError(ValueError):
    pass


TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "current_unit": "1uA",
    "pulling_resistance_unit": "1kohm",
    "leakage_power_unit": "1pW",
}
THRESHOLDS = {"slew_low": 10, "slew_high": 90, "delay": 50}


def library_name(corner_name):
    return f"ignis_carry_{corner_name}"


# Writing

def _number(value, where):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"{where}: value {value!r} is not finite")
    return f"{value:.6g}"


def _positive(value, where):
    if value is None:
        raise LibertyError(f"{where}: missing")
    if not float(value) > 0:
        raise LibertyError(f"{where}: {value!r} is not positive")
    return _number(value, where)


def _quoted_list(values, where):
    return '"' + ", ".join(_number(value, where) for value in values) + '"'


def _table(kind, template, values, slews, loads, where, indent, positive=False, nonzero=False):
    if values is None:
        raise LibertyError(f"{where}: table {kind} is missing")
    table = np.asarray(values, dtype=float)
    if table.shape != (len(slews), len(loads)):
        raise LibertyError(f"{where}: table {kind} is {table.shape}, not {len(slews)} by {len(loads)}")
    if positive and not np.all(table > 0):
        raise LibertyError(f"{where}: table {kind} holds a value that is not positive")
    # A measured delay is never exactly zero, so a zero here stands for a lost value
    if nonzero and np.any(table == 0):
        raise LibertyError(f"{where}: table {kind} holds a zero")
    pad = " " * indent
    rows = [pad + "    " + _quoted_list(row, f"{where} {kind}") for row in table]
    return [
        f"{pad}{kind} ({template}) {{",
        f"{pad}  index_1 ({_quoted_list(slews, where)});",
        f"{pad}  index_2 ({_quoted_list(loads, where)});",
        f"{pad}  values ( \\",
        ", \\\n".join(rows) + " \\",
        f"{pad}  );",
        f"{pad}}}",
    ]


def _function(text):
    return "(" + text.replace("~", "!") + ")"


def _input_pin(pin, where):
    lines = [
        f"    pin ({pin['name']}) {{",
        "      direction : input;",
        f"      capacitance : {_positive(pin.get('capacitance'), where + ' capacitance')};",
        f"      rise_capacitance : {_positive(pin.get('rise_capacitance'), where + ' rise_capacitance')};",
        f"      fall_capacitance : {_positive(pin.get('fall_capacitance'), where + ' fall_capacitance')};",
    ]
    for key in ("rise_capacitance_range", "fall_capacitance_range"):
        if key in pin:
            low, high = pin[key]
            if not 0 < low <= high:
                raise LibertyError(f"{where}: {key} ({low}, {high}) is not an ordered positive range")
            lines.append(f"      {key} ({_number(low, where)}, {_number(high, where)});")
    lines.append(f"      max_transition : {_positive(pin.get('max_transition'), where + ' max_transition')};")
    lines.append("    }")
    return lines


def _output_pin(pin, slews, loads, templates, where):
    if not pin.get("function"):
        raise LibertyError(f"{where}: no function")
    if not pin.get("timing"):
        raise LibertyError(f"{where}: no timing group")
    lines = [
        f"    pin ({pin['name']}) {{",
        "      direction : output;",
        f'      function : "{_function(pin["function"])}";',
        f"      max_capacitance : {_positive(pin.get('max_capacitance'), where + ' max_capacitance')};",
    ]
    if "min_capacitance" in pin:
        lines.append(f"      min_capacitance : {_positive(pin['min_capacitance'], where + ' min_capacitance')};")
    for timing in pin["timing"]:
        label = f"{where} timing from {timing.get('related_pin')} when {timing.get('when')}"
        if timing.get("timing_sense") not in ("positive_unate", "negative_unate", "non_unate"):
            raise LibertyError(f"{label}: bad timing_sense {timing.get('timing_sense')!r}")
        lines += [
            "      timing () {",
            f'        related_pin : "{timing["related_pin"]}";',
            f"        timing_sense : {timing['timing_sense']};",
            "        timing_type : combinational;",
        ]
        if timing.get("when"):
            lines.append(f'        when : "{timing["when"]}";')
            lines.append(f'        sdf_cond : "{timing["sdf_cond"]}";')
        for kind in TIMING_TABLES:
            transition = kind.endswith("transition")
            lines += _table(kind, templates["delay"], timing.get(kind), slews, loads, label, 8,
                            positive=transition, nonzero=not transition)
        lines.append("      }")
    for power in pin.get("internal_power", []):
        label = f"{where} internal_power from {power.get('related_pin')} when {power.get('when')}"
        lines += ["      internal_power () {", f'        related_pin : "{power["related_pin"]}";']
        if power.get("when"):
            lines.append(f'        when : "{power["when"]}";')
        for kind in POWER_TABLES:
            lines += _table(kind, templates["power"], power.get(kind), slews, loads, label, 8)
        lines.append("      }")
    lines.append("    }")
    return lines


def format_library(corner, cells, slews, loads, command):
    """Text of a whole library: header, templates and cells.

    corner has name, process, vdd and temp. Each cell is a dict in library
    units (ns, pF, pW, pJ), as run.cell_data returns it.
    """
    name = library_name(corner.name)
    size = f"{len(slews)}x{len(loads)}"
    templates = {"delay": f"delay_template_{size}", "power": f"energy_template_{size}"}
    low, high, middle = THRESHOLDS["slew_low"], THRESHOLDS["slew_high"], THRESHOLDS["delay"]
    lines = [
        "/*",
        f" * {name}: ignis-carry cells at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C).",
        f" * Generated by `{command}`. Do not edit.",
        f" * Input edges are straight ramps. Slews are taken between {low}% and {high}% of the",
        f" * supply, delays between the {middle}% points of input and output.",
        " */",
        f"library ({name}) {{",
        f'  comment : "straight-ramp input, slews {low}/{high}, delays {middle}/{middle}";',
        "  delay_model : table_lookup;",
    ]
    lines += [f'  {key} : "{value}";' for key, value in UNITS.items()]
    lines += [
        "  capacitive_load_unit (1,pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {_number(corner.temp, 'temperature')};",
        f"  nom_voltage : {_number(corner.vdd, 'voltage')};",
    ]
    for edge in ("rise", "fall"):
        lines += [
            f"  input_threshold_pct_{edge} : {middle};",
            f"  output_threshold_pct_{edge} : {middle};",
            f"  slew_lower_threshold_pct_{edge} : {low};",
            f"  slew_upper_threshold_pct_{edge} : {high};",
        ]
    lines += [
        "  slew_derate_from_library : 1;",
        "  default_fanout_load : 1;",
        f"  default_max_transition : {_number(slews[-1], 'slews')};",
        f"  default_max_capacitance : {_number(loads[-1], 'loads')};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {_number(corner.temp, 'temperature')};",
        f"    voltage : {_number(corner.vdd, 'voltage')};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  lu_table_template ({templates['delay']}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_quoted_list(slews, 'slews')});",
        f"    index_2 ({_quoted_list(loads, 'loads')});",
        "  }",
        f"  power_lut_template ({templates['power']}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_quoted_list(slews, 'slews')});",
        f"    index_2 ({_quoted_list(loads, 'loads')});",
        "  }",
    ]
    if not cells:
        raise LibertyError(f"{name}: no cells")
    for cell in cells:
        where = cell.get("name", "?")
        if not cell.get("leakage"):
            raise LibertyError(f"{where}: no leakage states")
        lines += [
            f"  cell ({cell['name']}) {{",
            f"    area : {_positive(cell.get('area'), where + ' area')};",
            f"    cell_leakage_power : {_positive(cell.get('cell_leakage_power'), where + ' cell_leakage_power')};",
        ]
        for condition, value in cell["leakage"]:
            lines += [
                "    leakage_power () {",
                f"      value : {_positive(value, f'{where} leakage when {condition}')};",
                f'      when : "{condition}";',
                "    }",
            ]
        pins = cell.get("pins", [])
        if not any(pin["direction"] == "output" for pin in pins):
            raise LibertyError(f"{where}: no output pin")
        for pin in pins:
            label = f"{where} pin {pin['name']}"
            if pin["direction"] == "input":
                lines += _input_pin(pin, label)
            elif pin["direction"] == "output":
                lines += _output_pin(pin, slews, loads, templates, label)
            else:
                raise LibertyError(f"{label}: direction {pin['direction']!r}")
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(path, corner, cells, slews, loads, command):
    text = format_library(corner, cells, slews, loads, command)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Reading

class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else None

    def value(self, name, default=None):
        if name in self.attributes:
            return self.attributes[name]
        if default is not None:
            return default
        raise LibertyError(f"{self.kind} ({self.name}): no attribute {name}")

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        found = [group for group in self.children(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({self.name}): {len(found)} groups {kind} ({name or ''}), not one")
        return found[0]

    def table(self, kind):
        """index_1, index_2 and values of one table group, as arrays."""
        found = self.children(kind)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({self.name}): {len(found)} tables {kind}, not one")
        group = found[0]
        try:
            first = _floats(group.complex["index_1"][0])
            second = _floats(group.complex["index_2"][0])
            rows = [_floats([row]) for row in group.complex["values"][0]]
        except KeyError as missing:
            raise LibertyError(f"{kind}: no {missing}") from None
        values = np.array(rows)
        if values.shape != (len(first), len(second)):
            raise LibertyError(f"{kind}: values are {values.shape}, index is {len(first)} by {len(second)}")
        return first, second, values


def _floats(strings):
    try:
        return np.array([float(value) for text in strings for value in text.split(",") if value.strip()])
    except ValueError:
        raise LibertyError(f"bad numbers {strings!r}") from None


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.DOTALL)


def _tokens(text):
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"cannot read Liberty at character {position}: {text[position:position + 30]!r}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token.startswith("//") or token == "\\\n":
            continue
        yield token


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """Top group of a Liberty text."""
    tokens = list(_tokens(text))
    top, position = _statement(tokens, 0)
    if not isinstance(top, Group):
        raise LibertyError("Liberty text does not begin with a group")
    if position != len(tokens):
        raise LibertyError(f"text after the top group: {' '.join(tokens[position:position + 5])}")
    return top


def _expect(tokens, position, token):
    if position >= len(tokens) or tokens[position] != token:
        found = tokens[position] if position < len(tokens) else "end of text"
        raise LibertyError(f"expected {token!r}, found {found!r}")
    return position + 1


def _statement(tokens, position):
    if position >= len(tokens):
        raise LibertyError("unexpected end of text")
    name = tokens[position]
    position += 1
    if position < len(tokens) and tokens[position] == ":":
        value = tokens[position + 1] if position + 1 < len(tokens) else None
        if value is None or value in "{}();:,":
            raise LibertyError(f"attribute {name} has no value")
        position += 2
        if position < len(tokens) and tokens[position] == ";":
            position += 1
        return ("attribute", name, _unquote(value)), position
    position = _expect(tokens, position, "(")
    args = []
    while position < len(tokens) and tokens[position] != ")":
        if tokens[position] != ",":
            args.append(_unquote(tokens[position]))
        position += 1
    position = _expect(tokens, position, ")")
    if position < len(tokens) and tokens[position] == "{":
        group = Group(name, args)
        position += 1
        while position < len(tokens) and tokens[position] != "}":
            item, position = _statement(tokens, position)
            if isinstance(item, Group):
                group.groups.append(item)
            elif item[0] == "complex":
                group.complex.setdefault(item[1], []).append(item[2])
            else:
                group.attributes[item[1]] = item[2]
        position = _expect(tokens, position, "}")
        return group, position
    if position < len(tokens) and tokens[position] == ";":
        position += 1
    return ("complex", name, args), position


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
