# ============================================================================
# char.py  Characterisation of the library cells in ngspice
# ============================================================================
"""Characterises the logic cells on their extracted netlists and writes Liberty.

Each cell is run at each corner in two jobs, each a chain of ngspice
sessions on one thread. The arcs job screens the side states of every arc
(wudrel/screen.py), runs the grid for the cases that it keeps, checks the
screened entries at one more point against every case, and measures extra
grid points where a delay or slew table bends sharply. The races job runs
the input edges that switch no output, the bracketed bisections of the
recovery and removal limits and an operating point of every leakage state.
A tie cell has one job, an operating point that gives its leakage and
holds its outputs to their rails. Jobs run side by side on `nproc` workers, the longest first.

The arcs, side states and races come from the THmn definition
(wudrel/plan.py), the decks from wudrel/deck.py.
"""

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from wudrel import liberty, plan, screen, spice, thmn
from wudrel.deck import OP_GMIN, QUICK, Deck
from wudrel.rules import ROOT, shown
from wudrel.verilog import EMPTY_CELLS

CONFIG = spice.CONFIG
EXTRACTED = ROOT / "build" / "extracted"
LEF_DIR = ROOT / "build" / "lef"
RUN_DIR = ROOT / "build" / "char"
OUT_DIR = ROOT / "build" / "lib"
GENERATOR = "wudrel/char.py"

NS, PS, PF, FF = 1e-9, 1e-12, 1e-12, 1e-15

# Index of the delay, slew and energy tables: 20-80 % input slew by load.
SLEWS = tuple(value * NS for value in (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6))
LOADS = tuple(value * PF for value in (0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16))
# Index of the recovery and removal tables: related by constrained slew.
CONSTRAINT_SLEWS = tuple(value * NS for value in (0.05, 0.4, 1.6))
# Grid point of the second simulation, off the screening points
SECOND = (SLEWS[2], LOADS[4])

SETTLED = 0.05          # largest share of the swing between the output and its rail at a run's end
BEND = 0.1              # a table bends sharply where an entry leaves its neighbours' chord by this share
BEND_FLOOR = 2 * PS     # added to the entry, with a quarter of its slew, before the share is taken
MOST_HELD = 1e-6        # current into the source that holds the output of a leakage state, A


class CharError(Exception):
    pass


ERRORS = (CharError, spice.SpiceError, screen.ScreenError, liberty.LibertyError, thmn.ThmnError)


# ----------------------------------------------------------------------------
# Netlist and area
# ----------------------------------------------------------------------------
SUPPLIES = ("VDD", "VSS")


def netlist(cell, folder=EXTRACTED):
    """(path, ports) of the cell's extracted netlist."""
    name = cell if cell in thmn.TIES else thmn.lookup(cell).name
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise CharError(f"{shown(path)}: there is no extracted netlist of {name} "
                        "(`make extract` writes it)")
    return path, ports(cell, path)


def ports(cell, path):
    """The cell's ports in the order of its .subckt line. A hysteresis cell's
    devices must also reach its storage node."""
    tie = cell in thmn.TIES
    name = cell if tie else thmn.lookup(cell).name
    cell = None if tie else thmn.lookup(cell)
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{shown(path)}: there is no netlist of {name}")
    text = path.read_text(errors="replace")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise CharError(f"{shown(path)}: no .subckt {name}")
    found = tuple(match[1].split())
    if tie:
        wanted = {pin for pin, _ in thmn.TIES[name]} | set(SUPPLIES)
    else:
        wanted = set(cell.pins) | {cell.output, *SUPPLIES}
    if set(found) != wanted or len(found) != len(wanted):
        raise CharError(f"{shown(path)}: ports {' '.join(found)} are not {' '.join(sorted(wanted))}")
    body = text[match.end():]
    end = re.search(r"(?im)^\.ends\b", body)
    body = body[:end.start()] if end else body
    node = liberty.STORAGE_NODE
    devices = re.findall(r"(?im)^[xm]\S*\s+(.*)$", body)
    if cell and cell.hysteresis and not any(node.lower() in line.lower().split() for line in devices):
        raise CharError(f"{shown(path)}: no storage node {node} in {cell.name}; the layout has lost "
                        f"its label {node}, or the net reaches no device")
    return found


def area(name, folder=LEF_DIR):
    path = Path(folder) / f"{name}.lef"
    try:
        text = path.read_text()
    except OSError as err:
        raise CharError(f"{shown(path)}: cannot read the LEF of {name} ({err.strerror})") from err
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not match:
        raise CharError(f"{shown(path)}: no SIZE")
    try:
        return float(match[1]) * float(match[2])
    except ValueError:
        raise CharError(f"{shown(path)}: SIZE {match[1]} BY {match[2]} is not two numbers") from None



# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------
def arc_name(arc):
    return f"{arc.related} {arc.edge}"


def point_key(arc, at, slew, load):
    return ("arc", arc.related, arc.edge, at, slew, load)


def entry(found):
    """(case, figures) of a grid point's table entry, from {case: figures}.

    The delay is the slowest case's, and the slew and energy come from the
    same run.
    """
    cases = sorted(found)
    pick = cases[screen.slowest([found[at]["delay"] for at in cases])]
    return pick, found[pick]


def bends(table, axes):
    """Sharp bends of a table of times: {(axis, interior index)}.

    An entry bends sharply where it leaves the straight line through its two
    neighbours along an axis by more than BEND of its own size, taken with a
    floor of BEND_FLOOR and a quarter of its input slew (axis 0).
    """
    found = set()
    rows, columns = len(axes[0]), len(axes[1])
    if len(table) != rows or any(len(row) != columns for row in table):
        raise CharError(f"a table of {len(table)} rows does not fit its {rows} x {columns} index")
    for i, j in product(range(rows), range(columns)):
        for axis, (at, size) in enumerate(((i, rows), (j, columns))):
            if not 0 < at < size - 1:
                continue
            pick = (lambda k: table[k][j]) if axis == 0 else (lambda k: table[i][k])
            x0, x1, x2 = (axes[axis][at + step] for step in (-1, 0, 1))
            y0, y1, y2 = (pick(at + step) for step in (-1, 0, 1))
            chord = y0 + (y2 - y0) * (x1 - x0) / (x2 - x0)
            if abs(y1 - chord) > BEND * (abs(y1) + BEND_FLOOR + axes[0][i] / 4):
                found.add((axis, at))
    return found


def refined(axes, sharp):
    """The axes with the midpoints on both sides of each sharp bend added."""
    new = [list(axes[0]), list(axes[1])]
    for axis, at in sharp:
        values = axes[axis]
        new[axis] += [(values[at - 1] + values[at]) / 2, (values[at] + values[at + 1]) / 2]
    return tuple(tuple(sorted(set(values))) for values in new)


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------
def new_deck(cell, corner, kit, netlist_dir):
    path, port_order = netlist(cell, netlist_dir)
    return Deck(cell, corner, kit.models, spice.section(kit, corner), path.resolve(), port_order)


def execute(deck, folder, kit, stem, figures):
    """Run the deck as session STEM, note its figures, and return the measured values."""
    session = spice.Session.for_kit(folder, kit)
    run = session.run(stem, deck.lines(f"{stem} session of {GENERATOR}"), deck.circuits)
    values = spice.parse_output(run.text, set(deck.names), shown(run.log))
    figures["sessions"].append({"stem": stem, "transients": run.transients,
                                "cpu": round(run.cpu, 1), "wall": round(run.wall, 1)})
    return values


def collect(cell, corner, wanted, values, silent=False):
    return {key: point_figures(cell, corner, case, names, span, values, key, silent)
            for key, (names, span, case) in wanted.items()}


def folder_of(run_dir, corner, cell, part=None):
    """build/char/CORNER/CELL, and in it a folder of its own for each job, which run side by side."""
    folder = Path(run_dir) / corner.name / thmn.lookup(cell).name
    if part:
        folder = folder / part
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def empty_figures(cell, corner, grid):
    return {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd,
            "grid": [list(grid[0]), list(grid[1])], "points": {}, "sessions": []}


# ----------------------------------------------------------------------------
# Arcs job
# ----------------------------------------------------------------------------
def measure_arcs(cell, corner, kit, netlist_dir=EXTRACTED, run_dir=RUN_DIR, grid=None, second=SECOND):
    """Delay, slew and energy of every arc on the grid (slews, loads), screened.

    The screening session runs every case at the screening points, at the
    point of the pin capacitance (the quick slew into the least load) and at
    the second simulation's point, if there is one. The grid session runs the
    kept cases at every other point.
    """
    cell = thmn.lookup(cell)
    slews, loads = grid or (SLEWS, LOADS)
    folder = folder_of(run_dir, corner, cell, "arcs")
    timing = plan.arcs(cell)
    screening = [(slews[i], loads[j]) for i, j in screen.screening_points(len(slews), len(loads))]
    every = list(product(slews, loads))
    # Pin capacitance averages every run at the quick slew into the least load
    first = list(screening) + [point for point in [(QUICK, loads[0])] if point in every and point not in screening]
    if second is not None:
        if second not in every:
            raise CharError(f"{cell.name}: the second simulation's point {second[0] / NS:g} ns, "
                            f"{second[1] / FF:g} fF is not on the grid")
        if second in screening:
            raise CharError(f"{cell.name}: the second simulation's point {second[0] / NS:g} ns, "
                            f"{second[1] / FF:g} fF is a screening point")
        if second not in first:
            first.append(second)
    figures = empty_figures(cell, corner, (slews, loads))

    # Every case at the screening points
    deck = new_deck(cell, corner, kit, netlist_dir)
    wanted = {}
    for arc in timing:
        for at, case in enumerate(arc.cases):
            for slew, load in first:
                wanted[point_key(arc, at, slew, load)] = deck.transient(case, slew, load, True) + (case,)
    values = execute(deck, folder, kit, "screen", figures)
    figures["points"].update(collect(cell, corner, wanted, values))

    figures["kept"] = {}
    for arc in timing:
        delays = {(slew, load): [figures["points"][point_key(arc, at, slew, load)]["delay"]
                                 for at in range(len(arc.cases))] for slew, load in screening}
        figures["kept"][arc_name(arc)] = screen.kept(delays)

    # The kept cases over the rest of the grid
    deck = new_deck(cell, corner, kit, netlist_dir)
    wanted = {}
    for arc in timing:
        for at in figures["kept"][arc_name(arc)]:
            for slew, load in every:
                if (slew, load) not in first:
                    wanted[point_key(arc, at, slew, load)] = deck.transient(arc.cases[at], slew, load, True) + (arc.cases[at],)
    if wanted:
        values = execute(deck, folder, kit, "grid", figures)
        figures["points"].update(collect(cell, corner, wanted, values))

    figures["second"] = second_simulation(cell, corner, figures, second) if second is not None else None
    return figures


def second_simulation(cell, corner, figures, point):
    """Each arc's entry at the point from the kept cases against the entry from every case."""
    rows = []
    for arc in plan.arcs(cell):
        found = {at: figures["points"][point_key(arc, at, *point)] for at in range(len(arc.cases))}
        kept = figures["kept"][arc_name(arc)]
        _, full = entry(found)
        _, chosen = entry({at: found[at] for at in kept})
        misses = screen.second_misses(chosen, full)
        rows.append({"arc": arc_name(arc), "cases": len(found), "kept": len(kept),
                     "delay_gap": abs(chosen["delay"] - full["delay"]),
                     "slew_gap": abs(chosen["slew"] - full["slew"])})
        if misses:
            kind = misses[0]
            raise CharError(f"{cell.name} at {corner.name}: second simulation at {point[0] / NS:g} ns, "
                            f"{point[1] / FF:g} fF: the screened {kind} of {arc_name(arc)} is "
                            f"{chosen[kind] / PS:.2f} ps, and every case gives {full[kind] / PS:.2f} ps")
    return rows


def measure_extra(cell, corner, kit, netlist_dir, run_dir, grid, figures):
    """The figures with the new points of a wider grid: the kept cases of every arc,
    and the quiet cases at the new slews."""
    cell = thmn.lookup(cell)
    slews, loads = grid
    folder = folder_of(run_dir, corner, cell, "arcs")
    measured = dict(figures["points"])
    deck = new_deck(cell, corner, kit, netlist_dir)
    wanted, silent = {}, {}
    for arc in plan.arcs(cell):
        for at in figures["kept"][arc_name(arc)]:
            for slew, load in product(slews, loads):
                key = point_key(arc, at, slew, load)
                if key not in measured:
                    wanted[key] = deck.transient(arc.cases[at], slew, load, True) + (arc.cases[at],)
    for (pin, edge), cases in plan.quiet(cell).items():
        for at, case in enumerate(cases):
            for slew in slews:
                key = ("quiet", pin, edge, at, slew)
                if key not in measured and slew not in figures["grid"][0]:
                    silent[key] = deck.transient(case, slew, loads[0], False) + (case,)
    result = dict(figures, sessions=list(figures["sessions"]), grid=[list(slews), list(loads)])
    if wanted or silent:
        values = execute(deck, folder, kit, "extra", result)
        measured.update(collect(cell, corner, wanted, values))
        measured.update(collect(cell, corner, silent, values, True))
    result["points"] = measured
    return result


def arcs_job(cell, corner, kit, netlist_dir, run_dir):
    figures = measure_arcs(cell, corner, kit, netlist_dir, run_dir)
    sharp = sharp_bends(arc_tables(figures), figures["grid"])
    if sharp:
        figures = measure_extra(cell, corner, kit, netlist_dir, run_dir, refined(figures["grid"], sharp), figures)
    figures["bends"] = sorted(sharp)
    return figures


# ----------------------------------------------------------------------------
# Races job
# ----------------------------------------------------------------------------
def neighbour(i, j):
    """The grid point whose limit brackets the bisection at (i, j): the one before it in its row,
    or for the first of a row, the first of the row before; None for (0, 0)."""
    if j:
        return i, j - 1
    if i:
        return i - 1, 0
    return None


def measure_races(cell, corner, kit, netlist_dir=EXTRACTED, run_dir=RUN_DIR, slews=SLEWS, loads=LOADS):
    """Input edges that switch no output, at every slew, the limits of the races and the leakage."""
    cell = thmn.lookup(cell)
    folder = folder_of(run_dir, corner, cell, "races")
    figures = empty_figures(cell, corner, (slews, loads))
    deck = new_deck(cell, corner, kit, netlist_dir)
    silent = {}
    for (pin, edge), cases in plan.quiet(cell).items():
        for at, case in enumerate(cases):
            for slew in slews:
                silent["quiet", pin, edge, at, slew] = deck.transient(case, slew, loads[0], False) + (case,)
    found = plan.races(cell)
    bisections = {}
    for at, race in enumerate(found):
        tags = {}
        for i, j in product(range(len(CONSTRAINT_SLEWS)), repeat=2):
            near = neighbour(i, j)
            around = f"{tags[near]}hi" if near else None
            tags[i, j], names = deck.bisection(race, CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j], loads[0], around)
            bisections[at, CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]] = names
    states = plan.leakage_states(cell)
    leaks = deck.leakage(states)
    values = execute(deck, folder, kit, "races", figures)
    where = shown(folder / "races.log")
    figures["points"] = collect(cell, corner, silent, values, True)
    figures["constraints_raw"] = constraint_figures(cell, found, bisections, values, where)
    figures["widened"] = sum(values[names["wide"]] == 1 for names in bisections.values())
    figures["leakage"] = leakage_figures(cell, corner, states, leaks, values, where)
    return figures


def merged(arcs, races):
    """One cell's figures at one corner from its two jobs."""
    for key in ("cell", "corner", "vdd"):
        if arcs[key] != races[key]:
            raise CharError(f"the arcs and races of {arcs['cell']} at {arcs['corner']} differ in {key}")
    result = dict(arcs)
    result["points"] = {**races["points"], **arcs["points"]}
    result["sessions"] = arcs["sessions"] + races["sessions"]
    for key in ("constraints_raw", "leakage", "widened"):
        result[key] = races[key]
    return result


def measure(cell, corner, kit, netlist_dir=EXTRACTED, run_dir=RUN_DIR, grid=None, second=SECOND):
    """Both jobs of a cell at a corner, one after the other, on the grid."""
    slews, loads = grid or (SLEWS, LOADS)
    arcs = measure_arcs(cell, corner, kit, netlist_dir, run_dir, (slews, loads), second)
    races = measure_races(cell, corner, kit, netlist_dir, run_dir, slews, loads)
    return merged(arcs, races)


# ----------------------------------------------------------------------------
# Figures of the runs
# ----------------------------------------------------------------------------
def point_figures(cell, corner, case, names, span, values, key, silent):
    vdd = corner.vdd
    final = values[names["final"]]
    level = case.after.output
    if abs(final - vdd * level) > SETTLED * vdd:
        raise CharError(f"{cell.name} at {corner.name}: {' '.join(map(str, key))}: the output is at {final:.3g} V at the end of the run, "
                        f"not within {SETTLED:.0%} of {vdd * level:g} V")
    energy = -vdd * (values[names["charge"]] - values[names["charge_end"]] * span)
    charge = abs(values[names["input"]] - values[names["input_end"]] * span)
    found = {"energy": energy, "capacitance": charge / vdd}
    if not silent:
        found["delay"] = values[names["delay"]]
        found["slew"] = abs(values[names["upper"]] - values[names["lower"]])
    return found


def constraint_figures(cell, found, bisections, values, where):
    result = {}
    for (at, first, second), names in bisections.items():
        race = found[at]
        what = (f"{where}: {race.kind} of {race.pin} against {race.related} at slews "
                f"{first / NS:g} and {second / NS:g} ns")
        result[f"{at} {first:.6g} {second:.6g}"] = screen.bisection_limit(values, names, what)
    return result


def leakage_figures(cell, corner, states, names, values, where):
    result = []
    for (node, when), (power, held, storage) in zip(states, names):
        if values[held] > MOST_HELD:
            raise CharError(f"{where}: in state {when} the cell drives its output away from the level held "
                            f"({values[held]:.3g} A into the holding source)")
        if storage and abs(values[storage] - corner.vdd * (1 - node.output)) > SETTLED * corner.vdd:
            raise CharError(f"{where}: the operating point of state {when} lost its storage level "
                            f"({liberty.STORAGE_NODE} at {values[storage]:.3g} V)")
        result.append({"when": when, "watts": values[power]})
    return result


# ----------------------------------------------------------------------------
# Tie cells
# ----------------------------------------------------------------------------
def tie_deck(name, corner, kit, path, order):
    """(control lines, circuits, names) of a tie cell's operating point."""
    vdd = corner.vdd
    circuit = [f"* {name} at {corner.name}: operating point",
               f".lib {kit.models} {spice.section(kit, corner)}",
               f".temp {spice.number(corner.temp)}",
               f'.include "{path}"',
               f"xdut {' '.join(map(spice.node_name, order))} {name}",
               f"vvdd vdd 0 {spice.number(vdd)}", "vvss vss 0 0",
               f".option klu gmin={spice.number(OP_GMIN)}", ".end"]
    lines = [f"* {name} at {corner.name}: tie session of {GENERATOR}", ".control",
             "source tie.cir", "op", f"let power = -{spice.number(vdd)} * i(vvdd)", 'echo "power = $&power"']
    names = ["power"]
    for pin, _ in thmn.TIES[name]:
        node = spice.node_name(pin)
        lines += [f"let {node} = v({node})", f'echo "{node} = $&{node}"']
        names.append(node)
    return lines, {"tie.cir": circuit}, names


def tie_job(name, corner, kit, netlist_dir=EXTRACTED, run_dir=RUN_DIR):
    """Leakage of a tie cell, whose outputs must sit at their rails."""
    path, order = netlist(name, netlist_dir)
    folder = Path(run_dir) / corner.name / name
    folder.mkdir(parents=True, exist_ok=True)
    lines, circuits, names = tie_deck(name, corner, kit, path.resolve(), order)
    session = spice.Session.for_kit(folder, kit)
    run = session.run("tie", lines, circuits)
    values = spice.parse_output(run.text, set(names), shown(run.log))
    for pin, level in thmn.TIES[name]:
        found = values[spice.node_name(pin)]
        if abs(found - corner.vdd * level) > SETTLED * corner.vdd:
            raise CharError(f"{shown(run.log)}: {pin} of {name} is at {found:.3g} V, "
                            f"not within {SETTLED:.0%} of {corner.vdd * level:g} V")
    return {"cell": name, "corner": corner.name, "vdd": corner.vdd, "leakage": values["power"],
            "sessions": [{"stem": "tie", "transients": run.transients,
                          "cpu": round(run.cpu, 1), "wall": round(run.wall, 1)}]}


# ----------------------------------------------------------------------------
# Tables from the measured points
# ----------------------------------------------------------------------------
def arc_tables(figures):
    """Delay, slew and energy tables of every arc, from the cases measured at each grid point."""
    cell = thmn.lookup(figures["cell"])
    slews, loads = figures["grid"]
    points = figures["points"]
    kept = figures.get("kept", {})
    result = []
    for arc in plan.arcs(cell):
        entry_of = {"related": arc.related, "edge": arc.edge, "sense": arc.sense, "type": arc.kind,
                    "delay": [], "slew": [], "energy": [], "side": []}
        wanted = set(kept.get(arc_name(arc), range(len(arc.cases))))
        for slew in slews:
            rows = {key: [] for key in ("delay", "slew", "energy", "side")}
            for load in loads:
                found = {at: points[point_key(arc, at, slew, load)] for at in range(len(arc.cases))
                         if point_key(arc, at, slew, load) in points}
                if not wanted <= set(found):
                    raise CharError(f"{cell.name}: {arc_name(arc)} at {slew / NS:g} ns, {load / FF:g} fF: "
                                    f"case {min(wanted - set(found))} was not measured")
                pick, point = entry(found)
                energy = point["energy"]
                if arc.edge == "rise":
                    energy -= load * figures["vdd"] ** 2
                rows["delay"].append(point["delay"])
                rows["slew"].append(point["slew"])
                rows["energy"].append(energy)
                rows["side"].append(pick)
            for key, row in rows.items():
                entry_of[key].append(row)
        entry_of["cases"] = [case_text(cell, case) for case in arc.cases]
        result.append(entry_of)
    return result


def tables(figures):
    """The Liberty figures of one cell at one corner (see liberty.logic_cell)."""
    cell = thmn.lookup(figures["cell"])
    slews, loads = figures["grid"]
    points = figures["points"]
    result = {"cell": cell.name, "grid": [slews, loads], "constraint_grid": list(CONSTRAINT_SLEWS),
              "arcs": arc_tables(figures), "capacitance": {}, "input_energy": {}, "constraints": [],
              "leakage": figures["leakage"]}
    for pin in cell.pins:
        # Charge over swing at the quick slew, in every run that moves the pin
        charges = [point["capacitance"] for key, point in points.items()
                   if key[1] == pin and key[4] == QUICK and (key[0] == "quiet" or key[5] == loads[0])]
        if not charges:
            raise CharError(f"{cell.name}: no run moves {pin} at {QUICK / NS:g} ns")
        result["capacitance"][pin] = sum(charges) / len(charges)
        energy = {}
        for edge in plan.EDGES:
            rows = [[point["energy"] for key, point in points.items()
                     if key[:3] == ("quiet", pin, edge) and key[4] == slew] for slew in slews]
            if all(rows):
                energy[edge] = [sum(row) / len(row) for row in rows]
        if len(energy) == 2:
            result["input_energy"][pin] = energy
    found = plan.races(cell)
    raw = figures["constraints_raw"]
    groups = {}
    for at, race in enumerate(found):
        groups.setdefault((race.related, race.kind, race.related_edge), []).append(at)
    for (related, kind, edge), members in groups.items():
        values = [[max(raw[f"{at} {first:.6g} {second:.6g}"] for at in members) for second in CONSTRAINT_SLEWS]
                  for first in CONSTRAINT_SLEWS]
        result["constraints"].append({"pin": cell.reset, "related": related, "edge": "rise",
                                      "type": f"{kind}_{'rising' if edge == 'rise' else 'falling'}",
                                      "values": values})
    return result


def case_text(cell, case):
    levels = " ".join(f"{pin}={level}" for pin, level in zip(cell.pins, case.before.levels))
    return f"{levels} {cell.output}={case.before.output}, {case.pin} moves, after {len(case.path)} vectors"


def sharp_bends(arcs, axes):
    """{(axis, index)} of every delay and slew table of the cell that bends sharply."""
    found = set()
    for arc in arcs:
        for key in ("delay", "slew"):
            found |= bends(arc[key], axes)
    return found


# ----------------------------------------------------------------------------
# Whole library
# ----------------------------------------------------------------------------
def planned(cell, corner, kit, netlist_dir, part):
    """Simulated seconds that a job plans at most, so that the longest starts first."""
    deck = new_deck(cell, corner, kit, netlist_dir)
    if part == "arcs":
        for arc in plan.arcs(cell):
            for case in arc.cases:
                for slew, load in product(SLEWS, LOADS):
                    deck.transient(case, slew, load, True)
    else:
        for race in plan.races(cell):
            for first, second in product(CONSTRAINT_SLEWS, repeat=2):
                deck.bisection(race, first, second, LOADS[0])
        for cases in plan.quiet(cell).values():
            for case in cases:
                for slew in SLEWS:
                    deck.transient(case, slew, LOADS[0], False)
    return deck.planned


def job(cell, corner, kit, netlist_dir, run_dir, part):
    if part == "tie":
        return tie_job(cell, corner, kit, netlist_dir, run_dir)
    if part == "arcs":
        return arcs_job(cell, corner, kit, netlist_dir, run_dir)
    return measure_races(cell, corner, kit, netlist_dir, run_dir)


def summary(name, corner, figures):
    sessions = figures["sessions"]
    cases = sum(len(arc.cases) for arc in plan.arcs(name))
    kept = sum(len(at) for at in figures["kept"].values())
    second = figures["second"]
    gaps = (f"second simulation at {SECOND[0] / NS:g} ns, {SECOND[1] / FF:g} fF: largest gaps "
            f"{max(row['delay_gap'] for row in second) / PS:.2f} ps delay, "
            f"{max(row['slew_gap'] for row in second) / PS:.2f} ps slew")
    return (f"char: {name} at {corner.name}: {sum(s['transients'] for s in sessions)} transients in "
            f"{len(sessions)} sessions, {kept} of {cases} cases kept, {figures['widened']} brackets widened, "
            f"CPU {sum(s['cpu'] for s in sessions):.0f} s ("
            + ", ".join(f"{s['stem']} {s['transients']} in {s['cpu']:.0f} s" for s in sessions)
            + f"); {gaps}" + (f"; extra points at {figures['bends']}" if figures["bends"] else ""))


def run(cells, corner_names=None, config=CONFIG, netlist_dir=EXTRACTED, lef_dir=LEF_DIR,
        run_dir=RUN_DIR, out_dir=OUT_DIR, workers=None):
    setup = spice.read_config(config)
    kit = spice.find_kit(setup.kit)
    corners = [spice.corner_of(setup, name) for name in (corner_names or sorted(setup.corners))]
    logic = [name for name in cells if name in thmn.CELLS]
    ties = [name for name in cells if name in thmn.TIES]
    areas = {name: area(name, lef_dir) for name in cells}
    for name in logic + ties:
        netlist(name, netlist_dir)
    for corner in corners:
        spice.section(kit, corner)
    jobs = [(name, corner, part) for corner in corners for name in logic for part in ("arcs", "races")]
    jobs.sort(key=lambda item: -planned(item[0], item[1], kit, netlist_dir, item[2]))
    jobs += [(name, corner, "tie") for corner in corners for name in ties]
    workers = workers or len(os.sched_getaffinity(0))
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs) or 1))) as pool:
        futures = {item: pool.submit(job, *item[:2], kit, netlist_dir, run_dir, item[2]) for item in jobs}
        done = {item: future.result() for item, future in futures.items()}
    wall = time.monotonic() - started

    results, figures = {}, {}
    for name in logic:
        for corner in corners:
            figures[name, corner] = merged(done[name, corner, "arcs"], done[name, corner, "races"])
            result = tables(figures[name, corner])
            for key in ("sessions", "kept", "second", "bends", "widened"):
                result[key] = figures[name, corner][key]
            folder = folder_of(run_dir, corner, name)
            (folder / "figures.json").write_text(json.dumps(result, indent=1) + "\n")
            results[name, corner] = result
    written = []
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in ties:
        for corner in corners:
            results[name, corner] = done[name, corner, "tie"]
            print(f"char: {name} at {corner.name}: leakage {done[name, corner, 'tie']['leakage'] * 1e12:.3g} pW")
    for corner in corners:
        chosen = {name: results[name, corner] for name in logic + ties}
        text = liberty.library_text(corner, chosen, areas, (SLEWS, LOADS), CONSTRAINT_SLEWS, GENERATOR)
        target = out_dir / f"wudrel_{corner.name}.lib"
        target.write_text(text)
        written.append(target)
    for (name, corner), found in sorted(figures.items(), key=lambda item: (item[0][1].name, item[0][0])):
        print(summary(name, corner, found))
    cpu = sum(s["cpu"] for found in list(figures.values()) + [done[item] for item in jobs if item[2] == "tie"]
              for s in found["sessions"])
    print(f"char: {len(jobs)} jobs on {workers} workers in {wall:.0f} s, CPU {cpu:.0f} s")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wudrel.char",
                                     description="Characterise the cells in ngspice and write Liberty.")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--corner", action="append", dest="corners", metavar="NAME")
    parser.add_argument("--netlist-dir", type=Path, default=EXTRACTED)
    parser.add_argument("--lef-dir", type=Path, default=LEF_DIR)
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    parser.add_argument("--out-dir", type=Path, default=OUT_DIR)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells
               if name not in thmn.CELLS and name not in thmn.TIES and name not in EMPTY_CELLS]
    try:
        if unknown:
            raise CharError(f"unknown cell {', '.join(repr(name) for name in unknown)}")
        run(args.cells, args.corners, args.config, args.netlist_dir, args.lef_dir,
            args.run_dir, args.out_dir, args.workers)
    except ERRORS as err:
        print(f"wudrel.char: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
