# ============================================================================
# sheet.py  Drawing helpers of the hardening cases
# ============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb

from wudrel.rules import Rules

OUT_DIR = ROOT / "build" / "hardening" / "cases"


@dataclass
class Case:
    name: str
    rule: str
    expect: str                 # pass, fail or error
    distance: float | None      # drawn figure, None where the deck reports none
    draw: Callable              # draw(out_dir) gives the run_deck inputs


# ----------------------------------------------------------------------------
# Layout of one case
# ----------------------------------------------------------------------------
class Sheet:
    """One top cell, drawn in um on the layers of the rule table."""

    def __init__(self, table, name):
        self.table = table
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = table.template("dbu")
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*self.table.layer(layer))
        self.top.shapes(index).insert(kdb.DBox(left, bottom, right, top))

    def contact(self, x, y):
        half = self.table.kit("Cnt.a") / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def write(self, out_dir):
        out_dir = Path(out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        path = out_dir / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(plan):
    out_dir = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT_DIR
    for case in plan(Rules()):
        inputs = case.draw(out_dir)
        print(f"{case.name:28s} {case.rule:7s} {case.expect:6s} {inputs['gds']}")
