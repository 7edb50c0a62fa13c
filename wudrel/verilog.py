# ============================================================================
# verilog.py  Verilog models of the library cells
# ============================================================================

import argparse
import sys
from itertools import product
from pathlib import Path

from wudrel import liberty, thmn
from wudrel.rules import ROOT, shown

OUT_DIR = ROOT / "build" / "verilog"
LIBERTY = ROOT / "build" / "lib" / "wudrel_typ_3p30V_25C.lib"
# The specify delays are the typical Liberty's entries at this input slew
# (ns) and load (pF), which are points of its index.
SPECIFY_SLEW = 0.1
SPECIFY_LOAD = 0.02
EMPTY_CELLS = ("wd_fill_1", "wd_tap")
X = "x"
SYMBOLS = {
    frozenset({0}):       "0",
    frozenset({1}):       "1",
    frozenset({X}):       "x",
    frozenset({0, 1}):    "b",
    frozenset({0, 1, X}): "?",
}
HOLD = "-"
ENTRIES = (0, 1, X, HOLD)
ANY = frozenset({0, 1, X})


class VerilogError(Exception):
    pass


def library():
    return sorted(thmn.CELLS) + sorted(thmn.TIES) + sorted(EMPTY_CELLS)


# ----------------------------------------------------------------------------
# Three-valued function
# ----------------------------------------------------------------------------
def resolve(cell, state, inputs):
    # An x stands for either level, so the output is definite only when every
    # choice of the unknown levels gives the same value.
    states = (0, 1) if state == X else (state,)
    choices = [(0, 1) if inputs[pin] == X else (inputs[pin],) for pin in cell.pins]
    outcomes = {
        thmn.next_state(cell, before, dict(zip(cell.pins, levels)))
        for before in states
        for levels in product(*choices)
    }
    return outcomes.pop() if len(outcomes) == 1 else X


# ----------------------------------------------------------------------------
# UDP table
# ----------------------------------------------------------------------------
def udp_pins(cell):
    return ((cell.reset,) if cell.reset else ()) + cell.inputs


def udp_rows(cell):
    # Every (input levels, state) point accepts its output value, and also
    # "-" where that value equals the state. Rows are taken greedily, the one
    # covering most open points first. Rows may overlap only where they give
    # the same entry, so no two rows ever conflict. Rows that hold for every
    # state are taken first, because they read as the function of the cell.
    pins = udp_pins(cell)
    points = list(product(*[(0, 1, X)] * (len(pins) + 1)))
    accepts = {entry: 0 for entry in ENTRIES}
    for index, point in enumerate(points):
        *levels, state = point
        output = resolve(cell, state, dict(zip(pins, levels)))
        accepts[output] |= 1 << index
        if output == state:
            accepts[HOLD] |= 1 << index

    within = [{symbol: sum(1 << index for index, point in enumerate(points)
                           if point[column] in symbol)
               for symbol in SYMBOLS}
              for column in range(len(pins) + 1)]
    candidates = []
    for columns in product(SYMBOLS, repeat=len(pins) + 1):
        mask = (1 << len(points)) - 1
        for column, symbol in enumerate(columns):
            mask &= within[column][symbol]
        candidates += [(columns, entry, mask) for entry in ENTRIES
                       if mask & ~accepts[entry] == 0]

    rows = []
    open_points = (1 << len(points)) - 1
    taken = {entry: 0 for entry in ENTRIES}
    while open_points:
        best = None
        for columns, entry, mask in candidates:
            clash = any(taken[other] & mask for other in ENTRIES if other != entry)
            score = (columns[-1] == ANY, (mask & open_points).bit_count())
            if not clash and score[1] and (best is None or score > best[0]):
                best = (score, columns, entry, mask)
        _, columns, entry, mask = best
        rows.append(columns + (entry,))
        taken[entry] |= mask
        open_points &= ~mask
    return rows


def table_lines(cell):
    pins = udp_pins(cell)
    widths = [max(len(pin), 1) for pin in pins]
    heading = " ".join(pin.ljust(size) for pin, size in zip(pins, widths))
    lines = [f"\t// {heading} : Q : Q+"]

    for row in udp_rows(cell):
        row = tuple(SYMBOLS[column] for column in row[:-1]) + (str(row[-1]),)
        inputs = " ".join(symbol.ljust(size) for symbol, size in zip(row, widths))
        lines.append(f"\t   {inputs} : {row[-2]} : {row[-1]};")
    return lines


# ----------------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------------
def describe(name):
    if name in EMPTY_CELLS:
        return ("filler" if name.startswith("wd_fill") else "tap cell") + ", no logic"
    if name in thmn.TIES:
        return "tie cell, " + " and ".join(f"{pin} at {level}" for pin, level in thmn.TIES[name])
    cell = thmn.lookup(name)
    if cell.n == 1 and not cell.hysteresis:
        return "inverter" if cell.inverting else "buffer"
    words = f"TH{cell.m}{cell.n}"
    if cell.inverting:
        words = "inverting " + words
    if cell.hysteresis:
        words += " with hysteresis"
    if cell.reset:
        words += ", reset to 0"
    return words


def primitive(cell):
    udp = f"{cell.name}_udp"
    pins = ", ".join(udp_pins(cell))
    # Yosys cannot parse UDPs, so it reads the primitive as a black box of
    # the same ports.
    return [
        "`ifdef YOSYS",
        "(* blackbox *)",
        f"module {udp} (Q, {pins});",
        "\toutput Q;",
        f"\tinput {pins};",
        "endmodule",
        "`else",
        f"primitive {udp} (Q, {pins});",
        "\toutput Q;",
        "\treg Q;",
        f"\tinput {pins};",
        "",
        "\ttable",
        *table_lines(cell),
        "\tendtable",
        "endprimitive",
        "`endif",
        "",
    ]


def path_delays(cell, library, source):
    """{input pin: (rise, fall)} in ns from the cell's timing groups in the Liberty."""
    try:
        group = library.one("cell", cell.name)
    except liberty.LibertyError:
        raise VerilogError(f"{source}: no cell {cell.name}, so its model has no delays") from None
    found = {}
    catalogue = liberty.templates(library)
    for pin in group.all("pin"):
        if pin.name != cell.output:
            continue
        for timing in pin.all("timing"):
            related = timing.get("related_pin", "")
            if related not in cell.pins:
                raise VerilogError(f"{source}: {cell.name} has a timing group from {related or 'no pin'}")
            for edge in ("rise", "fall"):
                for table in timing.all(f"cell_{edge}"):
                    where = f"{source}: {cell.name} {related} cell_{edge}"
                    try:
                        value = liberty.table(table, catalogue, where).at(SPECIFY_SLEW, SPECIFY_LOAD)
                    except liberty.LibertyError as err:
                        raise VerilogError(str(err)) from None
                    found.setdefault(related, {})[edge] = value
    if not found:
        raise VerilogError(f"{source}: {cell.name} has no delay to {cell.output}")
    delays = {}
    for pin in cell.pins:
        if pin in found:
            edges = found[pin]
            delays[pin] = (edges.get("rise", edges.get("fall")), edges.get("fall", edges.get("rise")))
    return delays


def declarations(cell):
    return [
        f"\tinput {', '.join(cell.pins)};",
        f"\toutput {cell.output};",
    ]


def function(cell):
    if cell.hysteresis:
        pins = ", ".join((cell.output,) + udp_pins(cell))
        statement = f"{cell.name}_udp u0 ({pins});"
    elif cell.reset is None and cell.n == 1:
        statement = f"{'not' if cell.inverting else 'buf'} ({cell.output}, {cell.inputs[0]});"
    elif cell.reset is None and cell.m in (1, cell.n):
        gate = ("or" if cell.m == 1 else "and")
        gate = ("n" if cell.inverting else "") + gate
        statement = f"{gate} ({', '.join((cell.output,) + cell.inputs)});"
    else:
        raise VerilogError(f"{cell.name}: no gate for TH{cell.m}{cell.n} without hysteresis")
    return ["\t// Function", f"\t{statement}"]


def specify(cell, delays):
    lines = ["\t// Delays from the typical Liberty at "
             f"{SPECIFY_SLEW:g} ns input slew and {SPECIFY_LOAD * 1000:g} fF load", "\tspecify"]
    for pin, (rise, fall) in delays.items():
        lines.append(f"\t\t({pin} => {cell.output}) = ({rise:.3f}, {fall:.3f});")
    return lines + ["\tendspecify"]


def model(name, library=None, source=None):
    """The model text. A logic cell takes its delays from the parsed typical Liberty."""
    origin = ""
    if name in EMPTY_CELLS:
        ports, body, udp = "", [], []
    elif name in thmn.TIES:
        outputs = [pin for pin, _ in thmn.TIES[name]]
        ports, udp = ", ".join(outputs), []
        body = ["", f"\toutput {ports};", "", "\t// Function",
                *[f"\tbuf ({pin}, 1'b{level});" for pin, level in thmn.TIES[name]]]
    else:
        cell = thmn.lookup(name)
        if library is None:
            raise VerilogError(f"{name}: no Liberty to take the delays from")
        ports = ", ".join(cell.pins + (cell.output,))
        # Parts of the module body in order, separated by blank lines, with the
        # specify block after the function, as in the kit's own models.
        body = []
        for section in (declarations(cell), function(cell),
                        specify(cell, path_delays(cell, library, source))):
            body += [""] + section
        udp = primitive(cell) if cell.hysteresis else []
        origin = f" and {source}"

    rule = "// " + "=" * 76
    lines = [
        rule,
        f"// {name}.v  Model of {name} ({describe(name)})",
        rule,
        f"// Generated by wudrel/verilog.py from wudrel/thmn.py{origin}.",
        "// Do not edit, because the next build overwrites this file.",
        "",
        "`timescale 1ns/1ps",
        "",
        *udp,
        "`celldefine",
        f"module {name} ({ports});",
        *body,
        "",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def write(names, out_dir, liberty_path=LIBERTY):
    unknown = [name for name in names if name not in library()]
    if unknown:
        raise VerilogError(f"unknown cell {', '.join(repr(name) for name in unknown)} "
                           f"(library cells: {', '.join(library())})")
    parsed = None
    if any(name in thmn.CELLS for name in names):
        try:
            parsed = liberty.read(Path(liberty_path))
        except liberty.LibertyError as err:
            raise VerilogError(str(err)) from None
    texts = {name: model(name, parsed, shown(liberty_path)) for name in names}

    out_dir = Path(out_dir)
    try:
        out_dir.mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (out_dir / f"{name}.v").write_text(text, encoding="ascii")
    except OSError as err:
        raise VerilogError(f"{err.filename or out_dir}: cannot write model ({err.strerror})") from err
    return [out_dir / f"{name}.v" for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wudrel.verilog",
                                     description="Write the Verilog model of each cell.")
    parser.add_argument("--out-dir", type=Path, default=OUT_DIR)
    parser.add_argument("--liberty", type=Path, default=LIBERTY,
                        help="the typical Liberty, whose delays the specify blocks take")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    try:
        write(args.cells, args.out_dir, args.liberty)
    except VerilogError as err:
        print(f"wudrel.verilog: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
