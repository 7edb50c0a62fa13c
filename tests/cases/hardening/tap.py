#!/usr/bin/env python3
# ============================================================================
# tap.py  HR.TAP cases, source and drain to a tap
# ============================================================================

import sys
from functools import partial
from math import hypot
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sheet import Case, Sheet, main

RULE = "HR.TAP"
SITES = 16          # tap stripe
ENDS = 0.5          # source and drain Activ on each side of the gate
HEIGHT = 1.0
MARGIN = 0.5        # device Activ inside the stripe's ends
NEAR = 0.1          # margins below the limit of the devices that are not at it
FAR = 0.4


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
def stripe(sheet, kind, sites=SITES, contacts=True):
    """Tap stripe centred on y = 0, a substrate tap (P+) or a well tap (N+ in NWell)."""
    table = sheet.table
    half = table.template("tap_half_height")
    site = table.template("site_width")
    width = sites * site
    sheet.box("Activ", 0, -half, width, half)
    if contacts:
        for k in range(sites):
            sheet.contact((k + 0.5) * site, 0)
    if kind == "substrate":
        implant = table.kit("pSD.c1")
        sheet.box("pSD", -implant, -half - implant, width + implant, half + implant)
    else:
        well = table.kit("NW.e1")
        sheet.box("NWell", -well, -half - well, width + well, half + well)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def device(sheet, kind, left, bottom):
    """NFET or PFET Activ with one gate across its middle."""
    table = sheet.table
    length = table.template("gate_length")
    extension = table.kit("Gat.c")
    right = left + 2 * ENDS + length
    top = bottom + HEIGHT
    sheet.box("Activ", left, bottom, right, top)
    sheet.box("GatPoly", left + ENDS, bottom - extension, left + ENDS + length, top + extension)
    if kind == "pfet":
        implant = table.kit("pSD.c")
        well = table.kit("NW.c1")
        sheet.box("pSD", left - implant, bottom - implant, right + implant, top + implant)
        sheet.box("NWell", left - well, bottom - well, right + well, top + well)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def own_tap(table, name, kind, distances, out_dir, contacts=True):
    """Devices at the given farthest distances from a tap of their own well.

    NFETs stand above a substrate tap and PFETs below a well tap, each
    device next to the one before it.
    """
    sheet = Sheet(table, name)
    half = table.template("tap_half_height")
    pitch = 2 * ENDS + table.template("gate_length") + 2 * MARGIN
    stripe(sheet, "substrate" if kind == "nfet" else "well", contacts=contacts)
    for k, distance in enumerate(distances):
        bottom = half + distance - HEIGHT if kind == "nfet" else -half - distance
        device(sheet, kind, MARGIN + k * pitch, bottom)
    if kind == "pfet":
        # the well reaches from the devices up to the tap
        well = table.kit("NW.c1")
        sheet.box("NWell", 0, -half - max(distances) - well, SITES * table.template("site_width"), 0)
    return {"gds": sheet.write(out_dir)}


def other_tap(table, name, kind, out_dir):
    """A device beside a contacted tap of the other well, just clear of its well."""
    sheet = Sheet(table, name)
    half = table.template("tap_half_height")
    if kind == "nfet":
        stripe(sheet, "well")
        device(sheet, "nfet", MARGIN, half + table.kit("NW.e1") + table.kit("NW.d1"))
    else:
        stripe(sheet, "substrate")
        device(sheet, "pfet", MARGIN, half + table.kit("NW.f1") + table.kit("NW.c1"))
    return {"gds": sheet.write(out_dir)}


def split_well(table, name, out_dir):
    """A PFET whose NWell island is cut off from the island of the well tap."""
    sheet = Sheet(table, name)
    half = table.template("tap_half_height")
    stripe(sheet, "well")
    device(sheet, "pfet", MARGIN, -half - (table.hardening(RULE) - NEAR))
    return {"gds": sheet.write(out_dir)}


def corner(table, name, dx, dy, out_dir):
    """A one-site tap with the far corner of a drain at (dx, dy) from its corner."""
    sheet = Sheet(table, name)
    half = table.template("tap_half_height")
    site = table.template("site_width")
    stripe(sheet, "substrate", sites=1)
    right = site + dx
    device(sheet, "nfet", right - 2 * ENDS - table.template("gate_length"), half + dy - HEIGHT)
    return {"gds": sheet.write(out_dir)}


def plan(table):
    limit = table.hardening(RULE)
    grid = table.kit("grid")
    cases = []
    for kind in ("nfet", "pfet"):
        for where, distance, expect in (("inside", limit - grid, "pass"),
                                        ("limit", limit, "pass"),
                                        ("outside", limit + grid, "fail")):
            name = f"tap_{kind}_{where}"
            cases.append(Case(name, RULE, expect, distance, partial(own_tap, table, name, kind, [distance])))

    near = limit - FAR
    far = limit - NEAR

    # The drain corner lies off the tap corner on a 3-4-5 triangle, exactly
    # the limit away but along neither axis.
    dx, dy = 3 * limit / 5, 4 * limit / 5
    cases += [
        Case("tap_no_contact", RULE, "fail", None,
             partial(own_tap, table, "tap_no_contact", "nfet", [limit - FAR], contacts=False)),
        Case("tap_nfet_well_tap", RULE, "fail", None, partial(other_tap, table, "tap_nfet_well_tap", "nfet")),
        Case("tap_pfet_substrate_tap", RULE, "fail", None,
             partial(other_tap, table, "tap_pfet_substrate_tap", "pfet")),
        Case("tap_split_well", RULE, "fail", None, partial(split_well, table, "tap_split_well")),
        Case("tap_farther_first", RULE, "pass", far,
             partial(own_tap, table, "tap_farther_first", "nfet", [far, near])),
        Case("tap_farther_second", RULE, "pass", far,
             partial(own_tap, table, "tap_farther_second", "nfet", [near, far])),
        Case("tap_corner_limit", RULE, "pass", hypot(dx, dy), partial(corner, table, "tap_corner_limit", dx, dy)),
    ]
    return cases


if __name__ == "__main__":
    main(plan)
