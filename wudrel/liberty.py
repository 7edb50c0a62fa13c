# ============================================================================
# liberty.py  Liberty reader, statetable and writer of the library
# ============================================================================
"""Reads and writes the Liberty files of the library.

The writer takes the figures that wudrel/char.py measured and the cell areas
from the LEF abstracts. The reader covers the Liberty that the writer makes:
groups, simple and complex attributes, strings and numbers. verilog.py reads
the typical Liberty through it for the specify blocks, and the tests read the
statetables back through it.
"""

import math
import re
from dataclasses import dataclass, field
from itertools import product

from wudrel import thmn
from wudrel.rules import Rules

# Units of the written files. Energies are in capacitive_load_unit x
# voltage_unit squared, which is pJ.
TIME_UNIT = "1ns"
CAP_UNIT = "pf"
LEAKAGE_UNIT = "1pW"
SECONDS = 1e-9
FARADS = 1e-12
JOULES = 1e-12
WATTS = 1e-12

# The storage node of every hysteresis cell, as the CDL, the layout label and
# the extracted netlist name it. The statetable names its node after it.
STORAGE_NODE = Rules().storage_node()

THRESHOLDS = (
    ("input_threshold_pct_rise", 50),
    ("input_threshold_pct_fall", 50),
    ("output_threshold_pct_rise", 50),
    ("output_threshold_pct_fall", 50),
    ("slew_lower_threshold_pct_rise", 20),
    ("slew_lower_threshold_pct_fall", 20),
    ("slew_upper_threshold_pct_rise", 80),
    ("slew_upper_threshold_pct_fall", 80),
)


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
TOKEN = re.compile(r"""
    (?P<space>\s+|\\\n|/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
""", re.S | re.X)


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            where = f"{self.kind} ({self.name})"
            raise LibertyError(f"{where} has {len(found)} {kind} groups"
                               + (f" named {name}" if name is not None else "") + ", not one")
        return found[0]

    def get(self, key, default=None):
        return self.attributes.get(key, default)


def tokens(text):
    at, line = 0, 1
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[at:at + 20]!r}")
        kind = match.lastgroup
        value = match[kind]
        if kind == "string":
            value = value[1:-1].replace("\\\n", "")
        if kind != "space":
            yield kind, value, line
        line += match[0].count("\n")
        at = match.end()


def parse(text):
    """The library group of a Liberty text."""
    stream = list(tokens(text))
    stream.append(("end", "", stream[-1][2] if stream else 1))
    at = 0

    def take(*wanted):
        nonlocal at
        kind, value, line = stream[at]
        if wanted and value not in wanted and kind not in wanted:
            raise LibertyError(f"line {line}: expected {' or '.join(wanted)}, found {value or 'the end'!r}")
        at += 1
        return kind, value, line

    def arguments():
        values = []
        take("(")
        while stream[at][1] != ")":
            kind, value, line = take()
            if kind == "end" or value in "{};:":
                raise LibertyError(f"line {line}: unclosed argument list")
            if value != ",":
                values.append(value)
        take(")")
        return values

    def body(group):
        take("{")
        while stream[at][1] != "}":
            kind, key, line = take()
            if kind not in ("word", "string"):
                raise LibertyError(f"line {line}: expected a name, found {key or 'the end'!r}")
            if stream[at][1] == ":":
                take(":")
                words = []
                while stream[at][1] != ";":
                    kind, value, line = take()
                    if kind == "end" or value in "{}:":
                        raise LibertyError(f"line {line}: attribute {key} has no closing ';'")
                    words.append(value)
                take(";")
                if not words:
                    raise LibertyError(f"line {line}: attribute {key} has no value")
                group.attributes[key] = " ".join(words)
            elif stream[at][1] == "(":
                values = arguments()
                if stream[at][1] == "{":
                    child = Group(key, values)
                    body(child)
                    group.groups.append(child)
                else:
                    take(";")
                    group.complex.append((key, values))
            else:
                raise LibertyError(f"line {line}: {key} is neither an attribute nor a group")
        take("}")

    kind, key, line = take("word")
    if key != "library":
        raise LibertyError(f"line {line}: the file does not start with a library group")
    top = Group(key, arguments())
    body(top)
    if stream[at][0] != "end":
        raise LibertyError(f"line {stream[at][2]}: text after the library group")
    return top


def numbers(text, what):
    try:
        values = [float(word) for word in re.split(r"[\s,]+", text.strip()) if word]
    except ValueError:
        raise LibertyError(f"{what}: {text!r} is not a list of numbers") from None
    if not values:
        raise LibertyError(f"{what}: no numbers")
    return values


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list        # rows by index_1, each a list by index_2

    def at(self, first, second):
        """The entry at an exact pair of index values."""
        try:
            row = next(k for k, value in enumerate(self.index_1) if abs(value - first) <= 1e-9 * max(1, abs(first)))
            column = next(k for k, value in enumerate(self.index_2) if abs(value - second) <= 1e-9 * max(1, abs(second)))
        except StopIteration:
            raise LibertyError(f"no entry at ({first:g}, {second:g}) in a table over "
                               f"{self.index_1} by {self.index_2}") from None
        return self.values[row][column]


def table(group, templates, what):
    """A two-index table, with its indices from the group or its template."""
    template = templates.get(group.name)
    if template is None:
        raise LibertyError(f"{what}: no template {group.name}")
    indices = []
    for key in ("index_1", "index_2"):
        found = [values for name, values in group.complex if name == key]
        found = found or [values for name, values in template.complex if name == key]
        if not found:
            raise LibertyError(f"{what}: no {key}")
        indices.append(numbers(" ".join(found[0]), f"{what} {key}"))
    rows = [values for name, values in group.complex if name == "values"]
    if len(rows) != 1:
        raise LibertyError(f"{what}: no values")
    rows = [numbers(row, f"{what} values") for row in rows[0]]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise LibertyError(f"{what}: values are not {len(indices[0])} x {len(indices[1])}")
    return Table(*indices, rows)


def templates(library):
    return {group.name: group for group in library.groups if group.kind.endswith("_template")}


def read(path):
    try:
        text = path.read_text()
    except OSError as err:
        raise LibertyError(f"{path}: cannot read Liberty ({err.strerror})") from err
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: the Liberty is not text") from None
    try:
        return parse(text)
    except LibertyError as err:
        raise LibertyError(f"{path}: {err}") from None


# ----------------------------------------------------------------------------
# Statetable
# ----------------------------------------------------------------------------
LEVELS = {"L": 0, "H": 1}


def storage_level(cell, output):
    """The level of the storage node for an output level: the output inverter gives Z = !X."""
    return 1 - output


def statetable_rows(cell):
    """Rows (input words, node word, next word) of the storage node Z of a THmn cell.

    Z is the node that the output inverter reads, so it is low when the cell
    has asserted its output. A reset low gives Z high whatever the data do.
    """
    cell = thmn.lookup(cell)
    if not cell.hysteresis:
        raise LibertyError(f"{cell.name} has no hysteresis, so it has no statetable")
    rows = []
    order = statetable_inputs(cell)
    if cell.reset:
        words = ["-" if pin != cell.reset else "L" for pin in order]
        rows.append((words, "-", "H"))
    for levels in product((0, 1), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, levels))
        if cell.reset:
            inputs[cell.reset] = 1
        following = {state: thmn.next_state(cell, state, inputs) for state in (0, 1)}
        words = ["H" if inputs[pin] else "L" for pin in order]
        if following[0] == following[1]:
            rows.append((words, "-", "LH"[storage_level(cell, following[0])]))
        elif following == {0: 0, 1: 1}:
            rows.append((words, "-", "N"))
        else:
            raise LibertyError(f"{cell.name}: the state toggles at {inputs}")
    return rows


def statetable_inputs(cell):
    cell = thmn.lookup(cell)
    return cell.inputs + ((cell.reset,) if cell.reset else ())


def statetable_text(rows):
    return ", ".join(f"{' '.join(words)} : {node} : {following}" for words, node, following in rows)


def read_statetable(text, width):
    """Rows from the table attribute of a statetable with one node."""
    rows = []
    for number, row in enumerate(text.split(","), 1):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != width or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise LibertyError(f"statetable row {number} ({row.strip()!r}) is not {width} inputs : node : next")
        words, (node,), (following,) = parts
        if any(word not in ("L", "H", "-") for word in words) or node not in ("L", "H", "-") \
                or following not in ("L", "H", "N"):
            raise LibertyError(f"statetable row {number} ({row.strip()!r}) has a word other than L H - N")
        rows.append((words, node, following))
    return rows


def statetable_faults(cell, inputs, node, rows):
    """Points (input levels, node level) where the first matching row does not give the THmn next state.

    A point that no row matches is a fault too, so a table with a missing row fails.
    """
    cell = thmn.lookup(cell)
    faults = []
    if sorted(inputs) != sorted(statetable_inputs(cell)):
        return [f"statetable inputs {' '.join(inputs)} are not the pins {' '.join(statetable_inputs(cell))}"]
    if node != STORAGE_NODE:
        return [f"statetable node {node} is not the storage node {STORAGE_NODE}"]
    for levels in product((0, 1), repeat=len(inputs)):
        for stored in (0, 1):
            point = dict(zip(inputs, levels))
            wanted = storage_level(cell, thmn.next_state(cell, 1 - stored, point))
            found = None
            for words, now, following in rows:
                if all(word == "-" or LEVELS[word] == level for word, level in zip(words, levels)) \
                        and (now == "-" or LEVELS[now] == stored):
                    found = stored if following == "N" else LEVELS[following]
                    break
            text = " ".join(f"{pin}={level}" for pin, level in point.items()) + f" {node}={stored}"
            if found is None:
                faults.append(f"no row for {text}")
            elif found != wanted:
                faults.append(f"{text} gives {node}={found}, and the THmn definition gives {wanted}")
    return faults


def check_statetable(library, name):
    """Read the statetable of a cell back from a parsed library and hold it to the THmn definition."""
    group = library.one("cell", name)
    found = group.all("statetable")
    if len(found) != 1:
        raise LibertyError(f"cell {name} has {len(found)} statetables, not one")
    statetable = found[0]
    if len(statetable.names) != 2:
        raise LibertyError(f"cell {name}: statetable needs (inputs, node)")
    inputs, nodes = (names.split() for names in statetable.names)
    if len(nodes) != 1:
        raise LibertyError(f"cell {name}: statetable has {len(nodes)} nodes, not one")
    rows = read_statetable(statetable.get("table", ""), len(inputs))
    return statetable_faults(name, inputs, nodes[0], rows)


def function(cell):
    """The Liberty function of the output."""
    cell = thmn.lookup(cell)
    if cell.hysteresis:
        return f"!{STORAGE_NODE}"
    if cell.reset or cell.m not in (1, cell.n):
        raise LibertyError(f"{cell.name}: no function for TH{cell.m}{cell.n} without hysteresis")
    joined = (" | " if cell.m == 1 else " & ").join(cell.inputs)
    return f"!({joined})" if cell.inverting else f"({joined})"


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------
def fmt(value, digits=5):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def index_text(values):
    return '"' + ", ".join(fmt(value) for value in values) + '"'


def table_lines(kind, template, index_1, index_2, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    lines.append(f"{pad}  index_1 ({index_text(index_1)});")
    if index_2 is not None:
        lines.append(f"{pad}  index_2 ({index_text(index_2)});")
        body = [", ".join(fmt(value / scale) for value in row) for row in rows]
        lines.append(f"{pad}  values ( \\")
        lines += [f'{pad}    "{row}"' + (", \\" if k < len(body) - 1 else " \\") for k, row in enumerate(body)]
        lines.append(f"{pad}  );")
    else:
        lines.append(f'{pad}  values ("' + ", ".join(fmt(value / scale) for value in rows) + '");')
    lines.append(f"{pad}}}")
    return lines


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def header(corner, grid, constraint_grid, generator):
    slews, loads = grid
    lines = [
        "/* " + "=" * 74,
        f" * wudrel_{corner.name}.lib  Liberty of the Wudrel library at {corner.name}",
        " * " + "=" * 74,
        f" * Generated by {generator} from ngspice runs on the extracted netlists",
        " * (build/extracted). Do not edit, because the next build overwrites this file.",
        f" * Process {corner.process}, {fmt(corner.vdd)} V, {fmt(corner.temp)} C; models from the kit's",
        f" * cornerMOShv.lib, section mos_{corner.process}.",
        " */",
        f"library (wudrel_{corner.name}) {{",
        f'  comment : "Generated by {generator}";',
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        f'  time_unit : "{TIME_UNIT}";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        f'  leakage_power_unit : "{LEAKAGE_UNIT}";',
        f"  capacitive_load_unit (1, {CAP_UNIT});",
        "  nom_process : 1;",
        f"  nom_voltage : {fmt(corner.vdd)};",
        f"  nom_temperature : {fmt(corner.temp)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {fmt(corner.vdd)};",
        f"    temperature : {fmt(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {fmt(corner.vdd)});",
        "  voltage_map (VSS, 0);",
        *(f"  {key} : {value};" for key, value in THRESHOLDS),
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_max_transition : {fmt(slews[-1] / SECONDS)};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index_text([s / SECONDS for s in slews])});",
        f"    index_2 ({index_text([c / FARADS for c in loads])});",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index_text([s / SECONDS for s in slews])});",
        f"    index_2 ({index_text([c / FARADS for c in loads])});",
        "  }",
        "  power_lut_template (input_energy_template) {",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({index_text([s / SECONDS for s in slews])});",
        "  }",
        "  lu_table_template (constraint_template) {",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f"    index_1 ({index_text([s / SECONDS for s in constraint_grid])});",
        f"    index_2 ({index_text([s / SECONDS for s in constraint_grid])});",
        "  }",
    ]
    return lines


def supply_lines(indent=4):
    pad = " " * indent
    return [
        f"{pad}pg_pin (VDD) {{",
        f"{pad}  voltage_name : VDD;",
        f"{pad}  pg_type : primary_power;",
        f"{pad}}}",
        f"{pad}pg_pin (VSS) {{",
        f"{pad}  voltage_name : VSS;",
        f"{pad}  pg_type : primary_ground;",
        f"{pad}}}",
    ]


def empty_cell(name, area):
    return [f"  cell ({name}) {{", f"    area : {fmt(area, 7)};", *supply_lines(), "  }"]


def tie_cell(result, area):
    """A tie cell: its leakage and an output of constant function for each level."""
    name = result["cell"]
    lines = [f"  cell ({name}) {{", f"    area : {fmt(area, 7)};",
             f"    cell_leakage_power : {fmt(result['leakage'] / WATTS)};", *supply_lines()]
    for pin, level in thmn.TIES[name]:
        lines += pin_head(pin, "output")
        lines += [f'      function : "{level}";', "    }"]
    return lines + ["  }"]


def pin_head(name, direction, indent=4):
    pad = " " * indent
    return [f"{pad}pin ({name}) {{", f"{pad}  direction : {direction};",
            f"{pad}  related_power_pin : VDD;", f"{pad}  related_ground_pin : VSS;"]


def logic_cell(result, area, limit):
    """The cell group from one cell's figures at one corner (see wudrel/char.py, figures).

    limit is the library's default_max_transition in seconds.
    """
    cell = thmn.lookup(result["cell"])
    slews, loads = result["grid"]
    lines = [f"  cell ({cell.name}) {{", f"    area : {fmt(area, 7)};"]
    leakage = result["leakage"]
    mean = sum(state["watts"] for state in leakage) / len(leakage)
    lines.append(f"    cell_leakage_power : {fmt(mean / WATTS)};")
    for state in leakage:
        lines += ["    leakage_power () {", f'      when : "{state["when"]}";',
                  f"      value : {fmt(state['watts'] / WATTS)};", "    }"]
    lines += supply_lines()
    if cell.hysteresis:
        inputs = " ".join(statetable_inputs(cell))
        lines += [f'    statetable ("{inputs}", "{STORAGE_NODE}") {{',
                  f'      table : "{statetable_text(statetable_rows(cell))}";', "    }",
                  f"    pin ({STORAGE_NODE}) {{", "      direction : internal;",
                  f'      internal_node : "{STORAGE_NODE}";', "    }"]
    for pin in cell.pins:
        lines += pin_head(pin, "input")
        lines.append(f"      capacitance : {fmt(result['capacitance'][pin] / FARADS)};")
        energy = result["input_energy"].get(pin)
        if energy:
            lines.append("      internal_power () {")
            for edge in ("rise", "fall"):
                lines += table_lines(f"{edge}_power", "input_energy_template", [s / SECONDS for s in slews],
                                     None, energy[edge], JOULES, 8)
            lines.append("      }")
        for constraint in result["constraints"]:
            if constraint["pin"] != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{constraint["related"]}";',
                      f"        timing_type : {constraint['type']};"]
            axis = [s / SECONDS for s in result["constraint_grid"]]
            lines += table_lines(f"{constraint['edge']}_constraint", "constraint_template", axis, axis,
                                 constraint["values"], SECONDS, 8)
            lines.append("      }")
        lines.append("    }")
    lines += pin_head(cell.output, "output")
    lines += [f'      function : "{function(cell)}";',
              f"      max_capacitance : {fmt(printed_down(slew_limited_load(result, limit) / FARADS))};"]
    slew_axis = [s / SECONDS for s in slews]
    load_axis = [c / FARADS for c in loads]
    for related in sorted({arc["related"] for arc in result["arcs"]}, key=cell.pins.index):
        arcs = [arc for arc in result["arcs"] if arc["related"] == related]
        lines += ["      internal_power () {", f'        related_pin : "{related}";']
        for arc in arcs:
            lines += table_lines(f"{arc['edge']}_power", "energy_template", slew_axis, load_axis,
                                 arc["energy"], JOULES, 8)
        lines.append("      }")
    # One timing group for each related pin, type and sense, with the tables of both edges
    groups = {}
    for arc in result["arcs"]:
        groups.setdefault((arc["related"], arc["type"], arc["sense"]), []).append(arc)
    for (related, kind, sense), arcs in groups.items():
        lines += ["      timing () {", f'        related_pin : "{related}";',
                  f"        timing_sense : {sense};", f"        timing_type : {kind};"]
        for arc in sorted(arcs, key=lambda arc: arc["edge"], reverse=True):
            lines += table_lines(f"cell_{arc['edge']}", "delay_template", slew_axis, load_axis,
                                 arc["delay"], SECONDS, 8)
            lines += table_lines(f"{arc['edge']}_transition", "delay_template", slew_axis, load_axis,
                                 arc["slew"], SECONDS, 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


# ----------------------------------------------------------------------------
# Slew limits
# ----------------------------------------------------------------------------
def crossing(loads, row, limit):
    """The load at which a row of a slew table, taken as straight between its
    points, first passes limit; the last load if it never does."""
    if row[0] > limit:
        raise LibertyError(f"the slew {row[0]:g} at the least load {loads[0]:g} is past the limit {limit:g}")
    for k in range(1, len(loads)):
        if row[k] > limit:
            return loads[k - 1] + (limit - row[k - 1]) * (loads[k] - loads[k - 1]) / (row[k] - row[k - 1])
    return loads[-1]


def slew_limited_load(result, limit):
    """The largest load at which no output slew of the cell, at any input slew, passes limit."""
    loads = result["grid"][1]
    rows = [row for arc in result["arcs"] for row in arc["slew"]]
    if not rows:
        raise LibertyError(f"{result['cell']}: no output slew table")
    found = []
    for row in rows:
        try:
            found.append(crossing(loads, row, limit))
        except LibertyError as err:
            raise LibertyError(f"{result['cell']}: {err}") from None
    return min(found)


def printed_down(value, digits=5):
    """value cut, never rounded up, to the significant digits that fmt prints."""
    if value <= 0:
        raise LibertyError(f"load {value:g} is not positive")
    scale = 10 ** (digits - 1 - math.floor(math.log10(value)))
    steps = math.floor(value * scale)
    if float(fmt(steps / scale, digits)) > value:
        steps -= 1
    return steps / scale


def interpolated(index, row, at):
    """row, straight between its points over index, at a value inside the index."""
    if not index[0] <= at <= index[-1]:
        raise LibertyError(f"{at:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    for k in range(1, len(index)):
        if at <= index[k]:
            share = (at - index[k - 1]) / (index[k] - index[k - 1])
            return row[k - 1] + share * (row[k] - row[k - 1])
    return row[-1]


def slew_faults(library):
    """Every output whose slew at its max_capacitance passes default_max_transition,
    and every constraint table whose index stops short of it."""
    found = []
    limit = library.get("default_max_transition")
    if limit is None:
        return ["the library has no default_max_transition"]
    limit = numbers(limit, "default_max_transition")[0]
    shapes = templates(library)
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            where = f"{cell.name}/{pin.name}"
            # a tie output never switches, so it has no slew to limit
            if pin.get("direction") == "output" and pin.get("function") not in ("0", "1"):
                load = pin.get("max_capacitance")
                if load is None:
                    found.append(f"{where}: no max_capacitance")
                    continue
                load = numbers(load, f"{where} max_capacitance")[0]
                for timing in pin.all("timing"):
                    for group in timing.groups:
                        if not group.kind.endswith("_transition"):
                            continue
                        what = f"{where} {group.kind} from {timing.get('related_pin')}"
                        slews = table(group, shapes, what)
                        for first, row in zip(slews.index_1, slews.values):
                            try:
                                slew = interpolated(slews.index_2, row, load)
                            except LibertyError as err:
                                found.append(f"{what}: max_capacitance {err}")
                                break
                            if slew > limit * (1 + 1e-9):
                                found.append(f"{what} at input slew {first:g}: {slew:.5g} at max_capacitance "
                                             f"{load:g} is past default_max_transition {limit:g}")
            for timing in pin.all("timing"):
                for group in timing.groups:
                    if group.kind.endswith("_constraint"):
                        grid = table(group, shapes, f"{where} {group.kind}")
                        for axis, name in ((grid.index_1, "index_1"), (grid.index_2, "index_2")):
                            if abs(axis[-1] - limit) > 1e-9 * limit:
                                found.append(f"{where} {group.kind} from {timing.get('related_pin')}: {name} ends "
                                             f"at {axis[-1]:g}, not at default_max_transition {limit:g}")
    return found


def library_text(corner, results, areas, grid, constraint_grid, generator="wudrel/char.py"):
    """The whole Liberty text of one corner.

    results holds the figures of each logic and tie cell and areas the area of every
    cell in um2; a cell with an area and no figures has pg_pins only. grid
    (slews, loads) and constraint_grid (slews), in seconds and farads, are
    the templates' indices. Every table also states its own indices, since a
    table that bends sharply has extra points.
    """
    missing = sorted(set(results) - set(areas))
    if missing:
        raise LibertyError(f"no area for {', '.join(missing)}")
    lines = header(corner, grid, constraint_grid, generator)
    for name in sorted(areas):
        if name in results and name in thmn.TIES:
            lines += tie_cell(results[name], areas[name])
        elif name in results:
            lines += logic_cell(results[name], areas[name], grid[0][-1])
        else:
            lines += empty_cell(name, areas[name])
    lines.append("}")
    text = "\n".join(lines) + "\n"
    # The text is read back, and each statetable is held to the THmn definition.
    written = parse(text)
    for name in sorted(results):
        if name not in thmn.TIES and thmn.lookup(name).hysteresis:
            faults = check_statetable(written, name)
            if faults:
                raise LibertyError(f"{name} at {corner.name}: the written statetable is wrong: {faults[0]}")
    faults = slew_faults(written)
    if faults:
        raise LibertyError(f"{corner.name}: {faults[0]}")
    return text
