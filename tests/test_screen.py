# ============================================================================
# test_screen.py  Screening of side states and bracketed bisections
# ============================================================================

import json
from itertools import product
from pathlib import Path

import pytest

from wudrel import char, plan, screen, spice, thmn

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")
# logic cells with a layout, and so characterised in the build
DRAWN = sorted(path.stem for path in (ROOT / "layout").glob("wd_*.rb") if path.stem in thmn.CELLS)


# ----------------------------------------------------------------------------
# Screening points and picks
# ----------------------------------------------------------------------------
def test_screening_points_of_the_library_grid():
    assert screen.screening_points(7, 7) == [(0, 0), (0, 6), (3, 3), (6, 0), (6, 6)]


@pytest.mark.parametrize("rows, columns, count", [(1, 1, 1), (2, 2, 4), (1, 7, 3), (3, 3, 5)])
def test_screening_points_of_small_grids(rows, columns, count):
    assert len(screen.screening_points(rows, columns)) == count


def test_grid_without_points_fails():
    with pytest.raises(screen.ScreenError, match="has no corner"):
        screen.screening_points(0, 7)


@pytest.mark.parametrize("values, index", [([300e-12, 400e-12], 1), ([400e-12, 300e-12], 0),
                                           ([1e-12, 5e-12, 3e-12], 1), ([2e-12, 2e-12], 0)])
def test_slowest_picks_the_largest(values, index):
    assert screen.slowest(values) == index


@pytest.mark.parametrize("values", [[], [1e-12, float("nan")]])
def test_slowest_of_nothing_fails(values):
    with pytest.raises(screen.ScreenError):
        screen.slowest(values)


@pytest.mark.parametrize("values, found", [([300e-12, 400e-12], [1]), ([400e-12, 300e-12], [0])])
def test_screening_keeps_the_slowest_in_both_orders(values, found):
    assert screen.kept({(0, 0): values}) == found


def test_screening_keeps_a_case_within_the_share_and_not_one_past_it():
    slowest = 400e-12
    at_centre = [slowest, slowest * (1 - 0.019), slowest * (1 - 0.021)]
    elsewhere = [slowest, slowest * 0.8, slowest * 0.8]
    delays = {(0, 0): elsewhere, (3, 3): at_centre, (6, 6): elsewhere}
    assert screen.kept(delays) == [0, 1]


def test_screening_keeps_the_slowest_of_every_point():
    delays = {(0, 0): [400e-12, 300e-12], (6, 6): [300e-12, 400e-12]}
    assert screen.kept(delays) == [0, 1]


def test_screening_of_negative_delays_takes_the_share_of_their_size():
    # a slow input ramp can give a delay below zero
    delays = {(6, 0): [-10e-12, -10.19e-12, -10.21e-12]}
    assert screen.kept(delays) == [0, 1]


@pytest.mark.parametrize("delays", [{}, {(0, 0): [1e-10, 2e-10], (6, 6): [1e-10]}])
def test_screening_without_a_full_set_of_cases_fails(delays):
    with pytest.raises(screen.ScreenError):
        screen.kept(delays)


# ----------------------------------------------------------------------------
# A crossing inside the grid
# ----------------------------------------------------------------------------
SLEWS, LOADS = char.SLEWS, char.LOADS


def crossing_figures(centre_share):
    """Made-up figures of wd_th22n_1's A rise, whose two cases cross inside the grid.

    Case 0 is slower at the corners. Case 1 is slower than case 0 by 3 %
    at the grid points next to the centre, and at the centre itself comes
    within centre_share of case 0.
    """
    cell = thmn.lookup("wd_th22n_1")
    arc, = [arc for arc in plan.arcs(cell) if (arc.related, arc.edge) == ("A", "rise")]
    points = {}
    for (i, slew), (j, load) in product(enumerate(SLEWS), enumerate(LOADS)):
        base = (200 + 30 * i + 40 * j) * PS
        inside = abs(i - 3) + abs(j - 3) == 1
        ratios = (1.0, 1.03 if inside else (1 - centre_share if (i, j) == (3, 3) else 0.9))
        for at, ratio in enumerate(ratios[:len(arc.cases)]):
            points[char.point_key(arc, at, slew, load)] = {"delay": base * ratio, "slew": base / 2 * ratio,
                                                           "energy": 1e-15 * (at + 1), "capacitance": 1e-15}
    return cell, arc, points


@pytest.mark.parametrize("centre_share, found", [(0.015, True), (0.025, False)])
def test_crossing_between_screening_points(centre_share, found):
    cell, arc, points = crossing_figures(centre_share)
    assert len(arc.cases) == 2
    screening = [(SLEWS[i], LOADS[j]) for i, j in screen.screening_points(len(SLEWS), len(LOADS))]
    kept = screen.kept({point: [points[char.point_key(arc, at, *point)]["delay"] for at in range(2)]
                        for point in screening})
    assert (kept == [0, 1]) is found
    # the grid session measures only the kept cases off the screening points
    measured = {key: value for key, value in points.items()
                if key[3] in kept or (key[4], key[5]) in screening}
    figures = {"cell": cell.name, "grid": [list(SLEWS), list(LOADS)], "points": measured, "vdd": 3.3,
               "kept": {plan_arc: ([0] if plan_arc != char.arc_name(arc) else kept)
                        for plan_arc in map(char.arc_name, plan.arcs(cell))}}
    for other in plan.arcs(cell):
        if other != arc:
            for at, (slew, load) in product(range(len(other.cases)), product(SLEWS, LOADS)):
                figures["points"][char.point_key(other, at, slew, load)] = {
                    "delay": 1e-10, "slew": 5e-11, "energy": 0.0, "capacitance": 1e-15}
    table, = [entry for entry in char.arc_tables(figures) if (entry["related"], entry["edge"]) == ("A", "rise")]
    slower = points[char.point_key(arc, 1, SLEWS[3], LOADS[4])]["delay"]
    assert (table["delay"][3][4] == slower) is found
    assert (table["side"][3][4] == 1) is found


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("screened, full, misses", [
    ({"delay": 400e-12, "slew": 200e-12}, {"delay": 403.9e-12, "slew": 200e-12}, []),
    ({"delay": 400e-12, "slew": 200e-12}, {"delay": 404.1e-12, "slew": 200e-12}, ["delay"]),
    ({"delay": 404.1e-12, "slew": 200e-12}, {"delay": 400e-12, "slew": 200e-12}, ["delay"]),
    ({"delay": 400e-12, "slew": 50e-12}, {"delay": 400e-12, "slew": 50.9e-12}, []),
    ({"delay": 400e-12, "slew": 50e-12}, {"delay": 400e-12, "slew": 51.1e-12}, ["slew"]),
    ({"delay": 400e-12, "slew": 51.1e-12}, {"delay": 400e-12, "slew": 50e-12}, ["slew"]),
])
def test_second_simulation_limits(screened, full, misses):
    assert screen.second_misses(screened, full) == misses


def test_second_simulation_without_a_slew_fails():
    with pytest.raises(screen.ScreenError, match="no slew"):
        screen.second_misses({"delay": 1e-10}, {"delay": 1e-10, "slew": 1e-10})


def second_figures():
    """Made-up figures of wd_th22n_1 at the second simulation's point, in which case 1
    of every arc that has two cases is the slower by 10 ps, and only case 0 is kept."""
    cell = thmn.lookup("wd_th22n_1")
    figures = {"points": {}, "kept": {}}
    for arc in plan.arcs(cell):
        figures["kept"][char.arc_name(arc)] = [0]
        for at in range(len(arc.cases)):
            delay = 300e-12 + (10e-12 if at == 1 else 0.0)
            figures["points"][char.point_key(arc, at, *char.SECOND)] = {"delay": delay, "slew": delay / 2, "energy": 0.0}
    return cell, figures


def test_second_simulation_passes_where_the_slowest_case_was_kept():
    cell, figures = second_figures()
    figures["kept"] = {char.arc_name(arc): list(range(len(arc.cases))) for arc in plan.arcs(cell)}
    rows = char.second_simulation(cell, spice.read_config().corners["typ_3p30V_25C"], figures, char.SECOND)
    assert {row["delay_gap"] for row in rows} == {0.0}
    assert {row["arc"]: row["cases"] for row in rows}["RESET_B fall"] == 4


def test_second_simulation_fails_where_screening_dropped_the_slowest():
    cell, figures = second_figures()
    corner = spice.read_config().corners["typ_3p30V_25C"]
    with pytest.raises(char.CharError, match="screened delay of A rise is 300.00 ps, and every case gives 310.00 ps"):
        char.second_simulation(cell, corner, figures, char.SECOND)


def test_second_simulation_point_is_off_the_screening_points():
    screening = [(SLEWS[i], LOADS[j]) for i, j in screen.screening_points(len(SLEWS), len(LOADS))]
    assert char.SECOND in set(product(SLEWS, LOADS)) - set(screening)


def test_second_simulation_on_a_screening_point_fails(tmp_path):
    setup = spice.read_config()
    with pytest.raises(char.CharError, match="is a screening point"):
        char.measure_arcs("wd_th12i_1", setup.corners["typ_3p30V_25C"], spice.find_kit(setup.kit),
                          char.EXTRACTED, tmp_path, second=(SLEWS[0], LOADS[0]))


# The characterisation of the build runs every case of every arc at the
# second simulation's point, at both corners. Its figures must cover every
# arc and case of each logic cell, within the limits.
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", DRAWN)
def test_second_simulation_of_the_build(name, corner):
    path = ROOT / "build" / "char" / corner / name / "figures.json"
    assert path.is_file(), f"{path} is missing: `make lib` writes it"
    figures = json.loads(path.read_text())
    rows = {row["arc"]: row for row in figures["second"]}
    arcs = plan.arcs(name)
    assert sorted(rows) == sorted(map(char.arc_name, arcs))
    for arc in arcs:
        row = rows[char.arc_name(arc)]
        assert row["cases"] == len(arc.cases)
        assert row["kept"] == len(figures["kept"][char.arc_name(arc)])
        for kind in ("delay", "slew"):
            table = figures["arcs"][arcs.index(arc)][kind][2][4]
            assert row[f"{kind}_gap"] <= max(screen.SECOND_SHARE * abs(table), screen.SECOND_FLOOR) * 1.001


# ----------------------------------------------------------------------------
# Bracketed bisection in ngspice
# ----------------------------------------------------------------------------
FULL = (-2e-9, 3e-9)


def bisect(tmp_path, boundary, around=None):
    """A bisection in ngspice whose order holds from the boundary up, without a circuit to run."""
    def attempt(gap, holds, fails):
        return [f"let tgap = {gap}", 'echo "attempt"', f"if tgap >= {boundary}", holds, "else", fails, "end"]

    lines = ["* bisection without transients", "r1 1 0 1", ".control"]
    if around is not None:
        lines.append(f"set nearhi = {around}")
    lines += screen.bisection("g0", attempt, FULL, "nearhi" if around is not None else None)
    run = spice.Session(tmp_path).run("bisect", lines)
    names = screen.bisection_names("g0")
    values = spice.parse_output(run.text, set(names.values()))
    return values, names, run.text.count("attempt\n")


def test_bisection_of_the_first_point_spans_the_full_range(tmp_path):
    values, names, attempts = bisect(tmp_path, 0.1234e-9)
    limit = screen.bisection_limit(values, names, "first")
    assert 0.1234e-9 <= limit <= 0.1234e-9 + screen.RESOLUTION
    assert attempts == 2 + screen.bisection_steps(FULL) == 14


def test_bisection_with_the_limit_inside_the_bracket(tmp_path):
    values, names, attempts = bisect(tmp_path, 0.1234e-9, 0.0)
    limit = screen.bisection_limit(values, names, "inside")
    assert 0.1234e-9 <= limit <= 0.1234e-9 + screen.RESOLUTION
    assert values[names["wide"]] == 0
    assert attempts == 11


@pytest.mark.parametrize("boundary", [0.301e-9, -0.301e-9])
def test_bisection_widens_to_a_limit_just_outside_the_bracket(tmp_path, boundary):
    values, names, attempts = bisect(tmp_path, boundary, 0.0)
    limit = screen.bisection_limit(values, names, "outside")
    assert boundary <= limit <= boundary + screen.RESOLUTION
    assert values[names["wide"]] == 1
    assert attempts <= 3 + screen.bisection_steps(FULL)


def test_bracket_at_the_end_of_the_range_stays_inside_it(tmp_path):
    values, names, _ = bisect(tmp_path, 2.95e-9, 2.9e-9)
    assert values[names["hi"]] <= FULL[1]
    assert 2.95e-9 <= screen.bisection_limit(values, names, "end") <= 2.95e-9 + screen.RESOLUTION


@pytest.mark.parametrize("boundary, around, message", [
    (-5e-9, None, "holds over the whole range"), (5e-9, None, "fails over the whole range"),
    (-5e-9, 0.0, "holds over the whole range"), (5e-9, 0.0, "fails over the whole range"),
])
def test_race_whose_outcome_never_changes_fails(tmp_path, boundary, around, message):
    values, names, _ = bisect(tmp_path, boundary, around)
    with pytest.raises(screen.ScreenError, match=message):
        screen.bisection_limit(values, names, "never")


def test_bisection_that_holds_below_and_fails_above_fails():
    names = screen.bisection_names("g0")
    values = {"g0elo": 1.0, "g0ehi": 0.0, "g0lo": 0.0, "g0hi": 1e-12, "g0wide": 0.0}
    with pytest.raises(screen.ScreenError, match="holds at the low end and fails at the high end"):
        screen.bisection_limit(values, names, "turned")


def test_bracket_wider_than_the_resolution_fails():
    names = screen.bisection_names("g0")
    values = {"g0elo": 0.0, "g0ehi": 1.0, "g0lo": 0.0, "g0hi": 2.1e-12, "g0wide": 0.0}
    with pytest.raises(screen.ScreenError, match="2.10 ps wide"):
        screen.bisection_limit(values, names, "wide")
    assert screen.bisection_limit(dict(values, g0hi=1.9e-12), names, "narrow") == 1.9e-12


@pytest.mark.parametrize("line", ["g0hi = 1.2e-1x0", "g0hi = "])
def test_garbled_or_missing_bisection_line_fails(tmp_path, line):
    text = "g0elo = 0\ng0ehi = 1\ng0lo = 0\ng0wide = 0\n" + line + "\n"
    with pytest.raises(spice.SpiceError, match="measurement g0hi is|no measurement g0hi"):
        spice.parse_output(text, set(screen.bisection_names("g0").values()))


def test_neighbours_chain_every_point_of_the_constraint_grid():
    order = list(product(range(3), repeat=2))
    assert char.neighbour(0, 0) is None
    for i, j in order[1:]:
        near = char.neighbour(i, j)
        assert order.index(near) < order.index((i, j))
        assert abs(near[0] - i) + abs(near[1] - j) == 1
