"""Liberty for the dovetail cells: the writer, a small reader and table lookup."""

import re
from dataclasses import dataclass, field

SUPPLIES = ("VDD", "VDDIO", "VSS")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")


class LibertyError(ValueError):
    pass


@dataclass
class Table:
    index_1: list            # input slew, ns
    index_2: list            # output load, pF
    values: list             # values[slew][load]

    def __post_init__(self):
        if len(self.values) != len(self.index_1) or any(
                len(row) != len(self.index_2) for row in self.values):
            raise LibertyError(
                f"table of {len(self.values)} rows does not fit "
                f"{len(self.index_1)} by {len(self.index_2)} indices")

    def span(self):
        flat = [value for row in self.values for value in row]
        return min(flat), max(flat)


@dataclass
class Arc:
    related_pin: str
    pin: str
    sense: str
    tables: dict             # cell_rise, cell_fall, rise_transition, fall_transition
    energy: dict             # rise_power, fall_power, pJ


@dataclass
class Pin:
    name: str
    direction: str
    power: str               # VDD or VDDIO
    function: str = ""
    capacitance: tuple = ()  # (rise, fall) in pF, inputs only
    max_transition: float = 0.0
    max_capacitance: float = 0.0


@dataclass
class CellView:
    name: str
    area: float
    kind: str = "logic"      # logic, tap or fill
    pins: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)   # (when, pW)


@dataclass
class Conditions:
    name: str
    process: str
    vdd: float
    vddio: float
    temp: float


# Writer

def _number(value):
    return f"{value:.6g}"


def _quoted_list(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _table_lines(kind, template, table, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  index_1 ({_quoted_list(table.index_1)});",
             f"{pad}  index_2 ({_quoted_list(table.index_2)});",
             f"{pad}  values ( \\"]
    rows = [f"{pad}    {_quoted_list(row)}" for row in table.values]
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def _rails(conditions):
    return {"VDD": conditions.vdd, "VDDIO": conditions.vddio, "VSS": 0.0}


def _check_arc(cell, arc):
    missing = [kind for kind in TIMING_TABLES if kind not in arc.tables]
    missing += [kind for kind in ENERGY_TABLES if kind not in arc.energy]
    if missing:
        raise LibertyError(f"{cell.name} {arc.related_pin}->{arc.pin} lacks {', '.join(missing)}")


def _templates(cells):
    seen = {}
    for cell in cells:
        for arc in cell.arcs:
            _check_arc(cell, arc)
            for table in [*arc.tables.values(), *arc.energy.values()]:
                key = (tuple(table.index_1), tuple(table.index_2))
                if key not in seen:
                    name = f"{cell.name}_{len(table.index_1)}x{len(table.index_2)}"
                    while name in seen.values():
                        name += "_next"
                    seen[key] = name
    return seen


def _template_of(templates, table):
    return templates[(tuple(table.index_1), tuple(table.index_2))]


def _cell_lines(cell, templates, ranges):
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(cell.area)};"]
    shifter = False
    if cell.kind != "logic":
        lines += [f'    cell_footprint : "{cell.kind}";',
                  "    dont_touch : true;",
                  "    dont_use : true;"]
        if cell.kind == "fill":
            lines.append("    is_filler_cell : true;")
    else:
        lines.append(f'    cell_footprint : "{cell.name.removeprefix("dovetail_")}";')
        powers = {pin.direction: pin.power for pin in cell.pins}
        shifter = powers.get("input") != powers.get("output")
        if shifter:
            low_in, high_in = ranges[powers["input"]]
            low_out, high_out = ranges[powers["output"]]
            kind = "LH" if powers["input"] == "VDD" else "HL"
            lines += ["    is_level_shifter : true;",
                      f"    level_shifter_type : {kind};",
                      f"    input_voltage_range ({_number(low_in)}, {_number(high_in)});",
                      f"    output_voltage_range ({_number(low_out)}, {_number(high_out)});"]

    if cell.leakage:
        total = sum(value for _, value in cell.leakage) / len(cell.leakage)
        lines.append(f"    cell_leakage_power : {_number(total)};")
        for state, value in cell.leakage:
            lines += ["    leakage_power () {",
                      f"      value : {_number(value)};",
                      f'      when : "{state}";',
                      "    }"]

    for supply in SUPPLIES:
        kind = "primary_ground" if supply == "VSS" else "primary_power"
        lines += [f"    pg_pin ({supply}) {{",
                  f"      voltage_name : {supply};",
                  f"      pg_type : {kind};",
                  "    }"]

    for pin in cell.pins:
        domain = "hv" if pin.power == "VDDIO" else "lv"
        lines += [f"    pin ({pin.name}) {{",
                  f"      direction : {pin.direction};",
                  f"      related_power_pin : {pin.power};",
                  "      related_ground_pin : VSS;"]
        if pin.direction == "input":
            if len(pin.capacitance) != 2:
                raise LibertyError(f"{cell.name}/{pin.name} has no capacitance")
            rise, fall = pin.capacitance
            if shifter:
                lines.append("      level_shifter_data_pin : true;")
            lines += [f"      input_voltage : {domain};",
                      f"      capacitance : {_number((rise + fall) / 2)};",
                      f"      rise_capacitance : {_number(rise)};",
                      f"      fall_capacitance : {_number(fall)};",
                      f"      max_transition : {_number(pin.max_transition)};"]
        else:
            lines += [f"      output_voltage : {domain};",
                      f'      function : "{pin.function}";',
                      f"      max_capacitance : {_number(pin.max_capacitance)};"]
            for arc in (arc for arc in cell.arcs if arc.pin == pin.name):
                lines += _arc_lines(cell, arc, templates)
        lines.append("    }")
    lines.append("  }")
    return lines


def _arc_lines(cell, arc, templates):
    _check_arc(cell, arc)
    lines = ["      timing () {",
             f'        related_pin : "{arc.related_pin}";',
             f"        timing_sense : {arc.sense};",
             "        timing_type : combinational;"]
    for kind in TIMING_TABLES:
        table = arc.tables[kind]
        lines += _table_lines(kind, "delay_" + _template_of(templates, table), table, 8)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.related_pin}";']
    for kind in ENERGY_TABLES:
        table = arc.energy[kind]
        lines += _table_lines(kind, "energy_" + _template_of(templates, table), table, 8)
    lines.append("      }")
    return lines


def write(path, conditions, cells, source, ranges=None):
    """Write one corner's library; `source` names what was characterised, for the title line.

    `ranges` gives the (least, greatest) VDD and VDDIO over every corner, for level shifters;
    without it the corner's own rails stand in.
    """
    name = f"dovetail_{conditions.name}"
    rails = _rails(conditions)
    ranges = ranges or {supply: (rails[supply], rails[supply]) for supply in ("VDD", "VDDIO")}
    lines = [f"/* Generated by dovetail.characterise from {source}; do not edit */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0;",
             "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;",
             "  default_leakage_power_density : 0;",
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;",
             f"  nom_temperature : {_number(conditions.temp)};",
             f"  nom_voltage : {_number(conditions.vdd)};"]
    for supply in SUPPLIES:
        lines.append(f"  voltage_map ({supply}, {_number(rails[supply])});")
    for domain, supply in (("lv", "VDD"), ("hv", "VDDIO")):
        rail = _number(rails[supply])
        lines += [f"  input_voltage ({domain}) {{",
                  f"    vil : 0;", f"    vih : {rail};", f"    vimin : 0;", f"    vimax : {rail};",
                  "  }",
                  f"  output_voltage ({domain}) {{",
                  f"    vol : 0;", f"    voh : {rail};", f"    vomin : 0;", f"    vomax : {rail};",
                  "  }"]
    lines += [f"  operating_conditions ({name}) {{",
              "    process : 1;",
              f"    temperature : {_number(conditions.temp)};",
              f"    voltage : {_number(conditions.vdd)};",
              "  }",
              f"  default_operating_conditions : {name};"]

    templates = _templates(cells)
    for (slews, loads), template in templates.items():
        lines += [f"  lu_table_template (delay_{template}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({_quoted_list(slews)});",
                  f"    index_2 ({_quoted_list(loads)});",
                  "  }",
                  f"  power_lut_template (energy_{template}) {{",
                  "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({_quoted_list(slews)});",
                  f"    index_2 ({_quoted_list(loads)});",
                  "  }"]

    for cell in cells:
        lines += _cell_lines(cell, templates, ranges)
    lines.append("}")

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Reader

_LEXER = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.args[:1] == [name]):
                return group
        raise LibertyError(f"{self.kind} {' '.join(self.args)} has no {kind} {name or ''}".rstrip())


def _lex(text):
    tokens = []
    position = 0
    while position < len(text):
        match = _LEXER.match(text, position)
        if not match:
            raise LibertyError(f"cannot read Liberty at offset {position}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith(("/*", "//")) or token == "\\\n":
            continue
        tokens.append(token)
    return tokens


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def _parse_group(tokens, position, kind, args):
    group = Group(kind, args)
    while True:
        if position >= len(tokens):
            raise LibertyError(f"group {kind} is not closed")
        token = tokens[position]
        if token == "}":
            return group, position + 1
        name = token
        following = tokens[position + 1] if position + 1 < len(tokens) else ""
        if following == ":":
            value_tokens = []
            position += 2
            while position < len(tokens) and tokens[position] not in (";", "}"):
                value_tokens.append(tokens[position])
                position += 1
            if position < len(tokens) and tokens[position] == ";":
                position += 1
            group.attributes[name] = " ".join(_unquote(token) for token in value_tokens)
        elif following == "(":
            position += 2
            values = []
            while position < len(tokens) and tokens[position] != ")":
                if tokens[position] != ",":
                    values.append(_unquote(tokens[position]))
                position += 1
            position += 1
            if position < len(tokens) and tokens[position] == "{":
                child, position = _parse_group(tokens, position + 1, name, values)
                group.groups.append(child)
            else:
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
                group.complex.setdefault(name, []).append(values)
        else:
            raise LibertyError(f"unexpected {token!r} in group {kind}")


def read(path):
    with open(path) as handle:
        text = handle.read()
    tokens = _lex(text)
    if len(tokens) < 4 or tokens[0] != "library" or tokens[1] != "(":
        raise LibertyError(f"{path} does not start with a library group")
    library, _ = _parse_group(tokens, 5, "library", [tokens[2]])
    return library


def _floats(text):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}") from None


def table_of(group):
    """A Table from a parsed table group, with its indices taken from its template if absent."""
    def index(name):
        if name in group.complex:
            return _floats(" ".join(group.complex[name][0]))
        raise LibertyError(f"table {group.kind} has no {name}")

    if "values" not in group.complex:
        raise LibertyError(f"table {group.kind} has no values")
    rows = [_floats(row) for row in group.complex["values"][0]]
    return Table(index("index_1"), index("index_2"), rows)


def arc_table(library, cell_name, pin, related_pin, kind):
    cell = library.child("cell", cell_name)
    output = cell.child("pin", pin)
    for timing in output.children("timing"):
        if timing.attributes.get("related_pin") == related_pin:
            for group in timing.groups:
                if group.kind == kind:
                    return table_of(group)
            raise LibertyError(f"{cell_name} {related_pin}->{pin} has no {kind} table")
    raise LibertyError(f"{cell_name} has no arc {related_pin}->{pin}")


# Lookup

def _bracket(index, value, name, extrapolate=False):
    if extrapolate:
        for position in range(1, len(index) - 1):
            if value < index[position]:
                return position - 1
        return max(len(index) - 2, 0)
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{name} {value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position
    return len(index) - 2


def lookup(table, slew, load, extrapolate=False):
    """Bilinear interpolation inside the table. A point outside its indices is refused, or with
    extrapolate continued along the end segment, as OpenSTA reads a table."""
    row = _bracket(table.index_1, slew, "slew", extrapolate)
    column = _bracket(table.index_2, load, "load", extrapolate)
    if len(table.index_1) == 1 or len(table.index_2) == 1:
        raise LibertyError("a table needs two points on each index")
    x0, x1 = table.index_1[row], table.index_1[row + 1]
    y0, y1 = table.index_2[column], table.index_2[column + 1]
    u = (slew - x0) / (x1 - x0)
    v = (load - y0) / (y1 - y0)
    values = table.values
    return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
            + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


def check_within(value, table, what):
    low, high = table.span()
    if not low <= value <= high:
        raise LibertyError(f"{what} {value:g} lies outside its table's range {low:g} to {high:g}")
    return value
