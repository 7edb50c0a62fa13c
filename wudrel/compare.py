# ============================================================================
# compare.py  Wudrel cells beside the kit's cells
# ============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from wudrel import liberty
from wudrel.rules import ROOT, shown

LIBERTY = ROOT / "build" / "lib" / "wudrel_typ_3p30V_25C.lib"
LEF_DIR = ROOT / "build" / "lef"
OUT = ROOT / "doc" / "kit_comparison.rst"
KIT_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
KIT_LIBERTY = KIT_CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = KIT_CELLS / "lef" / "sg13g2_stdcell.lef"

# Wudrel cell and the kit cell of the same function
COUNTERPARTS = {
    "wd_th12_1":  "sg13g2_or2_1",
    "wd_th12i_1": "sg13g2_nor2_1",
}
INPUTS = ("A", "B")
SLEW_PS = 100.0
LOAD_FF = 20.0
AREA_TOLERANCE = 0.01
DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall")
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"

TIME_UNITS = {"ps": 1.0, "ns": 1e3, "us": 1e6}
CAP_UNITS = {"ff": 1.0, "pf": 1e3}
VOLTAGE_UNITS = {"mv": 1e-3, "v": 1.0}
UNIT = re.compile(r"\s*(\d+(?:\.\d*)?)\s*([a-z]+)\s*", re.I)


class CompareError(Exception):
    pass


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's Liberty and LEF cannot be found")
    return Path(root) / relative


def named(path):
    """A path as the generated file names it: kit files under $PDK_ROOT, the rest as shown()."""
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
        except ValueError:
            pass
    return shown(path)


# ----------------------------------------------------------------------------
# Liberty and its units
# ----------------------------------------------------------------------------
@dataclass
class Library:
    path: Path
    top: liberty.Group
    shapes: dict
    picoseconds: float      # one time_unit
    femtofarads: float      # one capacitive_load_unit
    volts: float            # one voltage_unit

    @property
    def name(self):
        return named(self.path)


def unit(text, scales, what):
    match = UNIT.fullmatch(text or "")
    if not match or match[2].lower() not in scales:
        raise CompareError(f"{what} {text!r} is not a number and one of {', '.join(scales)}")
    return float(match[1]) * scales[match[2].lower()]


def open_library(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise CompareError(f"{named(path)}: cannot read Liberty ({err})") from None
    try:
        top = liberty.parse(text)
    except liberty.LibertyError as err:
        raise CompareError(f"{named(path)}: {err}") from None
    where = named(path)

    if top.get("time_unit") is None:
        raise CompareError(f"{where}: no time_unit")
    picoseconds = unit(top.get("time_unit"), TIME_UNITS, f"{where}: time_unit")

    found = [values for key, values in top.complex if key == "capacitive_load_unit"]
    if len(found) != 1:
        raise CompareError(f"{where}: {len(found)} capacitive_load_unit attributes, not one")
    if len(found[0]) != 2:
        raise CompareError(f"{where}: capacitive_load_unit {found[0]} is not (number, unit)")
    femtofarads = unit("".join(found[0]), CAP_UNITS, f"{where}: capacitive_load_unit")

    if top.get("voltage_unit") is None:
        raise CompareError(f"{where}: no voltage_unit")
    volts = unit(top.get("voltage_unit"), VOLTAGE_UNITS, f"{where}: voltage_unit")
    return Library(path, top, liberty.templates(top), picoseconds, femtofarads, volts)


def number(group, key, where):
    text = group.get(key)
    if text is None:
        raise CompareError(f"{where}: no {key}")
    try:
        return float(text)
    except ValueError:
        raise CompareError(f"{where}: {key} {text!r} is not a number") from None


def cell_group(library, name):
    found = [group for group in library.top.all("cell") if group.name == name]
    if len(found) != 1:
        raise CompareError(f"{library.name}: {len(found)} cells named {name}, not one"
                           if found else f"{library.name} has no cell {name}")
    return found[0]


def pin_group(library, cell, name):
    found = [group for group in cell.all("pin") if name in group.names]
    if len(found) != 1:
        raise CompareError(f"{library.name}: cell {cell.name} has {len(found)} pins {name}, not one")
    return found[0]


def output_pin(library, cell):
    found = [group for group in cell.all("pin") if group.get("direction") == "output"]
    if len(found) != 1:
        raise CompareError(f"{library.name}: cell {cell.name} has {len(found)} output pins, not one")
    return found[0]


# ----------------------------------------------------------------------------
# Table look-up
# ----------------------------------------------------------------------------
def segment(index, at, what):
    """(k, share) with at lying share of the way from index[k] to index[k + 1]."""
    if any(upper <= lower for lower, upper in zip(index, index[1:])):
        raise CompareError(f"{what}: index {index} does not rise")
    # Allow for the rounding of a unit conversion at the ends only.
    slack = 1e-9 * max(abs(index[0]), abs(index[-1]))
    if not index[0] - slack <= at <= index[-1] + slack:
        raise CompareError(f"{what}: {at:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    if len(index) == 1:
        return 0, 0.0
    at = min(max(at, index[0]), index[-1])
    k = max(k for k in range(len(index) - 1) if index[k] <= at)
    return k, (at - index[k]) / (index[k + 1] - index[k])


def bilinear(index_1, index_2, values, first, second, what="table"):
    """values (rows by index_1) at (first, second), straight between the index points on each axis."""
    i, x = segment(index_1, first, f"{what} index_1")
    j, y = segment(index_2, second, f"{what} index_2")
    i1 = min(i + 1, len(index_1) - 1)
    j1 = min(j + 1, len(index_2) - 1)
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i1][j]
            + (1 - x) * y * values[i][j1] + x * y * values[i1][j1])


def lookup(library, group, slew, load, what):
    """A delay table at an input slew and a load given in the library's own units."""
    try:
        table = liberty.table(group, library.shapes, what)
    except liberty.LibertyError as err:
        raise CompareError(f"{library.name}: {err}") from None
    template = library.shapes[group.name]
    variables = (template.get("variable_1"), template.get("variable_2"))
    point = {SLEW: slew, LOAD: load}
    if sorted(filter(None, variables)) != sorted(point):
        raise CompareError(f"{library.name}: {what}: template {group.name} has variables "
                           f"{variables[0]} and {variables[1]}, not {SLEW} and {LOAD}")
    return bilinear(table.index_1, table.index_2, table.values, point[variables[0]], point[variables[1]],
                    f"{library.name}: {what}")


def delay(library, name, pin, edge, slew_ps=SLEW_PS, load_ff=LOAD_FF):
    """The delay in ps from pin to the output for an output edge (the largest if several arcs give one)."""
    cell = cell_group(library, name)
    pin_group(library, cell, pin)
    output = output_pin(library, cell)
    found = []
    for timing in output.all("timing"):
        if pin not in timing.get("related_pin", "").split():
            continue
        if timing.get("timing_type", "combinational") not in DELAY_TYPES:
            continue
        for group in timing.all(f"cell_{edge}"):
            what = f"{name} cell_{edge} from {pin}"
            found.append(lookup(library, group, slew_ps / library.picoseconds,
                                load_ff / library.femtofarads, what))
    if not found:
        raise CompareError(f"{library.name}: {name} has no cell_{edge} table from {pin} to {output.name}")
    return max(found) * library.picoseconds


def capacitance(library, name, pin):
    """The input capacitance of a pin in fF."""
    group = pin_group(library, cell_group(library, name), pin)
    return number(group, "capacitance", f"{library.name}: {name}/{pin}") * library.femtofarads


# ----------------------------------------------------------------------------
# LEF size
# ----------------------------------------------------------------------------
def lef_size(path, name):
    """(width, height) in um from the SIZE of a MACRO."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise CompareError(f"{named(path)}: cannot read LEF ({err})") from None

    inside, size = False, None
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:2] == ["END", name]:
            break
        elif inside and words[:1] == ["SIZE"]:
            try:
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise ValueError
                size = (float(words[1]), float(words[3]))
            except ValueError:
                raise CompareError(f"{named(path)}:{line_number}: unparsed SIZE line") from None
    if not inside:
        raise CompareError(f"{named(path)} has no MACRO {name}")
    if size is None:
        raise CompareError(f"{named(path)}: MACRO {name} has no SIZE")
    return size


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
@dataclass
class Row:
    cell: str
    supply: float           # V
    area: float             # um2
    rise: float             # ps
    fall: float             # ps
    capacitance: float      # fF


def figures(library, name, lef_path):
    cell = cell_group(library, name)
    width, height = lef_size(lef_path, name)
    area = width * height
    listed = number(cell, "area", f"{library.name}: {name}")
    if abs(listed - area) > AREA_TOLERANCE * area:
        raise CompareError(f"{library.name}: {name} has area {listed:g}, and the SIZE in {named(lef_path)} "
                           f"gives {area:g} um2, more than {AREA_TOLERANCE:.0%} apart")
    supply = number(library.top, "nom_voltage", library.name) * library.volts
    return Row(name, supply, area,
               max(delay(library, name, pin, "rise") for pin in INPUTS),
               max(delay(library, name, pin, "fall") for pin in INPUTS),
               max(capacitance(library, name, pin) for pin in INPUTS))


def rows(cells, ours, lef_dir, kit, kit_lef):
    found = []
    for name in cells:
        if name not in COUNTERPARTS:
            raise CompareError(f"{name} has no kit counterpart (cells: {', '.join(COUNTERPARTS)})")
        found.append(figures(ours, name, Path(lef_dir) / f"{name}.lef"))
        found.append(figures(kit, COUNTERPARTS[name], kit_lef))
    return found


# ----------------------------------------------------------------------------
# RST text
# ----------------------------------------------------------------------------
HEADINGS = (
    ("Cell", ""),
    ("Supply", "(V)"),
    ("Area", "(um2)"),
    ("Rise delay", "(ps)"),
    ("Fall delay", "(ps)"),
    ("Input capacitance", "(fF)"),
)


def table_lines(found):
    cells = [[row.cell, f"{row.supply:g}", f"{row.area:.2f}", f"{row.rise:.1f}", f"{row.fall:.1f}",
              f"{row.capacitance:.2f}"] for row in found]
    widths = [max(len(text) for text in column) + 2
              for column in zip(*zip(*HEADINGS), *cells)]
    rule = "  ".join("=" * width for width in widths)

    def line(words):
        return "  ".join(word.ljust(width) for word, width in zip(words, widths)).rstrip()

    return [rule, line(top for top, _ in HEADINGS), line(unit for _, unit in HEADINGS), rule,
            *(line(row) for row in cells), rule]


def text(found, sources):
    rule = ".. " + "=" * 76
    listed = [named(path) for path in sources]
    origin = ", ".join(listed[:-1]) + " and " + listed[-1]
    lines = [rule, ".. kit_comparison.rst  Wudrel cells beside the kit's cells", rule]
    lines += [f".. {line}" for line in wrapped(f"Generated by wudrel/compare.py from {origin}. "
                                               "Do not edit, because the next run overwrites this file.", 74)]
    intro = (f"Each Wudrel cell is listed below beside the kit's cell of the same function, both at the "
             f"typical corner. The kit's cells are thin-oxide core cells, so they give context only. "
             f"Delays are from input to output at {SLEW_PS / 1000:g} ns input transition and "
             f"{LOAD_FF:g} fF load, the larger over inputs {' and '.join(INPUTS)} for each output edge, "
             f"and the input capacitance is the larger of the two. The area is that of the LEF outline.")
    lines += ["", *wrapped(intro, 78), "", *table_lines(found)]
    return "\n".join(lines) + "\n"


def wrapped(paragraph, width):
    lines, line = [], ""
    for word in paragraph.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def write(cells, out=OUT, liberty_path=LIBERTY, lef_dir=LEF_DIR, kit_liberty=None, kit_lef=None):
    kit_liberty = Path(kit_liberty) if kit_liberty else kit_path(KIT_LIBERTY)
    kit_lef = Path(kit_lef) if kit_lef else kit_path(KIT_LEF)
    ours = open_library(liberty_path)
    kit = open_library(kit_liberty)
    found = rows(cells, ours, lef_dir, kit, kit_lef)
    sources = [liberty_path, *(Path(lef_dir) / f"{name}.lef" for name in cells), kit_liberty, kit_lef]
    body = text(found, sources)
    out = Path(out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(body, encoding="ascii")
    except OSError as err:
        raise CompareError(f"{out}: cannot write ({err.strerror})") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wudrel.compare",
                                     description="Write the table of Wudrel cells beside the kit's cells.")
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help="the typical Liberty of the library")
    parser.add_argument("--lef-dir", type=Path, default=LEF_DIR, help="folder of the cell LEFs (CELL.lef)")
    parser.add_argument("--kit-liberty", type=Path,
                        help=f"the kit's typical Liberty (default $PDK_ROOT/{KIT_LIBERTY.as_posix()})")
    parser.add_argument("--kit-lef", type=Path,
                        help=f"the kit's cell LEF (default $PDK_ROOT/{KIT_LEF.as_posix()})")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("cells", nargs="*", metavar="CELL", default=list(COUNTERPARTS),
                        help=f"Wudrel cells (default {' '.join(COUNTERPARTS)})")
    args = parser.parse_args(argv)
    try:
        found = write(args.cells, args.out, args.liberty, args.lef_dir, args.kit_liberty, args.kit_lef)
    except CompareError as err:
        print(f"wudrel.compare: {err}", file=sys.stderr)
        return 1
    for row in found:
        print(f"{row.cell:<16} {row.supply:g} V  {row.area:.4f} um2  rise {row.rise:.2f} ps  "
              f"fall {row.fall:.2f} ps  {row.capacitance:.3f} fF")
    print(f"wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
