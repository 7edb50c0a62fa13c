#!/usr/bin/env python3
# ============================================================================
# np.py  HR.NP cases, N+ in PWell to P+ in NWell
# ============================================================================

import sys
from functools import partial
from math import hypot
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sheet import Case, Sheet, main

RULE = "HR.NP"
WIDTH = 2.0     # device Activ
HEIGHT = 1.0
NEAR = 0.1      # margins past the limit of the pairs that are not at it
FAR = 0.4


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def n_plus(sheet, x, y):
    sheet.box("Activ", x, y, x + WIDTH, y + HEIGHT)


def p_plus(sheet, x, y, with_well=True):
    """P+ Activ with its implant and well, each around it by its kit rule."""
    implant = sheet.table.kit("pSD.c")
    well = sheet.table.kit("NW.c1")
    sheet.box("Activ", x, y, x + WIDTH, y + HEIGHT)
    sheet.box("pSD", x - implant, y - implant, x + WIDTH + implant, y + HEIGHT + implant)
    if with_well:
        sheet.box("NWell", x - well, y - well, x + WIDTH + well, y + HEIGHT + well)


def pair(sheet, x, y, space, side):
    """N+ and P+ with a space in y (above), in x (beside) or both (corner)."""
    dx, dy = {"above": (None, space), "beside": (space, None), "corner": space}[side]
    n_plus(sheet, x, y)
    p_plus(sheet, x if dx is None else x + WIDTH + dx, y if dy is None else y + HEIGHT + dy)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def single(table, name, space, side, out_dir):
    sheet = Sheet(table, name)
    pair(sheet, 0, 0, space, side)
    return {"gds": sheet.write(out_dir)}


def two_pairs(table, name, spaces, out_dir):
    # pairs stand farther apart than the deck's search range of twice the limit
    sheet = Sheet(table, name)
    apart = WIDTH + 3 * table.hardening(RULE)
    for k, space in enumerate(spaces):
        pair(sheet, k * apart, 0, space, "above")
    return {"gds": sheet.write(out_dir)}


def well_tap(table, name, out_dir):
    """N+ well tap close beside P+ in one well, and an N+ device below the P+."""
    sheet = Sheet(table, name)
    limit = table.hardening(RULE)
    space = table.kit("pSD.c") + table.kit("pSD.d1")
    bottom = HEIGHT + limit + FAR
    tap = WIDTH + space
    well = table.kit("NW.c1")

    n_plus(sheet, 0, 0)
    p_plus(sheet, 0, bottom, with_well=False)
    sheet.box("Activ", tap, bottom, tap + WIDTH, bottom + HEIGHT)
    sheet.contact(tap + WIDTH / 2, bottom + HEIGHT / 2)
    sheet.box("NWell", -well, bottom - well, tap + WIDTH + well, bottom + HEIGHT + well)
    return {"gds": sheet.write(out_dir)}


def butted(table, name, out_dir):
    """P+ drawn on top of N+, with implant and well starting at the shared edge."""
    sheet = Sheet(table, name)
    n_plus(sheet, 0, 0)
    sheet.box("Activ", 0, HEIGHT, WIDTH, 2 * HEIGHT)
    sheet.box("pSD", 0, HEIGHT, WIDTH, 2 * HEIGHT)
    sheet.box("NWell", 0, HEIGHT, WIDTH, 2 * HEIGHT)
    return {"gds": sheet.write(out_dir)}


def plan(table):
    limit = table.hardening(RULE)
    grid = table.kit("grid")
    cases = []
    for side in ("above", "beside"):
        for where, space, expect in (("inside", limit + grid, "pass"),
                                     ("limit", limit, "pass"),
                                     ("outside", limit - grid, "fail")):
            name = f"np_{side}_{where}"
            cases.append(Case(name, RULE, expect, space, partial(single, table, name, space, side)))

    # Corner pairs lie on the triangles 3-4-5 and 20-21-29, so that both legs
    # and the space itself fall on the grid.
    dbu = table.template("dbu")
    for where, (a, b, c), expect in (("limit", (3, 4, 5), "pass"), ("outside", (20, 21, 29), "fail")):
        length = limit if expect == "pass" else limit - grid
        space = (round(length * a / c / dbu) * dbu, round(length * b / c / dbu) * dbu)
        name = f"np_corner_{where}"
        cases.append(Case(name, RULE, expect, hypot(*space), partial(single, table, name, space, "corner")))

    near = limit + NEAR
    far = limit + FAR
    cases += [
        Case("np_well_tap", RULE, "pass", limit + FAR, partial(well_tap, table, "np_well_tap")),
        Case("np_nearer_first", RULE, "pass", near, partial(two_pairs, table, "np_nearer_first", (near, far))),
        Case("np_nearer_second", RULE, "pass", near, partial(two_pairs, table, "np_nearer_second", (far, near))),
        Case("np_butted", RULE, "fail", 0.0, partial(butted, table, "np_butted")),
    ]
    return cases


if __name__ == "__main__":
    main(plan)
