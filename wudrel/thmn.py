# ============================================================================
# thmn.py  THmn definition of the logic cells
# ============================================================================

from dataclasses import dataclass
from itertools import product


class ThmnError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    m: int
    n: int
    inputs: tuple
    reset: str | None
    output: str
    inverting: bool
    hysteresis: bool

    @property
    def pins(self):
        return self.inputs + ((self.reset,) if self.reset else ())


# ----------------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------------
CELLS = {cell.name: cell for cell in (
    #     name          m  n  inputs            reset      output inverting hysteresis
    Cell("wd_th12_1",  1, 2, ("A", "B"),       None,      "X",   False,    False),
    Cell("wd_th12i_1", 1, 2, ("A", "B"),       None,      "Y",   True,     False),
    Cell("wd_th22_1",  2, 2, ("A", "B"),       None,      "X",   False,    True),
    Cell("wd_th22n_1", 2, 2, ("A", "B"),       "RESET_B", "X",   False,    True),
    Cell("wd_th33n_1", 3, 3, ("A", "B", "C"),  "RESET_B", "X",   False,    True),
    Cell("wd_th23_1",  2, 3, ("A", "B", "C"),  None,      "X",   False,    True),
    Cell("wd_inv_2",   1, 1, ("A",),           None,      "Y",   True,     False),
    Cell("wd_buf_4",   1, 1, ("A",),           None,      "X",   False,    False),
)}


# ----------------------------------------------------------------------------
# Tie cells: outputs and the level each holds
# ----------------------------------------------------------------------------
TIES = {
    "wd_tie": (("L_HI", 1), ("L_LO", 0)),
}


def lookup(cell):
    if isinstance(cell, Cell):
        return cell
    try:
        return CELLS[cell]
    except KeyError:
        known = ", ".join(sorted(CELLS))
        raise ThmnError(f"unknown cell '{cell}' (logic cells: {known})") from None


# ----------------------------------------------------------------------------
# Next state
# ----------------------------------------------------------------------------
def next_state(cell, state, inputs):
    cell = lookup(cell)
    if sorted(inputs) != sorted(cell.pins):
        raise ThmnError(f"{cell.name}: inputs {sorted(inputs)} do not match pins {list(cell.pins)}")
    for pin, value in inputs.items():
        if value not in (0, 1):
            raise ThmnError(f"{cell.name}: input {pin} is {value!r}, not 0 or 1")
    if cell.hysteresis and state not in (0, 1):
        raise ThmnError(f"{cell.name}: state is {state!r}, not 0 or 1")

    # active-low reset
    if cell.reset and inputs[cell.reset] == 0:
        return 0

    asserted = sum(inputs[pin] for pin in cell.inputs)
    if asserted >= cell.m:
        level = 1
    elif asserted == 0 or not cell.hysteresis:
        level = 0
    else:
        return state
    return level ^ cell.inverting


def vectors(cell):
    cell = lookup(cell)
    return [dict(zip(cell.pins, values)) for values in product((0, 1), repeat=len(cell.pins))]


# ----------------------------------------------------------------------------
# States
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Node:
    levels: tuple       # input levels, in the cell's pin order
    output: int


def following(cell, node, levels):
    """The state after the input levels are applied in the state node."""
    cell = lookup(cell)
    return Node(tuple(levels), next_state(cell, node.output, dict(zip(cell.pins, levels))))


def setting_nodes(cell):
    """The states that a vector sets whatever the state before it, in vector order."""
    cell = lookup(cell)
    found = []
    for inputs in vectors(cell):
        outcomes = {next_state(cell, state, inputs) for state in (0, 1)}
        if len(outcomes) == 1:
            found.append(Node(tuple(inputs.values()), outcomes.pop()))
    return found


def reachable_states(cell):
    # The state at power-up is unknown, so the search starts from the states
    # that some vector sets whatever the state was before.
    cell = lookup(cell)
    found = {node.output for node in setting_nodes(cell)}

    frontier = sorted(found)
    while frontier:
        state = frontier.pop()
        for inputs in vectors(cell):
            following = next_state(cell, state, inputs)
            if following not in found:
                found.add(following)
                frontier.append(following)
    return tuple(sorted(found))
