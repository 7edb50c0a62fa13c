# ============================================================================
# test_plan.py  Arcs, side states and races from the THmn definition
# ============================================================================

import pytest

from wudrel import plan, thmn

CELL = "wd_th22n_1"


# ----------------------------------------------------------------------------
# Arcs, side states and races from the THmn definition
# ----------------------------------------------------------------------------
def test_th22n_arcs():
    found = {(arc.related, arc.edge): arc for arc in plan.arcs(CELL)}
    assert sorted(found) == [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise"),
                             ("RESET_B", "fall"), ("RESET_B", "rise")]
    assert {arc.sense for arc in found.values()} == {"positive_unate"}
    assert found["RESET_B", "fall"].kind == "clear"
    assert found["RESET_B", "rise"].kind == "combinational"
    sides = {case.before for case in found["RESET_B", "fall"].cases}
    assert sides == {plan.Node(levels, 1) for levels in ((1, 1, 1), (0, 1, 1), (1, 0, 1))}
    assert {case.before for case in found["A", "rise"].cases} == {plan.Node((0, 1, 1), 0)}
    assert {case.before for case in found["A", "fall"].cases} == {plan.Node((1, 0, 1), 1)}
    assert {case.before for case in found["RESET_B", "rise"].cases} == {plan.Node((1, 1, 0), 0)}


def test_ways_shortest_first_and_at_most_two():
    cell = thmn.lookup(CELL)
    paths, moves = plan.explore(cell)
    for node in paths:
        found = plan.ways(cell, node, paths, moves)
        assert found[0] == paths[node]
        assert 1 <= len(found) <= plan.MOST_WAYS
        assert len({plan.arrival(path) for path in found}) == len(found)
        for path in found:
            assert path[-1] == node.levels


@pytest.mark.parametrize("name", sorted(thmn.CELLS))
def test_every_output_change_has_an_arc(name):
    cell = thmn.lookup(name)
    paths, moves = plan.explore(cell)
    covered = {(case.before, case.pin) for arc in plan.arcs(cell) for case in arc.cases}
    changes = {(node, pin) for (node, pin), after in moves.items() if node.output != after.output}
    assert covered == changes


def test_th22n_races():
    races = plan.races(CELL)
    assert [(race.kind, race.related, race.related_edge, race.output) for race in races] == [
        ("recovery", "A", "fall", 1), ("removal", "A", "fall", 0),
        ("recovery", "B", "fall", 1), ("removal", "B", "fall", 0)]
    assert {race.start for race in races} == {plan.Node((1, 1, 0), 0)}


def test_no_races_without_reset():
    assert plan.races("wd_th22_1") == []


def test_th22n_leakage_states():
    whens = [when for _, when in plan.leakage_states(CELL)]
    assert len(whens) == 10
    assert "!A & B & RESET_B & X" in whens and "!A & B & RESET_B & !X" in whens
    assert "A & B & !RESET_B & X" not in whens
