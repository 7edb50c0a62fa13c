# ============================================================================
# floorplan.py  Row pairs, supplies, resets and spares of the demonstrator
# ============================================================================

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve()
DATABASE = HERE.parent.parent / "build" / "demo" / "ncl_demo.odb"
STRAP_LAYER = "Metal3"
RESET_PIN = "RESET_B"
TAP_TYPES = ("CORE_WELLTAP", "CORE_SPACER")
PLACED = ("PLACED", "FIXED", "FIRM", "LOCKED", "COVER")
ORIENTS = {"R0": ("R0", "MY"), "MX": ("MX", "R180")}
READ_SECONDS = 600


class FloorplanError(Exception):
    pass


@dataclass
class Design:
    groups: list
    ground: str
    block: object


# ----------------------------------------------------------------------------
# Reader, run on OpenROAD's Python
# ----------------------------------------------------------------------------
def box(shape):
    return {"x0": shape.xMin(), "y0": shape.yMin(), "x1": shape.xMax(), "y1": shape.yMax()}


def dump(database, out):
    """Rows, instances, nets and block pins of a database, written as JSON."""
    import odb

    db = odb.dbDatabase.create()
    odb.read_db(db, database)
    chip = db.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise SystemExit(f"{database}: no block")

    rows = [{"name": row.getName(), "orient": row.getOrient(), "site": row.getSite().getName(),
             **box(row.getBBox())} for row in block.getRows()]

    instances = []
    for inst in block.getInsts():
        master = inst.getMaster()
        pins = [{"name": iterm.getMTerm().getName(), "use": iterm.getSigType(), "direction": iterm.getIoType(),
                 "net": iterm.getNet().getName() if iterm.getNet() else None} for iterm in inst.getITerms()]
        instances.append({"name": inst.getName(), "master": master.getName(), "type": master.getType(),
                          "orient": inst.getOrient(), "status": inst.getPlacementStatus(),
                          **box(inst.getBBox()), "pins": pins})

    nets = []
    for net in block.getNets():
        wires = []
        for swire in net.getSWires():
            for shape in swire.getWires():
                layer = shape.getTechLayer()
                via = None
                if shape.isVia():
                    via = shape.getTechVia() or shape.getBlockVia()
                wires.append({"layer": layer.getName() if layer else None, "via": via.getName() if via else None,
                              "shape": shape.getWireShapeType(), **box(shape)})
        nets.append({"name": net.getName(), "use": net.getSigType(), "special": bool(net.isSpecial()),
                     "terminals": [bterm.getName() for bterm in net.getBTerms()], "wires": wires})

    terminals = []
    for bterm in block.getBTerms():
        shapes = [{"layer": shape.getTechLayer().getName(), **box(shape)}
                  for bpin in bterm.getBPins() for shape in bpin.getBoxes()]
        terminals.append({"name": bterm.getName(), "use": bterm.getSigType(), "direction": bterm.getIoType(),
                          "net": bterm.getNet().getName() if bterm.getNet() else None, "boxes": shapes})

    layout = {"units": block.getDbUnitsPerMicron(), "rows": rows, "instances": instances,
              "nets": nets, "terminals": terminals}
    with open(out, "w") as stream:
        json.dump(layout, stream)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
BOX = {"x0": int, "y0": int, "x1": int, "y1": int}
SCHEMA = {
    "rows":      {"name": str, "orient": str, "site": str, **BOX},
    "instances": {"name": str, "master": str, "type": str, "orient": str, "status": str, **BOX, "pins": list},
    "nets":      {"name": str, "use": str, "special": bool, "terminals": list, "wires": list},
    "terminals": {"name": str, "use": str, "direction": str, "net": (str, type(None)), "boxes": list},
}
PARTS = {
    "pins":  {"name": str, "use": str, "direction": str, "net": (str, type(None))},
    "wires": {"layer": (str, type(None)), "via": (str, type(None)), "shape": str, **BOX},
    "boxes": {"layer": str, **BOX},
}


def _entries(items, fields, where):
    if not isinstance(items, list):
        raise FloorplanError(f"{where}: a list is expected")
    for number, item in enumerate(items):
        if not isinstance(item, dict) or set(item) != set(fields):
            raise FloorplanError(f"{where} {number}: fields {sorted(item) if isinstance(item, dict) else item!r}, "
                                 f"not {sorted(fields)}")
        for key, kind in fields.items():
            if not isinstance(item[key], kind) or (kind is int and isinstance(item[key], bool)):
                raise FloorplanError(f"{where} {number}: {key} is {item[key]!r}")
    return items


def parse_layout(text, source="reader output"):
    """The reader's JSON, with every field checked."""
    try:
        layout = json.loads(text)
    except json.JSONDecodeError as err:
        raise FloorplanError(f"{source}: garbled JSON: {err}") from err
    if not isinstance(layout, dict) or set(layout) != {"units", *SCHEMA}:
        raise FloorplanError(f"{source}: not a layout of units, {', '.join(SCHEMA)}")
    if not isinstance(layout["units"], int) or isinstance(layout["units"], bool) or layout["units"] <= 0:
        raise FloorplanError(f"{source}: units is {layout['units']!r}")
    for section, fields in SCHEMA.items():
        for item in _entries(layout[section], fields, f"{source}: {section}"):
            for part in set(fields) & set(PARTS):
                _entries(item[part], PARTS[part], f"{source}: {section} {item['name']} {part}")
            if section == "nets" and not all(isinstance(name, str) for name in item["terminals"]):
                raise FloorplanError(f"{source}: net {item['name']}: terminals are not names")
    for section in SCHEMA:
        names = [item["name"] for item in layout[section]]
        if len(set(names)) != len(names):
            raise FloorplanError(f"{source}: a name is given twice in {section}")
    terminals = {terminal["name"]: terminal["net"] for terminal in layout["terminals"]}
    for net in layout["nets"]:
        for name in net["terminals"]:
            if terminals.get(name, "") != net["name"]:
                raise FloorplanError(f"{source}: net {net['name']} lists block pin {name}, which is not on it")
    return layout


def read_layout(database, openroad="openroad"):
    """Layout of an .odb file, read by OpenROAD's Python on one thread."""
    database = Path(database)
    if not database.is_file():
        raise FloorplanError(f"{database}: no such database")
    executable = shutil.which(openroad)
    if executable is None:
        raise FloorplanError(f"{openroad} is not installed")
    with tempfile.TemporaryDirectory(prefix="floorplan_") as folder:
        out = Path(folder) / "layout.json"
        command = [executable, "-python", "-exit", "-no_splash", "-threads", "1",
                   str(HERE), "--dump", str(database.resolve()), str(out)]
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=READ_SECONDS)
        except subprocess.TimeoutExpired as err:
            raise FloorplanError(f"{openroad} did not finish reading {database} in {READ_SECONDS} s") from err
        if run.returncode != 0:
            tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
            raise FloorplanError(f"{openroad} exited with {run.returncode} reading {database}:\n{tail}")
        if not out.is_file():
            raise FloorplanError(f"{openroad} wrote no layout of {database}")
        return parse_layout(out.read_text(), f"layout of {database}")


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------
def described(description=None):
    """Groups of the description in floorplan order, top first, the ground net
    and the block with its reset drivers and spares."""
    # Imported here, because OpenROAD runs this file on its own Python, which
    # need not have PyYAML.
    from wudrel import demo, thmn

    try:
        data = demo.read_description(description or demo.DESCRIPTION)
        block = demo.build(data)
    except (demo.DemoError, thmn.ThmnError) as err:
        raise FloorplanError(str(err)) from err
    return Design(list(block.groups.values()), block.ground, block)


def half_rail(units):
    """Half the Metal1 rail width of the cell template, in database units."""
    from wudrel.rules import RuleError, Rules

    try:
        width = Rules().number("template", "rail_width")
    except RuleError as err:
        raise FloorplanError(str(err)) from err
    return round(width * units / 2)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def _um(value, units):
    return f"{value / units:g}"


def _crosses(first, second):
    return first["x0"] < second["x1"] and second["x0"] < first["x1"] and \
        first["y0"] < second["y1"] and second["y0"] < first["y1"]


def _top_down(rows):
    return sorted(rows, key=lambda row: (-row["y0"], row["x0"], row["name"]))


def _row_of(inst, rows):
    for row in rows:
        if row["y0"] == inst["y0"] and row["y1"] == inst["y1"] and row["x0"] <= inst["x0"] and inst["x1"] <= row["x1"]:
            return row
    return None


def row_problems(layout):
    """Overlapping rows, and every row covered from end to end by placed instances."""
    units = layout["units"]
    rows = layout["rows"]
    problems = []

    stack = _top_down(rows)
    for k, upper in enumerate(stack):
        for lower in stack[k + 1:]:
            if _crosses(upper, lower):
                problems.append(f"rows {upper['name']} and {lower['name']} overlap")

    placed = {row["name"]: [] for row in rows}
    stray = {}
    for inst in layout["instances"]:
        if inst["status"] not in PLACED:
            problems.append(f"{inst['name']}: not placed ({inst['status']})")
            continue
        row = _row_of(inst, rows)
        if row is None:
            stray.setdefault(inst["y0"], []).append(inst["name"])
        elif inst["orient"] not in ORIENTS.get(row["orient"], ()):
            problems.append(f"{inst['name']}: {inst['orient']} in row {row['name']} of {row['orient']}")
        else:
            placed[row["name"]].append(inst)

    # a row out of place leaves all its cells off it, so they are named by height
    for y, names in sorted(stray.items()):
        names = sorted(names)
        shown = ", ".join(names[:3]) + (f" and {len(names) - 3} more" if len(names) > 3 else "")
        problems.append(f"no row under {shown} at y = {_um(y, units)} um")

    # the cell reaching furthest right is the one a later cell may overlap
    for row in rows:
        at, last = row["x0"], None
        for inst in sorted(placed[row["name"]], key=lambda inst: (inst["x0"], inst["x1"], inst["name"])):
            if inst["x0"] > at:
                problems.append(f"{row['name']}: gap of {_um(inst['x0'] - at, units)} um at x = {_um(at, units)} um")
            elif inst["x0"] < at:
                problems.append(f"{row['name']}: {inst['name']} at x = {_um(inst['x0'], units)} um overlaps {last}")
            if inst["x1"] > at:
                at, last = inst["x1"], inst["name"]
        if at != row["x1"]:
            problems.append(f"{row['name']}: cells end at x = {_um(at, units)} um, "
                            f"the row at {_um(row['x1'], units)} um")
    return problems


def pair_spans(layout, groups):
    """Rows taken in pairs from the top, one pair a group. Returns the problems
    and {group: (bottom, top)} of every group with a whole pair."""
    rows = _top_down(layout["rows"])
    problems = []
    spans = {}
    if len(rows) != 2 * len(groups):
        problems.append(f"{len(rows)} rows, where {len(groups)} groups take {2 * len(groups)}")

    below = None
    for k, group in enumerate(groups):
        pair = rows[2 * k:2 * k + 2]
        if len(pair) < 2:
            problems.append(f"{group.name}: no rows" if not pair else f"{group.name}: one row, {pair[0]['name']}")
            below = None
            continue
        upper, lower = pair
        name = f"{group.name} ({upper['name']}, {lower['name']})"
        if lower["orient"] != "R0" or upper["orient"] != "MX":
            problems.append(f"{name}: rows {lower['orient']} below {upper['orient']}, not R0 below MX")
        if upper["y0"] != lower["y1"]:
            problems.append(f"{name}: rows do not abut")
        if (upper["x0"], upper["x1"]) != (lower["x0"], lower["x1"]):
            problems.append(f"{name}: rows differ in x or length")
        if below is not None and below[1]["y0"] != upper["y1"]:
            problems.append(f"{name}: does not abut the pair of {below[0]}")
        spans[group.name] = (lower["y0"], upper["y1"])
        below = (group.name, lower)
    return problems, spans


def _pair_of(inst, spans):
    for name, (bottom, top) in spans.items():
        if bottom <= inst["y0"] and inst["y1"] <= top:
            return name
    return None


def instance_groups(layout, groups, spans):
    """{instance: (group by name prefix, group by row pair)}, either None where
    it is not found."""
    found = {}
    for inst in layout["instances"]:
        named = [group.name for group in groups if inst["name"].startswith(group.prefix)]
        found[inst["name"]] = (named[0] if len(named) == 1 else None, _pair_of(inst, spans))
    return found


def instance_problems(layout, groups, ground, spans):
    """Each instance in its group's pair, with its supply pins on that group's nets."""
    supply = {group.name: group.supply for group in groups}
    owners = instance_groups(layout, groups, spans)
    problems = []
    for inst in layout["instances"]:
        name = inst["name"]
        named, pair = owners[name]
        if named is None and inst["type"] not in TAP_TYPES:
            problems.append(f"{name}: {inst['master']} carries no group prefix")
        elif named is None and pair is None:
            problems.append(f"{name}: stands in no row pair")
        elif named is not None and named != pair:
            where = f"the rows of {pair}" if pair else "no row pair"
            problems.append(f"{name}: stands in {where}, not in those of {named}")
        group = named or pair

        uses = [pin["use"] for pin in inst["pins"]]
        for use in ("POWER", "GROUND"):
            if use not in uses:
                problems.append(f"{name}: {inst['master']} has no {use} pin")
        for pin in inst["pins"]:
            if pin["use"] == "POWER":
                wanted = supply.get(group)
            elif pin["use"] == "GROUND":
                wanted = ground
            else:
                continue
            if wanted is not None and pin["net"] != wanted:
                problems.append(f"{name}/{pin['name']}: on {pin['net'] or 'no net'}, not {wanted}")
    return problems


def supply_problems(layout, groups, spans, half):
    """Special wires of each group's supply within its pair, one Metal3 strap
    there and a block pin on it."""
    units = layout["units"]
    nets = {net["name"]: net for net in layout["nets"]}
    terminals = {terminal["name"]: terminal for terminal in layout["terminals"]}
    problems = []
    for group in groups:
        if group.name not in spans:
            continue
        net = nets.get(group.supply)
        if net is None:
            problems.append(f"{group.name}: no net {group.supply}")
            continue
        bottom, top = spans[group.name]

        # rails on the pair's outer edges reach half a rail width past it
        stray = [wire for wire in net["wires"] if wire["y0"] < bottom - half or wire["y1"] > top + half]
        if stray:
            reached = sorted({row["name"] for wire in stray for row in layout["rows"]
                              if wire["y0"] < row["y1"] and row["y0"] < wire["y1"]
                              and not (bottom <= row["y0"] and row["y1"] <= top)})
            into = f"into {', '.join(reached)}" if reached else "outside every row"
            problems.append(f"{group.supply}: special wires leave y = {_um(bottom - half, units)} to "
                            f"{_um(top + half, units)} um of {group.name}, {into}")

        inside = [wire for wire in net["wires"] if bottom <= wire["y0"] and wire["y1"] <= top]
        straps = [wire for wire in inside if wire["layer"] == STRAP_LAYER and wire["shape"] == "STRIPE"
                  and wire["x1"] - wire["x0"] > wire["y1"] - wire["y0"]]
        if not straps:
            problems.append(f"{group.name}: no {STRAP_LAYER} strap on {group.supply}")

        shapes = [shape for name in net["terminals"] if name in terminals for shape in terminals[name]["boxes"]]
        if not net["terminals"]:
            problems.append(f"{group.name}: no block pin on {group.supply}")
        elif not any(shape["layer"] == STRAP_LAYER and bottom <= shape["y0"] and shape["y1"] <= top
                     for shape in shapes):
            problems.append(f"{group.name}: no {STRAP_LAYER} pin of {group.supply} in its pair")
    return problems


def _pins_on(layout):
    """{net: [(instance, pin), ...]} of every connected instance pin."""
    found = {}
    for inst in layout["instances"]:
        for pin in inst["pins"]:
            if pin["net"] is not None:
                found.setdefault(pin["net"], []).append((inst, pin))
    return found


def _where(pair):
    return f"the rows of {pair}" if pair else "no row pair"


def reset_problems(layout, design, spans):
    """Each group's reset port reaches its own driver alone, and the driver,
    in the group's rows and on its supply, drives the group's RESET_B pins."""
    groups, block = design.groups, design.block
    cells = {instance.name: instance.cell for instance in block.instances}
    spares = set(block.spares)
    instances = {inst["name"]: inst for inst in layout["instances"]}
    nets = {net["name"]: net for net in layout["nets"]}
    owners = instance_groups(layout, groups, spans)
    pins_on = _pins_on(layout)
    problems = []

    driven = {}
    for group in groups:
        name = block.drivers[group.name]
        driver = instances.get(name)

        # driver in its group's rows, on its supply
        if driver is None:
            problems.append(f"{group.name}: no reset driver {name}")
        else:
            if driver["master"] != cells[name]:
                problems.append(f"{group.name}: reset driver {name} is {driver['master']}, not {cells[name]}")
            pair = owners[name][1]
            if pair != group.name:
                problems.append(f"{group.name}: reset driver {name} stands in {_where(pair)}, "
                                f"not in those of {group.name}")
            for pin in driver["pins"]:
                if pin["use"] == "POWER" and pin["net"] != group.supply:
                    problems.append(f"{group.name}: reset driver {name}/{pin['name']} on {pin['net'] or 'no net'}, "
                                    f"not {group.supply}")
            net = next((pin["net"] for pin in driver["pins"] if pin["direction"] == "OUTPUT"), None)
            if net is None:
                problems.append(f"{group.name}: reset driver {name} drives no net")
            else:
                driven[group.name] = (net, name)

        # port to the driver's input alone
        port = nets.get(group.reset)
        if port is None:
            problems.append(f"{group.name}: no net {group.reset}")
        else:
            if group.reset not in port["terminals"]:
                problems.append(f"{group.reset}: no port {group.reset}")
            for terminal in port["terminals"]:
                if terminal != group.reset:
                    problems.append(f"{group.reset} reaches port {terminal}")
            reached = pins_on.get(group.reset, [])
            for inst, pin in reached:
                if inst["name"] != name or pin["direction"] != "INPUT":
                    problems.append(f"{group.reset} reaches {inst['name']}/{pin['name']}, "
                                    f"not only the reset driver {name}")
            if driver is not None and not any(inst["name"] == name for inst, _ in reached):
                problems.append(f"{group.reset} does not reach the reset driver {name}")

        # driver output to the group's RESET_B pins alone
        if group.name in driven:
            net, _ = driven[group.name]
            for terminal in nets[net]["terminals"] if net in nets else []:
                problems.append(f"{net} from {name} reaches port {terminal}")
            loads = [(inst, pin) for inst, pin in pins_on.get(net, []) if inst["name"] != name]
            for inst, pin in loads:
                owner = owners[inst["name"]][0] or owners[inst["name"]][1]
                if pin["name"] != RESET_PIN or owner != group.name or inst["name"] in spares:
                    problems.append(f"{net} from {name} reaches {inst['name']}/{pin['name']} of {owner or 'no group'}")
            if not any(pin["name"] == RESET_PIN for _, pin in loads):
                problems.append(f"{net} from {name} reaches no {RESET_PIN} pin")

    # every RESET_B pin but the spares' on its own group's driver
    for inst in layout["instances"]:
        if inst["name"] in spares:
            continue
        owner = owners[inst["name"]][0] or owners[inst["name"]][1]
        if owner not in driven:
            continue
        net, name = driven[owner]
        for pin in inst["pins"]:
            if pin["name"] == RESET_PIN and pin["net"] != net:
                problems.append(f"{inst['name']}/{pin['name']}: on {pin['net'] or 'no net'}, not {net} from {name}")
    return problems


def spare_problems(layout, design):
    """Every input of every spare held by a tie output at its resting level,
    NULL (0) on data inputs and 1 on the active-low reset."""
    from wudrel import thmn

    block = design.block
    cells = {instance.name: instance.cell for instance in block.instances}
    tie_cells = sorted({instance.cell for instance in block.instances if instance.cell in thmn.TIES})
    tie_name = " or ".join(tie_cells) or "tie cell"
    instances = {inst["name"]: inst for inst in layout["instances"]}
    pins_on = _pins_on(layout)
    ports = {}
    for terminal in layout["terminals"]:
        if terminal["net"] is not None and terminal["direction"] == "INPUT":
            ports.setdefault(terminal["net"], []).append(terminal["name"])
    problems = []
    for name in block.spares:
        inst = instances.get(name)
        cell = thmn.lookup(cells[name])
        if inst is None:
            problems.append(f"spare {name}: not in the layout")
            continue
        if inst["master"] != cell.name:
            problems.append(f"spare {name}: {inst['master']}, not {cell.name}")
            continue
        for pin in inst["pins"]:
            if pin["direction"] != "INPUT" or pin["use"] != "SIGNAL":
                continue
            where = f"spare {name}/{pin['name']}"
            if pin["net"] is None:
                problems.append(f"{where}: floats, held by no {tie_name}")
                continue
            drivers = [(other, out) for other, out in pins_on.get(pin["net"], []) if out["direction"] == "OUTPUT"]
            shown = [f"{other['name']}/{out['name']}" for other, out in drivers] + \
                    [f"port {port}" for port in ports.get(pin["net"], [])]
            levels = [dict(thmn.TIES[other["master"]]).get(out["name"]) for other, out in drivers
                      if other["master"] in thmn.TIES]
            if len(shown) != 1 or len(levels) != 1 or levels[0] is None:
                problems.append(f"{where}: on {pin['net']}, driven by {', '.join(shown) or 'nothing'}, "
                                f"not by a {tie_name} output")
                continue
            wanted = 1 if pin["name"] == cell.reset else 0
            if levels[0] != wanted:
                problems.append(f"{where}: on {pin['net']}, held at {levels[0]} by {shown[0]}, not at {wanted}")
    return problems


def check(layout, design, half):
    """Every problem of a layout, empty when the block is right."""
    problems = row_problems(layout)
    paired, spans = pair_spans(layout, design.groups)
    problems += paired
    problems += instance_problems(layout, design.groups, design.ground, spans)
    problems += supply_problems(layout, design.groups, spans, half)
    problems += reset_problems(layout, design, spans)
    problems += spare_problems(layout, design)
    return problems


def check_database(database, description=None, openroad="openroad"):
    design = described(description)
    layout = read_layout(database, openroad)
    return check(layout, design, half_rail(layout["units"]))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks the row pairs, supplies, resets and spares of the demonstrator")
    parser.add_argument("database", nargs="?", default=str(DATABASE))
    parser.add_argument("--description", default=None)
    parser.add_argument("--openroad", default="openroad")
    arguments = parser.parse_args(argv)
    try:
        problems = check_database(arguments.database, arguments.description, arguments.openroad)
    except FloorplanError as err:
        print(f"floorplan: {err}")
        print("floorplan: FAIL (the check did not run)")
        return 1
    for problem in problems:
        print(problem)
    if problems:
        print(f"floorplan: FAIL ({len(problems)} problems)")
        return 1
    print("floorplan: PASS")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--dump"]:
        if len(sys.argv) != 4:
            raise SystemExit("usage: floorplan.py --dump DATABASE OUT")
        dump(sys.argv[2], sys.argv[3])
    else:
        sys.exit(main())
