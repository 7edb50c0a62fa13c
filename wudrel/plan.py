# ============================================================================
# plan.py  Arcs, side states and races from the THmn definition
# ============================================================================
"""The runs that characterise a cell, derived from its THmn definition.

Every state that an input sequence reaches from power-up, every pin that can
move from it and the output that follows give the timing arcs with their side
states, the input edges that switch no output, the recovery and removal races
of the reset and the leakage states.
"""

import functools
from collections import deque
from dataclasses import dataclass

from wudrel import thmn
from wudrel.thmn import Node

MOST_WAYS = 2           # paths into each side state: the shortest, and one that arrives by another pin
MOST_QUIET = 3          # side states of each input edge that switches no output, for input energy
EDGES = ("fall", "rise")


@dataclass(frozen=True)
class Case:
    """A run of input vectors from power-up, then one pin moves."""
    pin: str
    path: tuple
    before: Node
    after: Node


def follow(cell, node, pin):
    levels = list(node.levels)
    at = cell.pins.index(pin)
    levels[at] = 1 - levels[at]
    return thmn.following(cell, node, levels)


@functools.cache
def explore(cell):
    """({node: shortest path of vectors from power-up}, {(node, pin): next node}).

    The state at power-up is unknown, so the paths start at the vectors that
    set the output whatever it was. The result is shared by every caller and
    is not changed.
    """
    cell = thmn.lookup(cell)
    paths, queue = {}, deque()
    for node in thmn.setting_nodes(cell):
        paths[node] = (node.levels,)
        queue.append(node)
    moves = {}
    while queue:
        node = queue.popleft()
        for pin in cell.pins:
            following = moves[node, pin] = follow(cell, node, pin)
            if following not in paths:
                paths[following] = paths[node] + (following.levels,)
                queue.append(following)
    return paths, moves


def arrival(path):
    """The pin whose move ends the path, or None for a path that starts there."""
    if len(path) < 2:
        return None
    return next(k for k, (old, new) in enumerate(zip(path[-2], path[-1])) if old != new)


def ways(cell, node, paths, moves):
    """Paths into node that leave different charges on the inner nodes: the shortest,
    then the shortest that arrives by each other pin, at most MOST_WAYS."""
    found = {arrival(paths[node]): paths[node]}
    for (before, pin), after in moves.items():
        if after == node:
            path = paths[before] + (node.levels,)
            if arrival(path) not in found or len(path) < len(found[arrival(path)]):
                found.setdefault(arrival(path), path)
    ranked = sorted(found.values(), key=lambda path: (path != paths[node], len(path), path))
    return ranked[:MOST_WAYS]


@dataclass
class Arc:
    related: str
    edge: str           # edge of the output: rise or fall
    sense: str
    kind: str           # timing_type
    cases: list


def arcs(cell):
    """Every arc of the cell, with a case for each side state and way."""
    cell = thmn.lookup(cell)
    paths, moves = explore(cell)
    found = {}
    for (node, pin), after in sorted(moves.items(), key=lambda item: (paths[item[0][0]], item[0][1])):
        if node.output == after.output:
            continue
        key = (pin, EDGES[after.output])
        found.setdefault(key, []).append((node, after))
    result = []
    for (pin, edge), changes in sorted(found.items(), key=lambda item: (cell.pins.index(item[0][0]), item[0][1])):
        moved = [after.levels[cell.pins.index(pin)] for _, after in changes]
        outputs = [after.output for _, after in changes]
        if moved == outputs:
            sense = "positive_unate"
        elif all(level != output for level, output in zip(moved, outputs)):
            sense = "negative_unate"
        else:
            sense = "non_unate"
        kind = "clear" if pin == cell.reset and edge == "fall" else "combinational"
        cases = [Case(pin, path, node, after) for node, after in changes
                 for path in ways(cell, node, paths, moves)]
        result.append(Arc(pin, edge, sense, kind, cases))
    return result


def quiet(cell):
    """{(pin, edge of the pin): cases} where the pin moves and the output does not."""
    cell = thmn.lookup(cell)
    paths, moves = explore(cell)
    found = {}
    for (node, pin), after in sorted(moves.items(), key=lambda item: (len(paths[item[0][0]]), paths[item[0][0]], item[0][1])):
        if node.output == after.output:
            edge = EDGES[after.levels[cell.pins.index(pin)]]
            cases = found.setdefault((pin, edge), [])
            if len(cases) < MOST_QUIET:
                cases.append(Case(pin, paths[node], node, after))
    return found


@dataclass
class Race:
    """Two pins that move from one state, where their order decides the output."""
    pin: str            # the constrained pin, the reset
    related: str
    kind: str           # recovery or removal
    related_edge: str
    start: Node
    path: tuple
    order: tuple        # the pins in the order that the limit protects
    output: int         # the output that this order gives


def races(cell):
    """Recovery and removal races of the reset pin's release against each data input."""
    cell = thmn.lookup(cell)
    if not cell.reset:
        return []
    paths, moves = explore(cell)
    found = []
    for node in sorted(paths, key=lambda node: (len(paths[node]), paths[node])):
        if node.levels[cell.pins.index(cell.reset)] != 0:
            continue
        for related in cell.inputs:
            released = moves[moves[node, cell.reset], related].output
            late = moves[moves[node, related], cell.reset].output
            if released == late:
                continue
            edge = "rise" if node.levels[cell.pins.index(related)] == 0 else "fall"
            found.append(Race(cell.reset, related, "recovery", edge, node, paths[node],
                              (cell.reset, related), released))
            found.append(Race(cell.reset, related, "removal", edge, node, paths[node],
                              (related, cell.reset), late))
    return found


def leakage_states(cell):
    """Every reachable state, with its when condition."""
    cell = thmn.lookup(cell)
    paths, _ = explore(cell)
    states = []
    for node in sorted(paths, key=lambda node: (node.levels, node.output)):
        words = [pin if level else f"!{pin}" for pin, level in zip(cell.pins, node.levels)]
        if cell.hysteresis:
            words.append(cell.output if node.output else f"!{cell.output}")
        states.append((node, " & ".join(words)))
    return states
