# ============================================================================
# test_example.py  Rows, supply, routing and antenna of the example block
# ============================================================================

import math
import re
import subprocess
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from conftest import tool
from wudrel.access import AccessError, read_abstract
from wudrel.lef import SITE_FILE
from wudrel.rules import ROOT

RUN = ROOT / "build" / "example"
LEF_DIR = ROOT / "build" / "lef"
DESIGN = "ncl_fifo"
CASES = Path(__file__).resolve().parent / "cases" / "example"


class ParseError(Exception):
    pass


def required(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: `make example` writes it")
    return path


# ----------------------------------------------------------------------------
# Cell abstracts
# ----------------------------------------------------------------------------
@dataclass
class Macro:
    name: str
    width: int = 0
    directions: dict = field(default_factory=dict)
    uses: dict = field(default_factory=dict)


def read_macros(folder, units):
    """Size and pin directions and uses of every macro in the LEFs of a folder, in DEF units."""
    macros = {}
    for path in sorted(folder.glob("wd_*.lef")):
        if path.name == SITE_FILE:
            continue
        try:
            abstract = read_abstract(path)
        except AccessError as err:
            pytest.fail(str(err))
        macros[abstract.name] = Macro(abstract.name, round(abstract.width * units),
                                      abstract.directions, abstract.uses)
    if not macros:
        pytest.fail(f"no cell LEF in {folder}: `make lef` writes them")
    return macros


# ----------------------------------------------------------------------------
# DEF reader
# ----------------------------------------------------------------------------
# Only ROW lines, COMPONENTS, SPECIALNETS and NETS are read. Every line of
# these must parse, and other sections are passed over to their END.
@dataclass
class Row:
    name: str
    x: int
    y: int
    orient: str
    sites: int
    step: int


@dataclass
class Component:
    name: str
    macro: str
    x: int
    y: int
    orient: str


@dataclass
class Net:
    name: str
    special: bool
    use: str = "SIGNAL"
    pins: list = field(default_factory=list)


@dataclass
class Design:
    units: int = 0
    rows: list = field(default_factory=list)
    components: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)


NUMBER = r"-?\d+"
POINT = rf"\( (?:{NUMBER}|\*) (?:{NUMBER}|\*)(?: {NUMBER})? \)"
RECT = rf"RECT \( {NUMBER} {NUMBER} {NUMBER} {NUMBER} \)"
PIN = r"\( \S+ \S+ \)"

HEADER = re.compile(r"(VERSION|DIVIDERCHAR|BUSBITCHARS|DESIGN) \S+ ;")
UNITS = re.compile(r"UNITS DISTANCE MICRONS (\d+) ;")
DIEAREA = re.compile(rf"DIEAREA(?: {POINT})+ ;")
ROW = re.compile(rf"ROW (\S+) \S+ ({NUMBER}) ({NUMBER}) (N|FS) DO (\d+) BY 1 STEP (\d+) 0 ;")
GRID = re.compile(rf"(?:TRACKS [XY] {NUMBER} DO \d+ STEP \d+ LAYER \S+|GCELLGRID [XY] {NUMBER} DO \d+ STEP \d+) ;")
SECTION = re.compile(r"([A-Z]+) (\d+) ;")
COMPONENT = re.compile(rf"- (\S+) (\S+)(?: \+ SOURCE \w+)? \+ (?:PLACED|FIXED) \( ({NUMBER}) ({NUMBER}) \) (N|S|FN|FS) ;")
NET_START = re.compile(rf"- (\S+)((?: {PIN})*)(?: \+ USE (\w+))?( ;)?")
NET_PINS = re.compile(rf"({PIN}(?: {PIN})*)(?: \+ USE (\w+))?( ;)?")
NET_USE = re.compile(r"\+ USE (\w+)( ;)?")
WIRE = re.compile(rf"(?:\+ ROUTED|NEW) \w+(?: \d+)?(?: \+ SHAPE \w+)?(?: (?:{POINT}|{RECT}|[A-Za-z]\w*))+( ;)?")


def read_def(path):
    design = Design()
    lines = iter(enumerate(Path(path).read_text().splitlines(), 1))

    def fail(number, line, why="unparsed line"):
        raise ParseError(f"{path}:{number}: {why}: {line}")

    for number, raw in lines:
        line = " ".join(raw.split())
        if not line or line.startswith("#") or HEADER.fullmatch(line) or DIEAREA.fullmatch(line) \
                or GRID.fullmatch(line):
            continue
        if line == "END DESIGN":
            break
        if match := UNITS.fullmatch(line):
            design.units = int(match[1])
        elif match := ROW.fullmatch(line):
            design.rows.append(Row(match[1], int(match[2]), int(match[3]), match[4], int(match[5]), int(match[6])))
        elif match := SECTION.fullmatch(line):
            name, count = match[1], int(match[2])
            if name == "COMPONENTS":
                read_components(design, lines, count, fail)
            elif name in ("SPECIALNETS", "NETS"):
                read_nets(design, lines, name, count, fail)
            else:
                for number, raw in lines:
                    if raw.split() == ["END", name]:
                        break
                else:
                    fail(number, raw, f"no END {name}")
        else:
            fail(number, line)
    else:
        raise ParseError(f"{path}: no END DESIGN")
    if design.units <= 0 or not design.rows:
        raise ParseError(f"{path}: no UNITS or no ROW")
    return design


def read_components(design, lines, count, fail):
    read = 0
    for number, raw in lines:
        line = " ".join(raw.split())
        if line == "END COMPONENTS":
            if read != count:
                fail(number, line, f"{read} components where the section says {count}")
            return
        match = COMPONENT.fullmatch(line)
        if match is None:
            fail(number, line)
        design.components[match[1]] = Component(match[1], match[2], int(match[3]), int(match[4]), match[5])
        read += 1
    raise ParseError("no END COMPONENTS")


def read_nets(design, lines, section, count, fail):
    read = 0
    net = None
    wiring = False
    for number, raw in lines:
        line = " ".join(raw.split())
        if line == f"END {section}":
            if net is not None:
                fail(number, line, f"net {net.name} has no closing ;")
            if read != count:
                fail(number, line, f"{read} nets where the section says {count}")
            return
        if line == ";" and net is not None:
            net = None
            continue
        if net is None:
            match = NET_START.fullmatch(line)
            if match is None:
                fail(number, line)
            if match[1] in design.nets:
                fail(number, line, "net given twice")
            net = design.nets[match[1]] = Net(match[1], section == "SPECIALNETS")
            read += 1
            wiring = False
            pins, use, end = match[2], match[3], match[4]
        elif not wiring and (match := NET_PINS.fullmatch(line)):
            pins, use, end = match[1], match[2], match[3]
        elif match := NET_USE.fullmatch(line):
            pins, use, end = "", match[1], match[2]
        elif match := WIRE.fullmatch(line):
            wiring = True
            pins, use, end = "", None, match[1]
        else:
            fail(number, line)
        net.pins += re.findall(r"\( (\S+) (\S+) \)", pins)
        if use:
            net.use = use
        if end:
            net = None
    raise ParseError(f"no END {section}")


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def row_problems(design, macros):
    """Gaps, overlaps and stray cells: every row must be covered end to end."""
    problems = []
    placed = defaultdict(list)
    rows = {row.y: row for row in design.rows}
    flipped = {"N": ("N", "FN"), "FS": ("FS", "S")}
    for component in design.components.values():
        row = rows.get(component.y)
        macro = macros.get(component.macro)
        if macro is None:
            problems.append(f"{component.name}: no LEF of {component.macro}")
        elif row is None or not row.x <= component.x < row.x + row.sites * row.step:
            problems.append(f"{component.name}: not on a row")
        elif component.orient not in flipped[row.orient]:
            problems.append(f"{component.name}: {component.orient} in row {row.name} of {row.orient}")
        else:
            placed[row.name].append((component.x, component.x + macro.width, component.name))
    for row in design.rows:
        end = row.x + row.sites * row.step
        at = row.x
        for left, right, name in sorted(placed[row.name]):
            if left > at:
                problems.append(f"{row.name}: gap of {(left - at) / design.units:g} um before {name}")
            elif left < at:
                problems.append(f"{row.name}: {name} overlaps by {(at - left) / design.units:g} um")
            at = max(at, right)
        if at != end:
            problems.append(f"{row.name}: cells end at {at / design.units:g} um, the row at {end / design.units:g} um")
    return problems


def supply_problems(design, macros):
    """Every VDD and VSS pin of every instance on exactly one net of the right use."""
    problems = []
    nets_of = defaultdict(list)
    for net in design.nets.values():
        for instance, pin in net.pins:
            if instance == "PIN":
                continue
            if instance == "*":
                names = [name for name, component in design.components.items()
                         if pin in macros.get(component.macro, Macro("")).uses]
            elif instance in design.components:
                names = [instance]
            else:
                problems.append(f"net {net.name}: no instance {instance}")
                continue
            for name in names:
                nets_of[name, pin].append(net)
    for component in design.components.values():
        macro = macros.get(component.macro)
        if macro is None:
            problems.append(f"{component.name}: no LEF of {component.macro}")
            continue
        for pin, use in macro.uses.items():
            if use not in ("POWER", "GROUND"):
                continue
            nets = nets_of[component.name, pin]
            if len(nets) != 1:
                problems.append(f"{component.name}/{pin}: on {len(nets)} nets")
            elif nets[0].use != use or not nets[0].special:
                problems.append(f"{component.name}/{pin}: on {nets[0].name}, not a special {use} net")
    return problems


def input_pins(design, macros):
    """inst/pin of every connected input pin."""
    pins = set()
    for net in design.nets.values():
        for instance, pin in net.pins:
            component = design.components.get(instance)
            if component and macros[component.macro].directions.get(pin) == "INPUT":
                pins.add(f"{instance}/{pin}")
    return pins


def read_routing(path):
    """Violations after each detailed-routing iteration, in order."""
    lines = required(path).read_text().split("\n")
    if lines[0].split() != ["iteration", "violations"]:
        raise ParseError(f"{path}: no header")
    counts = []
    for line in filter(str.strip, lines[1:]):
        match = re.fullmatch(r"(\d+) +(\d+)", line.strip())
        if match is None:
            raise ParseError(f"{path}: unparsed line: {line}")
        counts.append(int(match[2]))
    return counts


def read_antenna(path):
    """Ratios that check_antennas printed for each gate pin, and the pins marked VIOLATED."""
    ratios = {}
    violated = set()
    pin = None
    for number, raw in enumerate(required(path).read_text().splitlines(), 1):
        line = " ".join(raw.split())
        if not line:
            continue
        if re.fullmatch(r"Net: \S+", line):
            pin = None
        elif match := re.fullmatch(r"Pin: (\S+/\S+) \(\S+\)", line):
            pin = match[1]
            ratios.setdefault(pin, [])
        elif pin and re.fullmatch(r"Layer: \S+", line):
            pass
        elif pin and (match := re.fullmatch(r"(?:Partial|Cumulative)[a-z ]* ratio: (\S+)", line)):
            ratios[pin].append(float(match[1]))
        elif pin and (match := re.fullmatch(r"Required ratio: \S+ \([A-Za-z ]+\)( \(VIOLATED\))?", line)):
            if match[1]:
                violated.add(pin)
        else:
            raise ParseError(f"{path}:{number}: unparsed line: {raw}")
    return ratios, violated


def routing_problems(counts):
    if not counts:
        return ["detailed routing logged no iteration"]
    if counts[-1]:
        return [f"{counts[-1]} violations after the last iteration"]
    return []


def antenna_problems(ratios, violated, pins):
    problems = [f"{pin}: no gate area" for pin in sorted(pins)
                if not any(math.isfinite(ratio) for ratio in ratios.get(pin, []))]
    problems += [f"{pin}: antenna ratio over the limit" for pin in sorted(violated)]
    return problems


# ----------------------------------------------------------------------------
# Example run
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def design():
    return read_def(required(RUN / f"{DESIGN}.def"))


@pytest.fixture(scope="module")
def macros(design):
    return read_macros(LEF_DIR, design.units)


def test_rows_filled(design, macros):
    assert row_problems(design, macros) == []


def test_supply_pins(design, macros):
    assert supply_problems(design, macros) == []


def test_routing_clean():
    assert routing_problems(read_routing(RUN / "droute.rpt")) == []


def test_antenna_gate_area(design, macros):
    ratios, violated = read_antenna(RUN / "antenna.rpt")
    pins = input_pins(design, macros)
    assert pins
    assert antenna_problems(ratios, violated, pins) == []


# ----------------------------------------------------------------------------
# Cases made from the built DEF
# ----------------------------------------------------------------------------
def built_def():
    return required(RUN / f"{DESIGN}.def").read_text()


def without_filler(text):
    """The DEF less its first filler."""
    lines = text.split("\n")
    filler = next(k for k, line in enumerate(lines) if re.match(r"\s*- FILLER_\S+ wd_fill_1 ", line))
    name = lines[filler].split()[1]
    del lines[filler]
    text = "\n".join(lines)
    count = int(re.search(r"^COMPONENTS (\d+) ;", text, re.M)[1])
    return re.sub(r"^COMPONENTS \d+ ;", f"COMPONENTS {count - 1} ;", text, flags=re.M), name


def filler_off_supply(text, design, macros):
    """The DEF with one filler left out of the VDD net."""
    filler = next(name for name in sorted(design.components) if name.startswith("FILLER_"))
    if "( * VDD )" in text:
        listed = " ".join(f"( {name} VDD )" for name, component in sorted(design.components.items())
                          if name != filler and "VDD" in macros[component.macro].uses)
        return text.replace("( * VDD )", listed, 1), filler
    return text.replace(f"( {filler} VDD )", "", 1), filler


def test_empty_site_fails(design, macros, tmp_path):
    text, filler = without_filler(built_def())
    case = tmp_path / "empty_site.def"
    case.write_text(text)
    component = design.components[filler]
    row = next(row.name for row in design.rows if row.y == component.y)
    problems = row_problems(read_def(case), macros)
    assert problems and all(problem.startswith(f"{row}: ") for problem in problems)


def test_filler_off_supply_fails(design, macros, tmp_path):
    text, filler = filler_off_supply(built_def(), design, macros)
    case = tmp_path / "filler_off_supply.def"
    case.write_text(text)
    assert supply_problems(read_def(case), macros) == [f"{filler}/VDD: on 0 nets"]


@pytest.mark.parametrize("first", ["ROW", "COMPONENTS", "SPECIALNETS", "NETS"])
def test_garbled_line_fails(first, tmp_path):
    lines = built_def().split("\n")
    at = next(k for k, line in enumerate(lines) if line.split()[:1] == [first])
    if first != "ROW":
        at += 1
    lines[at] = re.sub(r"^(\s*\S+)", r"\1 ??", lines[at], count=1)
    case = tmp_path / "garbled.def"
    case.write_text("\n".join(lines))
    with pytest.raises(ParseError, match=rf"garbled.def:{at + 1}: unparsed line"):
        read_def(case)


@pytest.mark.parametrize("body, problems", [
    ("0          12\n1          1\n", ["1 violations after the last iteration"]),
    ("0          1\n1          0\n", []),
    ("", ["detailed routing logged no iteration"]),
])
def test_routing_report_cases(tmp_path, body, problems):
    report = tmp_path / "droute.rpt"
    report.write_text("iteration  violations\n" + body)
    assert routing_problems(read_routing(report)) == problems


@pytest.mark.parametrize("text", ["iteration  violations\n0 twelve\n", "0 12\n"])
def test_garbled_routing_report_fails(tmp_path, text):
    report = tmp_path / "droute.rpt"
    report.write_text(text)
    with pytest.raises(ParseError):
        read_routing(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing: `make example` writes it"):
        read_routing(tmp_path / "droute.rpt")


# ----------------------------------------------------------------------------
# Antenna report cases
# ----------------------------------------------------------------------------
def test_antenna_case_misses():
    ratios, violated = read_antenna(CASES / "antenna_case.rpt")
    pins = {"u1/A", "u1/B", "u2/A"}
    assert antenna_problems(ratios, violated, pins) == [
        "u1/B: no gate area", "u2/A: no gate area", "u1/A: antenna ratio over the limit"]


def test_antenna_garbled_fails(tmp_path):
    case = tmp_path / "garbled.rpt"
    case.write_text((CASES / "antenna_case.rpt").read_text().replace("Partial area ratio", "Partial area", 1))
    with pytest.raises(ParseError, match="unparsed line"):
        read_antenna(case)


# ----------------------------------------------------------------------------
# Router log reader of both flows (demo/procs.tcl)
# ----------------------------------------------------------------------------
DROUTE_CASE = ROOT / "tests" / "cases" / "demo" / "droute_case.out"


def droute_report(tmp_path, log_text):
    log = tmp_path / "droute.log"
    log.write_text(log_text)
    script = tmp_path / "report.tcl"
    script.write_text(f"source {ROOT / 'demo' / 'procs.tcl'}\n"
                      f"write_droute_report {log} {tmp_path / 'droute.rpt'}\n")
    done = subprocess.run([tool("openroad"), "-exit", "-no_init", "-no_splash", str(script)],
                          capture_output=True, text=True, timeout=120)
    return done, tmp_path / "droute.rpt"


def test_router_log_with_guides_tiles_iteration(tmp_path):
    # the demonstrator's run of four iterations, the last a guides tiles one
    done, report = droute_report(tmp_path, DROUTE_CASE.read_text())
    assert done.returncode == 0, done.stdout + done.stderr
    assert read_routing(report) == [17, 4, 3, 0]
    assert [line.split()[0] for line in report.read_text().splitlines()[1:]] == ["0", "1", "2", "3"]


def test_router_count_without_iteration_fails(tmp_path):
    text = DROUTE_CASE.read_text().replace("Start 3rd guides tiles iteration", "Started guides tiles", 1)
    done, _ = droute_report(tmp_path, text)
    assert done.returncode != 0 and "violation count with no iteration" in done.stdout + done.stderr


def test_router_log_without_iteration_fails(tmp_path):
    done, _ = droute_report(tmp_path, "[INFO DRT-0180] Post processing.\n")
    assert done.returncode != 0 and "no detailed-routing iteration" in done.stdout + done.stderr
