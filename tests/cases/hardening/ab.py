#!/usr/bin/env python3
# ============================================================================
# ab.py  HR.AB cases, storage nodes of copy a and copy b
# ============================================================================

import sys
from functools import partial
from math import hypot
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as kdb

from sheet import Case, Sheet, main

RULE = "HR.AB"
CELL = "ab_case"
BARE = "ab_bare"        # a cell without a storage file
SITES = 10
NEAR = 0.25             # margins past the limit of the pairs that are not at it
FAR = 0.75

# DEF orientations as KLayout transformations of the cell
TURNS = {"N": kdb.DTrans.R0, "S": kdb.DTrans.R180, "FN": kdb.DTrans.M90, "FS": kdb.DTrans.M0}


# ----------------------------------------------------------------------------
# Cell and its storage node
# ----------------------------------------------------------------------------
def outline(table):
    return kdb.DBox(0, 0, SITES * table.template("site_width"), table.template("row_height"))


def node(table):
    """Storage box in the cell's second site over the NFET strip, so that a
    flip in x or in y moves it by more than a site."""
    site = table.template("site_width")
    return kdb.DBox(site, table.template("nfet_bottom"), 2 * site, table.template("nfet_top"))


def storage_file(table, folder):
    folder.mkdir(parents=True, exist_ok=True)
    cell = outline(table)
    box = node(table)
    corners = ", ".join(f"{v:.3f}" for v in (box.left, box.bottom, box.right, box.top))
    (folder / f"{CELL}.storage.yaml").write_text(
        f"cell: {CELL}\nsize: [{cell.width():.3f}, {cell.height():.3f}]\nnodes:\n"
        f"  - {{node: Z, box: [{corners}]}}\n")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
def turned(table, orientation):
    """Cell outline and storage box turned, with the outline's lower left at 0, 0."""
    turn = kdb.DTrans(TURNS[orientation])
    cell = outline(table).transformed(turn)
    shift = kdb.DTrans(-cell.left, -cell.bottom)
    return (shift * turn) * node(table)


def beside(table, anchor, orientation, space, side="right"):
    """Placement at which the storage box of a cell turned by orientation
    stands space to the right or left of the anchor box, at the same height."""
    box = turned(table, orientation)
    if side == "right":
        x = anchor.right + space - box.left
    else:
        x = anchor.left - space - box.right
    return x, anchor.bottom - box.bottom


# ----------------------------------------------------------------------------
# DEF
# ----------------------------------------------------------------------------
def def_text(table, components, declared=None, cut=False):
    """components are (name, cell, x, y, orientation) with x and y in um."""
    units = round(1 / table.template("dbu"))
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {CELL}_block ;",
             f"UNITS DISTANCE MICRONS {units} ;",
             f"COMPONENTS {len(components) if declared is None else declared} ;"]
    for name, cell, x, y, orientation in components:
        lines.append(f"- {name} {cell} + PLACED ( {round(x * units)} {round(y * units)} ) {orientation} ;")
    if not cut:
        lines += ["END COMPONENTS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def block(table, name, components, out_dir, **garble):
    out_dir = Path(out_dir)
    storage = out_dir / "storage"
    storage_file(table, storage)
    sheet = Sheet(table, name)
    sheet.box("prBoundary", 0, 0, SITES * table.template("site_width"), table.template("row_height"))
    gds = sheet.write(out_dir)
    def_path = out_dir / f"{name}.def"
    def_path.write_text(def_text(table, components, **garble))
    return {"gds": gds, "def_path": def_path, "storage": storage}


def pair(table, space, orientation="N", names=("a_u1", "b_u1")):
    """Copy a unturned at the origin and copy b turned, space to its right."""
    x, y = beside(table, node(table), orientation, space)
    return [(names[0], CELL, 0, 0, "N"), (names[1], CELL, x, y, orientation)]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def plan(table):
    limit = table.hardening(RULE)
    grid = table.kit("grid")
    anchor = node(table)
    cases = []

    def add(name, expect, distance, components, **garble):
        cases.append(Case(name, RULE, expect, distance, partial(block, table, name, components, **garble)))

    for orientation in ("N", "FS", "FN", "S"):
        add(f"ab_{orientation.lower()}_inside", "pass", limit + grid, pair(table, limit + grid, orientation))
        add(f"ab_{orientation.lower()}_outside", "fail", limit - grid, pair(table, limit - grid, orientation))
    add("ab_n_limit", "pass", limit, pair(table, limit))
    add("ab_hierarchy_outside", "fail", limit - grid, pair(table, limit - grid, names=("a/u1", "b/u1")))

    # A diagonal space 4 pm short of the limit, which rounds to the limit on
    # the database grid, must still fail.
    dx, dy = 6.295, 7.770
    short = hypot(dx, dy)
    diagonal = ("b_u1", CELL, anchor.right + dx - anchor.left, anchor.top + dy - anchor.bottom, "N")
    add("ab_diagonal_short", "fail", short, [("a_u1", CELL, 0, 0, "N"), diagonal])

    # a spare cell right beside copy a belongs to neither copy
    spare = ("c_u1", CELL, outline(table).right, 0, "N")
    add("ab_neither", "pass", limit + grid, [*pair(table, limit + grid), spare])

    near = ("b_u1", CELL, *beside(table, anchor, "N", limit + NEAR), "N")
    far = ("b_u2", CELL, *beside(table, anchor, "N", limit + FAR, side="left"), "N")
    copy_a = ("a_u1", CELL, 0, 0, "N")
    add("ab_nearer_first", "pass", limit + NEAR, [copy_a, near, far])
    add("ab_nearer_second", "pass", limit + NEAR, [copy_a, far, near])

    # the deck must stop on these
    good = pair(table, limit + grid)
    add("ab_no_storage", "error", None, [good[0], ("b_u1", BARE, *good[1][2:])])
    add("ab_only_a", "error", None, good[:1])
    add("ab_cut_short", "error", None, good, cut=True)
    add("ab_miscounted", "error", None, good, declared=3)
    add("ab_rotated", "error", None, [good[0], (*good[1][:4], "E")])
    return cases


if __name__ == "__main__":
    main(plan)
