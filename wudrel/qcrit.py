# ============================================================================
# qcrit.py  Critical charge of the hysteresis cells
# ============================================================================

import argparse
import csv
import dataclasses
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from wudrel import char, liberty, spice, thmn
from wudrel.spice import node_name, number
from wudrel.rules import ROOT, shown

RUN_DIR = ROOT / "build" / "qcrit"
GENERATOR = "wudrel/qcrit.py"

PS = 1e-12
FC = 1e-15
FF = 1e-15

# Pulse
RISE = 5 * PS           # time constant of the leading edge
FALL = 50 * PS          # time constant of the tail
EDGE_AT = 50 * PS       # inputs leave the setting vector
EDGE = 50 * PS          # input ramp
STRIKE_AT = 600 * PS    # pulse delay, both time constants
JUDGE_AFTER = 3000 * PS
LONGEST_STEP = 10 * PS
# A strike of several hundred fC drives its node volts past a rail, where
# ngspice now and then gives up on a time step. Such a run is repeated with
# these longest steps in turn, which place the time points elsewhere.
RETRY_STEPS = (6 * PS, 13 * PS, 4 * PS)

# Search
TOP = 400.0             # fC, the top of the range, which must upset every node
RESOLUTION = 1.0        # fC, width of the final bracket
FIRST_ESTIMATE = 40.0   # fC, for the first strike of a node
BRACKET_RATIO = 1.3
BRACKET_STEPS = 10
BISECTION_STEPS = 12
CHARGE_TOLERANCE = 0.01  # integrated pulse charge against the requested one

# Load on the output for the datasheet column, at corners of the slow process
X_LOAD = 10 * FF
LOADED_PROCESSES = ("ss",)

AC_FREQUENCY = 1e9
HOLD_INDUCTANCE = 1.0


class QcritError(Exception):
    pass


# ----------------------------------------------------------------------------
# Hold states and strikes from the THmn definition
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class State:
    levels: tuple       # input levels in the cell's pin order
    held: int           # output level
    setting: tuple      # vector that sets the output before the inputs move

    def text(self, cell):
        return " ".join(f"{pin}={level}" for pin, level in zip(cell.pins, self.levels))


@dataclass(frozen=True)
class Strike:
    node: str
    state: State
    load: float         # farads added on the output


def nodes(cell):
    """The hysteresis nodes that are struck: the storage node and the output."""
    cell = thmn.lookup(cell)
    return (liberty.STORAGE_NODE, cell.output)


def hold_states(cell):
    """Every input vector whose output depends on the state, held high and held low."""
    cell = thmn.lookup(cell)
    if not cell.hysteresis:
        raise QcritError(f"{cell.name} has no hysteresis, so it has no hold state")
    setting = thmn.setting_nodes(cell)
    reset_free = [node for node in setting
                  if not cell.reset or node.levels[cell.pins.index(cell.reset)] == 1]
    states = []
    for inputs in thmn.vectors(cell):
        if [thmn.next_state(cell, level, inputs) for level in (0, 1)] != [0, 1]:
            continue
        levels = tuple(inputs.values())
        for held in (1, 0):
            choices = [node.levels for node in reset_free if node.output == held]
            if not choices:
                raise QcritError(f"{cell.name}: no vector with the reset released sets the output to {held}")
            nearest = min(choices, key=lambda vector: sum(a != b for a, b in zip(vector, levels)))
            states.append(State(levels, held, nearest))
    if not states:
        raise QcritError(f"{cell.name}: the THmn definition gives no hold state")
    return states


def strikes(cell, loaded):
    """Every node in every hold state, and the output again with X_LOAD where loaded."""
    cell = thmn.lookup(cell)
    found = []
    for state in hold_states(cell):
        for node in nodes(cell):
            found.append(Strike(node, state, 0.0))
    if loaded:
        found += [Strike(cell.output, state, X_LOAD) for state in hold_states(cell)]
    return found


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def ports(cell, path):
    """The cell's ports, in the order of its .subckt line in the netlist."""
    try:
        return char.ports(cell, path)
    except char.CharError as err:
        raise QcritError(str(err)) from None


def node_path(cell, node):
    """The node as the bench names it: an output port, or an inner net of the instance."""
    cell = thmn.lookup(cell)
    return node_name(node) if node == cell.output else f"xdut.{node.lower()}"


# ----------------------------------------------------------------------------
# Control script
# ----------------------------------------------------------------------------
class Script:
    """One ngspice session of one cell at one corner."""

    def __init__(self, cell, vdd, header, netlist, port_order, title):
        self.cell = thmn.lookup(cell)
        self.vdd = vdd
        self.header = header
        self.netlist = netlist
        self.ports = port_order
        self.title = title
        self.circuits = {}

    @property
    def judge_at(self):
        return STRIKE_AT + JUDGE_AFTER

    def head(self):
        cell = self.cell
        lines = [f"* {self.title}",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"',
                 f"xdut {' '.join(map(node_name, self.ports))} {cell.name}",
                 f"vvdd vdd 0 {number(self.vdd)}",
                 "vvss vss 0 0"]
        lines += [f"v{node_name(pin)} {node_name(pin)} 0 pwl(0 0)" for pin in cell.pins]
        for node in nodes(cell):
            tag = node.lower()
            lines += [f"vsense{tag} {node_path(cell, node)} sense{tag} 0",
                      f"istrike{tag} sense{tag} 0 exp(0 0 {number(STRIKE_AT)} {number(RISE)} "
                      f"{number(STRIKE_AT)} {number(FALL)})"]
        lines += [f"cxload {node_name(cell.output)} 0 0",
                  ".option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12",
                  ".control"]
        return lines

    def inputs(self, state):
        """PWL of every pin: the setting vector, then the hold vector from EDGE_AT."""
        lines = []
        for pin, first, level in zip(self.cell.pins, state.setting, state.levels):
            points = [(0.0, first), (EDGE_AT, first), (EDGE_AT + EDGE, level)]
            text = " ".join(f"{number(time)} {number(self.vdd * value)}" for time, value in points)
            lines.append(f"alter @v{node_name(pin)}[pwl] = [ {text} ]")
        return lines

    def run(self, tag, strike, charge, upset, held):
        """One transient at the charge (a number or a vector name in fC); sets shell variable upset."""
        node = strike.node.lower()
        out = node_name(self.cell.output)
        middle = number(self.vdd / 2)
        amplitude = f"$&{tag}amp"
        test = f"{tag}ve < {middle}" if held else f"{tag}ve > {middle}"
        lines = [f"let {tag}amp = $&{tag}sense * {charge} * {number(FC)} / {number(FALL - RISE)}",
                 f"alter @istrike{node}[exp] = [ 0 {amplitude} {number(STRIKE_AT)} {number(RISE)} "
                 f"{number(STRIKE_AT)} {number(FALL)} ]",
                 *self.transient(tag),
                 f"meas tran {tag}ve find v({out}) at={number(self.judge_at)}",
                 f"meas tran {tag}vq integ i(vsense{node}) from=0 to={number(self.judge_at)}",
                 f"meas tran {tag}vn find v({node_path(self.cell, strike.node)}) at={number(STRIKE_AT)}",
                 f"if {test}", f"set {upset} = 1", "else", f"set {upset} = 0", "end"]
        return lines

    def transient(self, tag):
        """A transient, repeated with other longest steps where ngspice gives up early."""
        end = number(self.judge_at + 10 * PS)
        judged = number(self.judge_at)
        last = f"let {tag}last = time[length(time) - 1]"
        lines = [f"tran 1p {end} 0 {number(LONGEST_STEP)}", last]
        for step in RETRY_STEPS:
            lines += [f"if {tag}last < {judged}", f'echo "retry {tag}"',
                      f"tran 1p {end} 0 {number(step)}", last, "end"]
        lines += [f"if {tag}last < {judged}", f'echo "unrecovered {tag}"', "end"]
        return lines

    def charge_error(self, tag, charge):
        """Largest relative error of the integrated pulse charge, kept in shell variable TAGqerr."""
        return [f"let {tag}want = {charge} * {number(FC)}",
                f"if {tag}want > 0",
                f"let {tag}err = abs({tag}vq * $&{tag}sense - {tag}want) / {tag}want",
                f"if {tag}err > ${tag}qerr", f'set {tag}qerr = "$&{tag}err"', "end",
                "end"]

    def strike_setup(self, tag, strike):
        """Inputs to the strike's state, every pulse off, and its load on the output."""
        return [*self.inputs(strike.state),
                *[f"alter @istrike{node.lower()}[exp] = [ 0 0 {number(STRIKE_AT)} {number(RISE)} "
                  f"{number(STRIKE_AT)} {number(FALL)} ]" for node in nodes(self.cell)],
                f"alter cxload = {number(strike.load)}",
                f"let {tag}sense = 1",
                f"set {tag}qerr = 0"]

    def sense(self, tag):
        """The node's level before the pulse of a 0 fC run, and so the pulse's sense."""
        return [f"if {tag}vn > {number(self.vdd / 2)}", f"set {tag}level = 1", f"let {tag}sense = 1",
                "else", f"set {tag}level = 0", f"let {tag}sense = -1", "end",
                f'set {tag}sensekept = "$&{tag}sense"']

    def strike(self, index, strike, estimate):
        """Ends, bracket and bisection of one strike; echoes one result line."""
        tag = f"s{index}_"
        held = strike.state.held
        lines = [f"* strike {index}: {strike.node} in {strike.state.text(self.cell)}, "
                 f"output held at {held}, {number(strike.load / FF)} fF on the output",
                 *self.strike_setup(tag, strike),
                 f"set {tag}lo = 0", f"set {tag}hi = {number(TOP)}"]

        # Ends
        lines += self.run(tag, strike, "0", f"{tag}e0", held)
        lines += self.sense(tag) + ["destroy all", f"let {tag}sense = ${tag}sensekept"]
        lines += self.run(tag, strike, number(TOP), f"{tag}e1", held)
        lines += self.charge_error(tag, number(TOP))
        lines += ["destroy all", f"let {tag}sense = ${tag}sensekept"]

        # Bracket from the estimate, then bisection
        lines += [f"set {tag}q = {estimate}", f"set {tag}go = 1",
                  f"if ${tag}e0 = 1", f"set {tag}go = 0", "end",
                  f"if ${tag}e1 = 0", f"set {tag}go = 0", "end",
                  f"repeat {BRACKET_STEPS}",
                  f"if ${tag}go = 1",
                  f"let {tag}qv = ${tag}q",
                  *self.run(tag, strike, f"{tag}qv", f"{tag}up", held),
                  *self.charge_error(tag, f"{tag}qv"),
                  f"if ${tag}up = 1", f"set {tag}hi = ${tag}q", "else", f"set {tag}lo = ${tag}q", "end",
                  "destroy all", f"let {tag}sense = ${tag}sensekept",
                  f"if ${tag}lo > 0", f"if ${tag}hi < {number(TOP)}", f"set {tag}go = 0", "end", "end",
                  f"if ${tag}go = 1",
                  f"if ${tag}hi < {number(TOP)}",
                  f"let {tag}next = ${tag}hi / {BRACKET_RATIO}",
                  "else",
                  f"let {tag}next = ${tag}lo * {BRACKET_RATIO}",
                  "end",
                  f"if {tag}next >= {number(TOP)}", f"set {tag}go = 0", "end",
                  f"if {tag}next < {number(RESOLUTION)}", f"set {tag}go = 0", "end",
                  f'set {tag}q = "$&{tag}next"',
                  "end",
                  "end",
                  "end",
                  f"repeat {BISECTION_STEPS}",
                  f"let {tag}width = ${tag}hi - ${tag}lo",
                  f"if ${tag}e0 = 0", f"if ${tag}e1 = 1", f"if {tag}width > {number(RESOLUTION)}",
                  f"let {tag}qv = (${tag}lo + ${tag}hi) / 2",
                  f'set {tag}q = "$&{tag}qv"',
                  *self.run(tag, strike, f"{tag}qv", f"{tag}up", held),
                  *self.charge_error(tag, f"{tag}qv"),
                  f"if ${tag}up = 1", f"set {tag}hi = ${tag}q", "else", f"set {tag}lo = ${tag}q", "end",
                  "destroy all", f"let {tag}sense = ${tag}sensekept",
                  "end", "end", "end",
                  "end",
                  f'echo "strike {index} e0 ${tag}e0 e1 ${tag}e1 level ${tag}level '
                  f'lo ${tag}lo hi ${tag}hi qerr ${tag}qerr"']
        return lines

    def capacitance(self, index, state, load):
        """A circuit of its own for the AC analysis of both nodes at the hold point."""
        cell = self.cell
        out = node_name(cell.output)
        name = f"hold{index}.cir"
        circuit = [f"* {cell.name} hold point {index}: {state.text(cell)}, output held at {state.held}",
                   f'.include "{self.header}"',
                   f'.include "{self.netlist}"',
                   f"xdut {' '.join(map(node_name, self.ports))} {cell.name}",
                   f"vvdd vdd 0 {number(self.vdd)}", "vvss vss 0 0"]
        circuit += [f"v{node_name(pin)} {node_name(pin)} 0 {number(self.vdd * level)}"
                    for pin, level in zip(cell.pins, state.levels)]
        circuit += [f"iac{node.lower()} 0 {node_path(cell, node)} dc 0 ac 0" for node in nodes(cell)]
        # Both levels solve the hold point, so the output is held at DC through an
        # inductor whose impedance at the AC frequency is five decades above the node's.
        circuit += [f"cxload {out} 0 {number(load)}",
                    f"vhold held 0 {number(self.vdd * state.held)}",
                    f"lhold {out} held {number(HOLD_INDUCTANCE)}",
                    ".option klu", ".end"]
        self.circuits[name] = circuit
        tag = f"c{index}_"
        lines = [f"source {name}", "op",
                 f"let {tag}vx = v({out})",
                 f'echo "hold {index} output $&{tag}vx"']
        for node in nodes(cell):
            lower = node.lower()
            lines += [f"alter @iac{lower}[acmag] = 1",
                      *[f"alter @iac{other.lower()}[acmag] = 0" for other in nodes(cell) if other != node],
                      f"ac lin 1 {number(AC_FREQUENCY)} {number(AC_FREQUENCY)}",
                      f"let {tag}c = imag(1 / v({node_path(cell, node)})) / (2 * pi * {number(AC_FREQUENCY)})",
                      f'echo "cap {index} {node} $&{tag}c"']
        lines.append("destroy all")
        return lines


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------
STRIKE_LINE = re.compile(r"^strike\s+(\d+)\s+e0\s+(\S+)\s+e1\s+(\S+)\s+level\s+(\S+)\s+"
                         r"lo\s+(\S+)\s+hi\s+(\S+)\s+qerr\s+(\S+)\s*$")
HOLD_LINE = re.compile(r"^hold\s+(\d+)\s+output\s+(\S+)\s*$")
CAP_LINE = re.compile(r"^cap\s+(\d+)\s+(\w+)\s+(\S+)\s*$")
RETRY_LINE = re.compile(r"^retry\s+s\d+_\s*$")
GAVE_UP = re.compile(r"timestep too small", re.I)
ABORTED = re.compile(r"simulation\(s\) aborted", re.I)
RESULT_WORDS = ("strike", "hold", "cap", "retry", "unrecovered")


@dataclass(frozen=True)
class Outcome:
    e0: int
    e1: int
    level: int
    lo: float
    hi: float
    charge_error: float


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise QcritError(f"{where}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise QcritError(f"{where}: {what} is {text}")
    return value


def _flag(text, what, where):
    value = _number(text, what, where)
    if value not in (0, 1):
        raise QcritError(f"{where}: {what} is {text}, not 0 or 1")
    return int(value)


@dataclass(frozen=True)
class Log:
    outcomes: dict      # strike: Outcome
    outputs: dict       # hold point: output volts
    capacitances: dict  # (hold point, node): farads
    retries: int


def parse_log(text, count, holds=0, node_names=(), where="ngspice"):
    """The results of a session's log.

    Every error line of ngspice, every failed measurement and every line that
    begins like a result line but does not parse is an error, and so is a
    missing or repeated result. A transient that ngspice aborted counts only
    where the script repeated it, and the repeat must have reached its end.
    """
    outcomes, outputs, capacitances = {}, {}, {}
    aborted = gave_up = retries = 0
    for line in text.splitlines():
        if spice.FAILED.match(line):
            raise QcritError(f"{where}: a measurement failed: {line.strip()}")
        if ABORTED.search(line):
            aborted += 1
            continue
        if GAVE_UP.search(line):
            gave_up += 1
            continue
        if spice.ERROR.search(line):
            raise QcritError(f"{where}: {line.strip()}")
        words = line.split()
        if not words or words[0] not in RESULT_WORDS:
            continue
        if words[0] == "unrecovered":
            raise QcritError(f"{where}: ngspice gave up on a transient twice: {line.strip()}")
        if words[0] == "retry":
            if not RETRY_LINE.match(line):
                raise QcritError(f"{where}: unparsed result line: {line.strip()}")
            retries += 1
        elif words[0] == "strike":
            match = STRIKE_LINE.match(line)
            if not match:
                raise QcritError(f"{where}: unparsed result line: {line.strip()}")
            index = int(match[1])
            if index in outcomes:
                raise QcritError(f"{where}: strike {index} was reported twice")
            label = f"strike {index}"
            outcomes[index] = Outcome(_flag(match[2], f"{label} e0", where), _flag(match[3], f"{label} e1", where),
                                      _flag(match[4], f"{label} level", where),
                                      _number(match[5], f"{label} lo", where), _number(match[6], f"{label} hi", where),
                                      _number(match[7], f"{label} qerr", where))
        elif words[0] == "hold":
            match = HOLD_LINE.match(line)
            if not match:
                raise QcritError(f"{where}: unparsed result line: {line.strip()}")
            outputs[int(match[1])] = _number(match[2], f"hold {match[1]} output", where)
        else:
            match = CAP_LINE.match(line)
            if not match:
                raise QcritError(f"{where}: unparsed result line: {line.strip()}")
            key = (int(match[1]), match[2])
            if key in capacitances:
                raise QcritError(f"{where}: capacitance of {match[2]} at hold point {match[1]} was reported twice")
            capacitances[key] = _number(match[3], f"capacitance of {match[2]} at hold point {match[1]}", where)
    if aborted != retries or gave_up > aborted:
        raise QcritError(f"{where}: ngspice aborted {aborted} transient(s) and gave up on a time step "
                         f"{gave_up} time(s), but the script repeated {retries}")
    missing = [index for index in range(count) if index not in outcomes]
    if missing:
        raise QcritError(f"{where}: no result of strike {missing[0]}")
    extra = sorted(set(outcomes) - set(range(count)))
    if extra:
        raise QcritError(f"{where}: result of strike {extra[0]}, which was not asked for")
    for index in range(holds):
        if index not in outputs:
            raise QcritError(f"{where}: no operating point of hold point {index}")
        for node in node_names:
            if (index, node) not in capacitances:
                raise QcritError(f"{where}: no capacitance of {node} at hold point {index}")
    return Log(outcomes, outputs, capacitances, retries)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    node: str
    state: str
    held: int
    level: int
    load: float         # fF
    fc: float           # fC, the largest charge seen to leave the cell held
    upset: float        # fC, the least charge seen to upset it
    capacitance: float  # fF at 1 GHz
    charge_error: float


MOST_SHOWN = 4  # problems named in a failure, all of them counted


def problem(cell, strike, outcome):
    """What is wrong with a strike's outcome, or None."""
    if outcome.e0:
        return "0 fC upsets the cell, so it does not hold this state"
    if not outcome.e1:
        return f"{number(TOP)} fC does not upset the cell, so the critical charge lies above the search range"
    if outcome.charge_error > CHARGE_TOLERANCE:
        return (f"the integrated pulse charge differs from the requested one by "
                f"{100 * outcome.charge_error:.2f} %, more than {100 * CHARGE_TOLERANCE:g} %")
    if outcome.hi - outcome.lo > RESOLUTION + 1e-9 or outcome.lo >= outcome.hi:
        return f"the bisection ended at {outcome.lo:g} to {outcome.hi:g} fC, not within {RESOLUTION:g} fC"
    if strike.node == cell.output and outcome.level != strike.state.held:
        return f"the output stood at {outcome.level} before the pulse"
    return None


def judge(cell, found, outcomes):
    """Rows of every strike; raises, naming every strike with an end that disagrees,
    a pulse of the wrong charge or an open bracket."""
    cell = thmn.lookup(cell)
    rows, problems = [], []
    for index, strike in enumerate(found):
        outcome = outcomes[index]
        wrong = problem(cell, strike, outcome)
        if wrong:
            problems.append(f"{strike.node} in {strike.state.text(cell)} with the output held at {strike.state.held}"
                            + (f" and {number(strike.load / FF)} fF on it" if strike.load else "") + f": {wrong}")
            continue
        rows.append(Row(strike.node, strike.state.text(cell), strike.state.held, outcome.level,
                        strike.load / FF, outcome.lo, outcome.hi, math.nan, outcome.charge_error))
    if problems:
        more = f"; and {len(problems) - MOST_SHOWN} more" if len(problems) > MOST_SHOWN else ""
        raise QcritError(f"{cell.name}: {len(problems)} of {len(found)} strikes failed: "
                         + "; ".join(problems[:MOST_SHOWN]) + more)
    return rows


def least(rows):
    """The row of least critical charge; the first of equals."""
    best = rows[0]
    for row in rows[1:]:
        if row.fc < best.fc:
            best = row
    return best


def weakest(rows):
    """The row of least critical charge over nodes and states with no added load."""
    plain = [row for row in rows if row.load == 0]
    if not plain:
        raise QcritError("no strike without added load, so there is no critical charge")
    return least(plain)


def ratio(row, vdd):
    """Critical charge over C x VDD / 2, reported without a bound."""
    if not row.capacitance > 0:
        return math.nan
    return row.fc * FC / (row.capacitance * FF * vdd / 2)


CSV_FIELDS = ("cell", "corner", "node", "state", "held", "node_level", "load_fF", "fc_fC", "upset_fC",
              "c_fF", "fc_over_cv", "charge_error_pct")


def write_csv(path, cell, corner, rows, vdd):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_FIELDS)
        for row in rows:
            writer.writerow([cell, corner, row.node, row.state, row.held, row.level, f"{row.load:g}",
                             f"{row.fc:.2f}", f"{row.upset:.2f}", f"{row.capacitance:.3f}",
                             f"{ratio(row, vdd):.3f}", f"{100 * row.charge_error:.3f}"])


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Place:
    corner: str
    process: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    environment: dict
    init: tuple = None  # lines of an ngspice start-up file for the folder, or None for the user's own


def standalone(cell, corner_name, netlist=None, folder=None, config=spice.CONFIG):
    """A place to run outside signoff: the corner from the configuration and a header of the kit's models."""
    cell = thmn.lookup(cell)
    try:
        setup = spice.read_config(config)
        corner = spice.corner_of(setup, corner_name)
        kit = spice.find_kit(setup.kit)
        section = spice.section(kit, corner)
    except spice.SpiceError as err:
        raise QcritError(str(err)) from None
    folder = Path(folder or RUN_DIR / corner.name / cell.name)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n.lib {kit.models} {section}\n.temp {number(corner.temp)}\n"
                      f".param vdd={number(corner.vdd)}\n")
    init, environment = spice.kit_setup(kit)
    netlist = Path(netlist or char.EXTRACTED / f"{cell.name}.spice")
    return Place(corner.name, corner.process, corner.vdd, header, netlist, folder, environment, tuple(init))


def from_signoff():
    """The place that signoff gives a command bench, from its environment."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise QcritError(f"{', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise QcritError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    return Place(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], vdd,
                 Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                 Path(os.environ["SIGNOFF_DIR"]), {})


def execute(place, lines, circuits, stem):
    """Write the deck and its circuits and run ngspice once (a spice.Run)."""
    session = spice.Session(place.folder, place.init, place.environment)
    try:
        return session.run(stem, lines, circuits)
    except spice.SpiceError as err:
        raise QcritError(str(err)) from None


def measure(cell, place, chosen=None):
    """Rows of every strike of the cell at the place, or of the chosen ones, and the session's figures."""
    cell = thmn.lookup(cell)
    port_order = ports(cell, place.netlist)
    loaded = place.process in LOADED_PROCESSES
    found = list(chosen) if chosen is not None else strikes(cell, loaded)
    if not found:
        raise QcritError(f"{cell.name}: no strike to run")
    script = Script(cell, place.vdd, place.header, place.netlist, port_order,
                    f"{cell.name} at {place.corner}: critical charge by {GENERATOR}")

    # A node's first estimate is the bracket of its previous strike
    lines = script.head()
    keys = list(dict.fromkeys((strike.node, strike.load) for strike in found))
    lines += [f"set estimate{k} = {FIRST_ESTIMATE:g}" for k in range(len(keys))]
    for index, strike in enumerate(found):
        key = keys.index((strike.node, strike.load))
        lines += script.strike(index, strike, f"$estimate{key}")
        lines += [f"if $s{index}_lo > 0", f"set estimate{key} = $s{index}_lo", "end"]

    points = []
    for strike in found:
        point = (strike.state, strike.load)
        if point not in points:
            points.append(point)
    for index, (state, load) in enumerate(points):
        lines += script.capacitance(index, state, load)

    run = execute(place, lines, script.circuits, "qcrit")
    text = run.text
    where = shown(place.folder / "qcrit.log")
    log = parse_log(text, len(found), len(points), nodes(cell), where)
    rows = judge(cell, found, log.outcomes)
    outputs, capacitances = log.outputs, log.capacitances

    for index, (state, load) in enumerate(points):
        level = outputs[index] > place.vdd / 2
        if level != bool(state.held):
            raise QcritError(f"{where}: the operating point of hold point {index} ({state.text(cell)}) "
                             f"has the output at {outputs[index]:.3g} V, not held at {state.held}")
    filled = []
    for row, strike in zip(rows, found):
        index = points.index((strike.state, strike.load))
        farads = capacitances[index, strike.node]
        filled.append(dataclasses.replace(row, capacitance=farads / FF))
    return filled, {"cpu": run.cpu, "wall": run.wall, "transients": run.transients, "retries": log.retries}


# ----------------------------------------------------------------------------
# Confirmation and second simulation
# ----------------------------------------------------------------------------
POINT_LINE = re.compile(r"^point\s+(\d+)\s+upset\s+(\S+)\s+qerr\s+(\S+)\s*$")


def confirm(cell, place, strike, charges, stem="confirm"):
    """Whether each charge (fC) upsets the cell in the strike, in a session of its own."""
    cell = thmn.lookup(cell)
    script = Script(cell, place.vdd, place.header, place.netlist, ports(cell, place.netlist),
                    f"{cell.name} at {place.corner}: fixed charges by {GENERATOR}")
    tag, held = "p_", strike.state.held
    lines = script.head() + script.strike_setup(tag, strike)
    lines += script.run(tag, strike, "0", f"{tag}e0", held)
    lines += script.sense(tag) + ["destroy all", f"let {tag}sense = ${tag}sensekept"]
    for index, charge in enumerate(charges):
        lines += [f"set {tag}qerr = 0",
                  *script.run(tag, strike, number(charge), f"{tag}up", held),
                  *script.charge_error(tag, number(charge)),
                  f'echo "point {index} upset ${tag}up qerr ${tag}qerr"',
                  "destroy all", f"let {tag}sense = ${tag}sensekept"]
    text = execute(place, lines, {}, stem).text
    where = shown(place.folder / f"{stem}.log")
    parse_log(text, 0, where=where)
    found = {}
    for line in text.splitlines():
        if line.startswith("point"):
            match = POINT_LINE.match(line)
            if not match:
                raise QcritError(f"{where}: unparsed result line: {line.strip()}")
            index = int(match[1])
            found[index] = (_flag(match[2], f"point {index} upset", where),
                            _number(match[3], f"point {index} qerr", where))
    if sorted(found) != list(range(len(charges))):
        raise QcritError(f"{where}: results of {len(found)} of {len(charges)} charges")
    for index, (_, error) in found.items():
        if error > CHARGE_TOLERANCE:
            raise QcritError(f"{where}: the pulse of {charges[index]:g} fC carried "
                             f"{100 * error:.2f} % more or less than requested")
    return [bool(found[index][0]) for index in range(len(charges))]


# The second simulation uses a pulse far shorter than the loop delay, so that
# the hold network has not yet answered when the node peaks.
SHORT_RISE = 1 * PS
SHORT_FALL = 5 * PS
SHORT_STEP = 0.05 * PS
SHORT_SHARE = 0.1       # of C x VDD
SHORT_AT = 300 * PS
SHORT_WINDOW = 100 * PS
AGREEMENT = 0.35


@dataclass(frozen=True)
class Response:
    capacitance: float  # farads at AC_FREQUENCY
    charge: float       # coulombs, as integrated from the source
    change: float       # volts, the peak change of the node from its held level
    sense: int          # +1 removes charge, -1 adds it


def pulse_response(cell, place, state, node, stem="response"):
    """The node's capacitance at the hold point, from one session, and its peak change under a
    short pulse of SHORT_SHARE x C x VDD, from another."""
    cell = thmn.lookup(cell)
    port_order = ports(cell, place.netlist)
    title = f"{cell.name} at {place.corner}: short pulse by {GENERATOR}"

    script = Script(cell, place.vdd, place.header, place.netlist, port_order, title)
    text = execute(place, script.head() + script.capacitance(0, state, 0.0), script.circuits, f"{stem}_ac").text
    log = parse_log(text, 0, 1, nodes(cell), shown(place.folder / f"{stem}_ac.log"))
    if (log.outputs[0] > place.vdd / 2) != bool(state.held):
        raise QcritError(f"{cell.name}: the hold point of {state.text(cell)} has the output at "
                         f"{log.outputs[0]:.3g} V, not held at {state.held}")
    capacitance = log.capacitances[0, node]
    charge = SHORT_SHARE * capacitance * place.vdd

    # Ends as a strike does, then the short pulse with its own steps
    script = Script(cell, place.vdd, place.header, place.netlist, port_order, title)
    strike, tag, lower = Strike(node, state, 0.0), "r_", node.lower()
    target = f"v({node_path(cell, node)})"
    end = SHORT_AT + SHORT_WINDOW
    lines = script.head() + script.strike_setup(tag, strike)
    lines += script.run(tag, strike, "0", f"{tag}e0", state.held)
    lines += script.sense(tag) + ["destroy all", f"let {tag}sense = ${tag}sensekept"]
    lines += [f"let {tag}amp = $&{tag}sense * {number(charge)} / {number(SHORT_FALL - SHORT_RISE)}",
              f"alter @istrike{lower}[exp] = [ 0 $&{tag}amp {number(SHORT_AT)} {number(SHORT_RISE)} "
              f"{number(SHORT_AT)} {number(SHORT_FALL)} ]",
              f"tran {number(SHORT_STEP)} {number(end)} 0 {number(SHORT_STEP)}",
              f"meas tran {tag}before find {target} at={number(SHORT_AT)}",
              f"meas tran {tag}top max {target} from={number(SHORT_AT)} to={number(end)}",
              f"meas tran {tag}bottom min {target} from={number(SHORT_AT)} to={number(end)}",
              f"meas tran {tag}q integ i(vsense{lower}) from=0 to={number(end)}",
              f'echo "short level ${tag}level before $&{tag}before top $&{tag}top '
              f'bottom $&{tag}bottom charge $&{tag}q"']
    text = execute(place, lines, {}, stem).text
    where = shown(place.folder / f"{stem}.log")
    parse_log(text, 0, where=where)
    found = [line for line in text.splitlines() if line.startswith("short")]
    match = SHORT_LINE.match(found[0]) if len(found) == 1 else None
    if not match:
        raise QcritError(f"{where}: no single result line of the short pulse")
    level = _flag(match[1], "level", where)
    before, top, bottom, integrated = (_number(match[k], name, where) for k, name in
                                       ((2, "before"), (3, "top"), (4, "bottom"), (5, "charge")))
    sense = 1 if level else -1
    change = bottom - before if sense > 0 else top - before
    return Response(capacitance, integrated * sense, change, sense)


SHORT_LINE = re.compile(r"^short\s+level\s+(\S+)\s+before\s+(\S+)\s+top\s+(\S+)\s+bottom\s+(\S+)"
                        r"\s+charge\s+(\S+)\s*$")


def agrees(change, charge, capacitance, sense, bound=AGREEMENT):
    """Whether a peak change follows the pulse sense and lies within bound of Q / C."""
    if not capacitance > 0 or not charge > 0:
        raise QcritError(f"capacitance {capacitance:g} F and charge {charge:g} C must both be positive")
    expected = charge / capacitance
    if change * sense >= 0:
        return False
    return abs(abs(change) - expected) <= bound * expected


def report(cell, place, rows, figures):
    cell = thmn.lookup(cell)
    path = place.folder / "qcrit.csv"
    write_csv(path, cell.name, place.corner, rows, place.vdd)
    worst = weakest(rows)
    loaded = [row for row in rows if row.load > 0]
    lines = [f"qcrit: {cell.name} at {place.corner}: {len(rows)} strikes, {figures['transients']} transients, "
             f"{figures['retries']} repeated, {figures['cpu']:.0f} s CPU, {figures['wall']:.0f} s wall",
             f"qcrit: weakest node {worst.node} with inputs {worst.state} and the output held at {worst.held}",
             f"qcrit: every strike in {shown(path)}"]
    if loaded:
        lines.append(f"qcrit: least with {loaded[0].load:g} fF on {cell.output} is {least(loaded).fc:.1f} fC")
    lines.append(f"fc = {worst.fc:.2f}")
    return lines


def short_report(cell, place):
    """The second simulation at every hold point and node, one line each."""
    cell = thmn.lookup(cell)
    lines = []
    for index, state in enumerate(hold_states(cell)):
        for node in nodes(cell):
            response = pulse_response(cell, place, state, node, f"response{index}{node.lower()}")
            expected = response.charge / response.capacitance
            verdict = "agrees" if agrees(response.change, response.charge, response.capacitance,
                                         response.sense) else "DISAGREES"
            lines.append(f"short: {node} with inputs {state.text(cell)}, output held at {state.held}: "
                         f"C {response.capacitance / FF:.2f} fF, Q {response.charge / FC:.3f} fC, "
                         f"change {response.change:+.4f} V, Q/C {expected:.4f} V, "
                         f"ratio {abs(response.change) / expected:.3f}, {verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wudrel.qcrit",
                                     description="Critical charge of a hysteresis cell in ngspice.")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="corner of the configuration (default: signoff's environment)")
    parser.add_argument("--netlist", type=Path, help="extracted netlist (with --corner)")
    parser.add_argument("--dir", type=Path, help="run folder (with --corner)")
    parser.add_argument("--short", action="store_true",
                        help="compare a short pulse with Q / C at every hold point, in place of the search")
    args = parser.parse_args(argv)
    try:
        cell = thmn.lookup(args.cell)
        place = standalone(cell, args.corner, args.netlist, args.dir) if args.corner else from_signoff()
        lines = short_report(cell, place) if args.short else report(cell, place, *measure(cell, place))
        for line in lines:
            print(line)
    except (QcritError, thmn.ThmnError, char.CharError, spice.SpiceError) as err:
        print(f"wudrel.qcrit: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
