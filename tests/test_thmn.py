# ============================================================================
# test_thmn.py  THmn definition against hand-written sequences
# ============================================================================

from itertools import product

import pytest

from wudrel import thmn

RESET_CELLS = sorted(name for name, cell in thmn.CELLS.items() if cell.reset)


def run(cell, state, steps):
    pins = thmn.lookup(cell).pins
    outputs = []
    for levels in steps:
        state = thmn.next_state(cell, state, dict(zip(pins, levels)))
        outputs.append(state)
    return outputs


def check(cell, state, sequence):
    steps = [levels for levels, _ in sequence]
    expected = [output for _, output in sequence]
    assert run(cell, state, steps) == expected


# ----------------------------------------------------------------------------
# Cell table
# ----------------------------------------------------------------------------
def test_pins_follow_library():
    pins = {name: cell.pins + (cell.output,) for name, cell in thmn.CELLS.items()}
    assert pins == {
        "wd_th12_1":  ("A", "B", "X"),
        "wd_th12i_1": ("A", "B", "Y"),
        "wd_th22_1":  ("A", "B", "X"),
        "wd_th22n_1": ("A", "B", "RESET_B", "X"),
        "wd_th33n_1": ("A", "B", "C", "RESET_B", "X"),
        "wd_th23_1":  ("A", "B", "C", "X"),
        "wd_inv_2":   ("A", "Y"),
        "wd_buf_4":   ("A", "X"),
    }
    assert thmn.TIES == {"wd_tie": (("L_HI", 1), ("L_LO", 0))}


def test_thresholds():
    for cell in thmn.CELLS.values():
        assert 1 <= cell.m <= cell.n == len(cell.inputs)
    assert [name for name, cell in thmn.CELLS.items() if not cell.hysteresis] == [
        "wd_th12_1", "wd_th12i_1", "wd_inv_2", "wd_buf_4"]


@pytest.mark.parametrize("name, inverting", [("wd_inv_2", 1), ("wd_buf_4", 0)])
def test_single_input_cells_follow_their_input(name, inverting):
    for level in (0, 1):
        for state in (0, 1):
            assert thmn.next_state(name, state, {"A": level}) == level ^ inverting


@pytest.mark.parametrize("name", sorted(thmn.CELLS))
def test_both_states_reachable(name):
    assert thmn.reachable_states(name) == (0, 1)


# ----------------------------------------------------------------------------
# Hysteresis cells
# ----------------------------------------------------------------------------
def test_th22():
    check("wd_th22_1", 0, [
        ((0, 0), 0),
        ((1, 0), 0),
        ((1, 1), 1),
        ((0, 1), 1),    # partial NULL holds
        ((0, 0), 0),
        ((0, 1), 0),    # partial DATA holds
        ((1, 1), 1),
        ((1, 0), 1),
        ((0, 0), 0),
    ])


def test_th22n():
    # pins A B RESET_B
    check("wd_th22n_1", 1, [
        ((0, 0, 0), 0),
        ((1, 1, 0), 0),    # reset wins over DATA
        ((1, 1, 1), 1),
        ((1, 0, 1), 1),    # partial NULL holds
        ((0, 0, 1), 0),
        ((1, 0, 1), 0),    # half a DATA wavefront
        ((1, 0, 0), 0),    # reset in the middle of it
        ((1, 1, 0), 0),
        ((1, 1, 1), 1),    # reset released with DATA complete
        ((0, 1, 1), 1),
        ((0, 1, 0), 0),    # reset during a partial NULL
        ((0, 1, 1), 0),
        ((1, 1, 1), 1),
    ])


def test_th33n():
    # pins A B C RESET_B
    check("wd_th33n_1", 0, [
        ((1, 0, 0, 1), 0),
        ((1, 1, 0, 1), 0),
        ((1, 1, 1, 1), 1),
        ((0, 1, 1, 1), 1),
        ((0, 0, 1, 1), 1),    # one input left holds
        ((0, 0, 0, 1), 0),
        ((0, 1, 1, 1), 0),
        ((1, 1, 1, 0), 0),    # reset in the middle of DATA
        ((1, 1, 1, 1), 1),
        ((1, 0, 1, 0), 0),
        ((1, 0, 1, 1), 0),
    ])


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", RESET_CELLS)
@pytest.mark.parametrize("state", [0, 1])
def test_reset_holds_zero(name, state):
    cell = thmn.lookup(name)
    for levels in product((0, 1), repeat=cell.n):
        check(name, state, [(levels + (0,), 0)])


@pytest.mark.parametrize("name", RESET_CELLS)
@pytest.mark.parametrize("state", [0, 1])
def test_reset_release(name, state):
    # NULL and partial DATA (one or two of three on TH33N) keep the 0
    cell = thmn.lookup(name)
    for levels in product((0, 1), repeat=cell.n):
        released = 1 if sum(levels) == cell.n else 0
        check(name, state, [(levels + (0,), 0), (levels + (1,), released)])


@pytest.mark.parametrize("name", RESET_CELLS)
def test_reset_is_active_low(name):
    cell = thmn.lookup(name)
    data, partial = (1,) * cell.n, (0,) + (1,) * (cell.n - 1)
    check(name, 0, [
        (data + (1,), 1),
        (partial + (1,), 1),
        (partial + (0,), 0),
    ])


def test_th23():
    check("wd_th23_1", 0, [
        ((0, 0, 1), 0),
        ((0, 1, 1), 1),    # two of three assert
        ((0, 1, 0), 1),
        ((1, 0, 0), 1),
        ((0, 0, 0), 0),
        ((1, 0, 0), 0),
        ((1, 0, 1), 1),
        ((1, 1, 1), 1),
    ])


# ----------------------------------------------------------------------------
# Cells without hysteresis
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("state", [0, 1])
def test_th12(state):
    check("wd_th12_1", state, [
        ((0, 0), 0),
        ((1, 0), 1),
        ((0, 1), 1),
        ((1, 1), 1),
        ((0, 0), 0),
    ])


@pytest.mark.parametrize("state", [0, 1])
def test_th12i(state):
    check("wd_th12i_1", state, [
        ((0, 0), 1),
        ((1, 0), 0),
        ((0, 1), 0),
        ((1, 1), 0),
        ((0, 0), 1),
    ])


def test_th12_ignores_state():
    for state in (0, 1, None):
        assert thmn.next_state("wd_th12_1", state, {"A": 0, "B": 0}) == 0


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
def test_unknown_cell():
    with pytest.raises(thmn.ThmnError, match="unknown cell 'nokit_th99'"):
        thmn.next_state("nokit_th99", 0, {"A": 0, "B": 0})
    with pytest.raises(thmn.ThmnError, match="nokit_th99"):
        thmn.reachable_states("nokit_th99")


@pytest.mark.parametrize("inputs", [
    {"A": 1},
    {"A": 1, "B": 1},
    {"A": 1, "B": 1, "RESET_B": 0, "C": 0},
    {"A": 1, "B": 1, "RST": 0},
])
def test_pins_must_match(inputs):
    with pytest.raises(thmn.ThmnError, match="do not match pins"):
        thmn.next_state("wd_th22n_1", 0, inputs)


def test_unknown_level():
    with pytest.raises(thmn.ThmnError, match="input B is 'x'"):
        thmn.next_state("wd_th22_1", 0, {"A": 1, "B": "x"})
    with pytest.raises(thmn.ThmnError, match="state is None"):
        thmn.next_state("wd_th22_1", None, {"A": 1, "B": 0})


# ----------------------------------------------------------------------------
# Setting vectors
# ----------------------------------------------------------------------------
def test_setting_nodes_of_th22n():
    # pins A B RESET_B
    found = {(node.levels, node.output) for node in thmn.setting_nodes("wd_th22n_1")}
    assert found == {((0, 0, 0), 0), ((0, 1, 0), 0), ((1, 0, 0), 0), ((1, 1, 0), 0),
                     ((0, 0, 1), 0), ((1, 1, 1), 1)}


def test_every_vector_sets_a_cell_without_hysteresis():
    found = [(node.levels, node.output) for node in thmn.setting_nodes("wd_th12i_1")]
    assert found == [((0, 0), 1), ((0, 1), 0), ((1, 0), 0), ((1, 1), 0)]


def test_following_takes_the_definition():
    held = thmn.Node((1, 1, 1), 1)
    assert thmn.following("wd_th22n_1", held, (1, 0, 1)) == thmn.Node((1, 0, 1), 1)
    assert thmn.following("wd_th22n_1", held, (1, 0, 0)) == thmn.Node((1, 0, 0), 0)
