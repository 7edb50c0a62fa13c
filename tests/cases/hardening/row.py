#!/usr/bin/env python3
# ============================================================================
# row.py  HR.ROW cases, tap stripes of a cell frame
# ============================================================================

import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sheet import Case, Sheet, main

RULE = "HR.ROW"
SITES = 4
GAP_SITE = 2    # the stripe gap is cut at the left edge of this site
BARE_SITE = 2   # site of the top stripe left without its contact


def frame(table, name, out_dir, width=None, gap=False, bare=False, unrailed=False):
    """prBoundary with both tap stripes, their rails and a contact in every site.

    gap cuts the bottom stripe's Activ between two contacts, bare leaves one
    site of the top stripe without its contact, and unrailed cuts the top
    rail's Metal1 away from that site's contact.
    """
    sheet = Sheet(table, name)
    site = table.template("site_width")
    height = table.template("row_height")
    half = table.template("tap_half_height")
    width = SITES * site if width is None else width
    sheet.box("prBoundary", 0, 0, width, height)

    rail = table.template("rail_width") / 2
    for edge in (0, height):
        if unrailed and edge == height:
            sheet.box("Metal1", 0, edge - rail, BARE_SITE * site, edge + rail)
            sheet.box("Metal1", (BARE_SITE + 1) * site, edge - rail, width, edge + rail)
        else:
            sheet.box("Metal1", 0, edge - rail, width, edge + rail)

        if gap and edge == 0:
            cut = GAP_SITE * site
            opening = table.kit("Act.b") / 2
            sheet.box("Activ", 0, -half, cut - opening, half)
            sheet.box("Activ", cut + opening, -half, width, half)
        else:
            sheet.box("Activ", 0, edge - half, width, edge + half)
        x = table.template("track_offset_x")
        k = 0
        while x < width:
            if not (bare and edge == height and k == BARE_SITE):
                sheet.contact(x, edge)
            x += table.template("tap_contact_pitch")
            k += 1
    return {"gds": sheet.write(out_dir)}


def plan(table):
    site = table.template("site_width")
    grid = table.kit("grid")
    return [
        Case("row_closed", RULE, "pass", None, partial(frame, table, "row_closed")),
        Case("row_gap", RULE, "fail", None, partial(frame, table, "row_gap", gap=True)),
        Case("row_bare_site", RULE, "fail", None, partial(frame, table, "row_bare_site", bare=True)),
        Case("row_unrailed", RULE, "fail", None, partial(frame, table, "row_unrailed", unrailed=True)),
        Case("row_short", RULE, "fail", None, partial(frame, table, "row_short", width=SITES * site - grid)),
        Case("row_long", RULE, "fail", None, partial(frame, table, "row_long", width=SITES * site + grid)),
    ]


if __name__ == "__main__":
    main(plan)
