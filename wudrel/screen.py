# ============================================================================
# screen.py  Screening of side states and bracketed bisections
# ============================================================================
"""Which cases the characteriser runs over the whole grid, and how it narrows
the bisections of the recovery and removal races.

Every case of an arc (one side state, reached along one path) runs at the
screening points: the four corners of the grid and its centre. The rest of
the grid runs the slowest case of each arc and every case that came within
NEAR of the slowest at one screening point at least. A second simulation at
one point off the screening set runs every case, and the entry taken from
the screened cases must be the one that all cases give, within SECOND_SHARE
or SECOND_FLOOR.
"""

import math

from wudrel.spice import number

NEAR = 0.02             # share of the slowest delay within which a case is kept
SECOND_SHARE = 0.01     # the screened entry against the entry of every case
SECOND_FLOOR = 1e-12    # s, the same in absolute terms
REACH = 0.3e-9          # s, each way from the neighbouring point's limit
RESOLUTION = 2e-12      # s, width of the final bracket of a bisection


class ScreenError(Exception):
    pass


# ----------------------------------------------------------------------------
# Screening
# ----------------------------------------------------------------------------
def screening_points(rows, columns):
    """Indices (slew, load) of the grid's four corners and its centre."""
    if rows < 1 or columns < 1:
        raise ScreenError(f"a grid of {rows} x {columns} points has no corner")
    last_row, last_column = rows - 1, columns - 1
    return sorted({(0, 0), (0, last_column), (last_row, 0), (last_row, last_column),
                   (last_row // 2, last_column // 2)})


def slowest(values):
    """Index of the largest value; the first of equals."""
    if not values:
        raise ScreenError("no side state to pick from")
    best = 0
    for at, value in enumerate(values):
        if not math.isfinite(value):
            raise ScreenError(f"side state {at} has no finite value ({value})")
        if value > values[best]:
            best = at
    return best


def kept(delays):
    """Cases of an arc to run over the whole grid, from {screening point: [delay of each case]}.

    At each point the slowest case is kept, and so is every case whose delay
    comes within NEAR of the slowest's.
    """
    if not delays:
        raise ScreenError("no screening point to pick from")
    counts = {len(values) for values in delays.values()}
    if len(counts) != 1:
        raise ScreenError(f"screening points have different numbers of cases ({sorted(counts)})")
    found = set()
    for values in delays.values():
        top = values[slowest(values)]
        found |= {at for at, value in enumerate(values) if value >= top - NEAR * abs(top)}
    return sorted(found)


def second_misses(screened, full):
    """Kinds ("delay", "slew") whose screened entry misses the entry of every case.

    Both are {kind: seconds}. An entry misses where it differs from the full
    entry by more than SECOND_SHARE of it and by more than SECOND_FLOOR.
    """
    misses = []
    for kind in ("delay", "slew"):
        if kind not in screened or kind not in full:
            raise ScreenError(f"the second simulation has no {kind}")
        gap = abs(screened[kind] - full[kind])
        if gap > SECOND_SHARE * abs(full[kind]) and gap > SECOND_FLOOR:
            misses.append(kind)
    return misses


# ----------------------------------------------------------------------------
# Bracketed bisection
# ----------------------------------------------------------------------------
def bisection_steps(full):
    """Steps that bring the widest bracket, the full range, down to RESOLUTION."""
    low, high = full
    if not high - low > RESOLUTION:
        raise ScreenError(f"the range {number(low)} to {number(high)} s is no wider than the resolution")
    return math.ceil(math.log2((high - low) / RESOLUTION))


def bisection(tag, attempt, full, around=None):
    """Lines of an ngspice control script that find the least gap at which an order holds.

    attempt(gap, holds, fails) gives the lines of one run at the gap (a
    number, $ shell variable or vector name) that end with the line holds
    where the order holds and the line fails where it does not. The first
    point of a race starts from the full range. Every other point names in
    around the shell variable that holds the limit at its neighbour, and
    starts from REACH below to REACH above it. Where both ends of that bracket
    give one outcome, the bracket widens to the end of the full range on the
    side where the limit must lie. The script echoes TAGelo and TAGehi (1
    where the order holds at the low and high end of the last bracket) and
    TAGlo, TAGhi and TAGwide (1 where it widened).
    """
    low, high = full
    steps = bisection_steps(full)
    if around is None:
        lines = [f"set {tag}lo = {number(low)}", f"set {tag}hi = {number(high)}"]
    else:
        lines = [f"let {tag}a = ${around} - {number(REACH)}",
                 f"if {tag}a < {number(low)}", f"let {tag}a = {number(low)}", "end",
                 f"let {tag}b = ${around} + {number(REACH)}",
                 f"if {tag}b > {number(high)}", f"let {tag}b = {number(high)}", "end",
                 f'set {tag}lo = "$&{tag}a"', f'set {tag}hi = "$&{tag}b"']
    lines += [f"set {tag}wide = 0",
              *attempt(f"${tag}lo", f"set {tag}elo = 1", f"set {tag}elo = 0"),
              *attempt(f"${tag}hi", f"set {tag}ehi = 1", f"set {tag}ehi = 0")]

    # Widen below where the order holds at both ends, above where it fails at both
    lines += [f"if ${tag}elo = 1 & ${tag}ehi = 1",
              f"if ${tag}lo > {number(low)}",
              f'set {tag}hi = "${tag}lo"', f"set {tag}lo = {number(low)}", f"set {tag}wide = 1",
              *attempt(f"${tag}lo", f"set {tag}elo = 1", f"set {tag}elo = 0"),
              "end", "end",
              f"if ${tag}elo = 0 & ${tag}ehi = 0",
              f"if ${tag}hi < {number(high)}",
              f'set {tag}lo = "${tag}hi"', f"set {tag}hi = {number(high)}", f"set {tag}wide = 1",
              *attempt(f"${tag}hi", f"set {tag}ehi = 1", f"set {tag}ehi = 0"),
              "end", "end"]

    # Halve until the bracket is no wider than the resolution
    lines += [f"if ${tag}elo = 0 & ${tag}ehi = 1",
              f"repeat {steps}",
              f"let {tag}w = ${tag}hi - ${tag}lo",
              f"if {tag}w > {number(RESOLUTION)}",
              f"let {tag}mid = (${tag}lo + ${tag}hi) / 2",
              *attempt(f"{tag}mid", f'set {tag}hi = "$&{tag}mid"', f'set {tag}lo = "$&{tag}mid"'),
              "end", "end", "end"]
    lines += [f'echo "{tag}{key} = ${tag}{key}"' for key in ("elo", "ehi", "lo", "hi", "wide")]
    return lines


def bisection_names(tag):
    return {key: f"{tag}{key}" for key in ("elo", "ehi", "lo", "hi", "wide")}


def bisection_limit(values, names, what):
    """The limit that a bisection found: the high end of its last bracket."""
    holds_low, holds_high = values[names["elo"]], values[names["ehi"]]
    if (holds_low, holds_high) == (1, 1):
        raise ScreenError(f"{what}: the order holds over the whole range, so its outcome never changes")
    if (holds_low, holds_high) == (0, 0):
        raise ScreenError(f"{what}: the order fails over the whole range, so its outcome never changes")
    if (holds_low, holds_high) != (0, 1):
        raise ScreenError(f"{what}: the order holds at the low end and fails at the high end "
                          f"({names['elo']} = {holds_low:g}, {names['ehi']} = {holds_high:g})")
    width = values[names["hi"]] - values[names["lo"]]
    if width > RESOLUTION * (1 + 1e-6):
        raise ScreenError(f"{what}: the last bracket is {width / 1e-12:.2f} ps wide, "
                          f"more than {RESOLUTION / 1e-12:g} ps")
    return values[names["hi"]]
