# ============================================================================
# conftest.py  Shared helpers of the tests
# ============================================================================

import shutil

import pytest

from wudrel import char, liberty, plan, thmn

TYPICAL = liberty.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)


def synthetic_figures(name, vdd=3.3):
    """Measured points of a cell as char.measure returns them, with made-up values.

    The delay of each point grows with slew and load and differs by case, so
    that the picks of char.tables have something to choose. No ngspice runs.
    """
    cell = thmn.lookup(name)
    points = {}
    for number, arc in enumerate(plan.arcs(cell)):
        for at, _ in enumerate(arc.cases):
            for i, slew in enumerate(char.SLEWS):
                for j, load in enumerate(char.LOADS):
                    delay = (200 + 20 * number + 7 * at + 30 * i + 40 * j) * 1e-12
                    points["arc", arc.related, arc.edge, at, slew, load] = {
                        "delay": delay, "slew": delay / 2, "energy": (100 + at) * 1e-15 + load * vdd ** 2,
                        "capacitance": (5 + cell.pins.index(arc.related)) * 1e-15}
    for (pin, edge), cases in plan.quiet(cell).items():
        for at, _ in enumerate(cases):
            for slew in char.SLEWS:
                points["quiet", pin, edge, at, slew] = {
                    "energy": (10 if edge == "rise" else -4) * 1e-15,
                    "capacitance": (5 + cell.pins.index(pin)) * 1e-15}
    raw = {}
    for at, race in enumerate(plan.races(cell)):
        for first in char.CONSTRAINT_SLEWS:
            for second in char.CONSTRAINT_SLEWS:
                sign = 1 if race.kind == "recovery" else -1
                raw[f"{at} {first:.6g} {second:.6g}"] = sign * (150e-12 + first / 4 + second / 8)
    leakage = [{"when": when, "watts": (1 + k) * 1e-12} for k, (_, when) in enumerate(plan.leakage_states(cell))]
    return {"cell": name, "corner": TYPICAL.name, "vdd": vdd, "grid": [list(char.SLEWS), list(char.LOADS)],
            "points": points, "constraints_raw": raw, "leakage": leakage, "sessions": []}


def synthetic_library(names=None, areas=None):
    """A Liberty text at the typical corner from made-up figures of the logic
    cells, wd_tie, wd_tap and wd_fill_1."""
    names = sorted(thmn.CELLS) + sorted(thmn.TIES) if names is None else names
    results = {name: {"cell": name, "leakage": 3e-12} if name in thmn.TIES else char.tables(synthetic_figures(name))
               for name in names}
    areas = areas or {name: 10.0 + k for k, name in enumerate(sorted([*names, "wd_fill_1", "wd_tap"]))}
    return liberty.library_text(TYPICAL, results, areas, (char.SLEWS, char.LOADS), char.CONSTRAINT_SLEWS)


@pytest.fixture
def typical_lib(tmp_path):
    path = tmp_path / "wudrel_typ_3p30V_25C.lib"
    path.write_text(synthetic_library())
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path
