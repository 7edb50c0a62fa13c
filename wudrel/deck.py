# ============================================================================
# deck.py  Characterisation deck of one cell at one corner
# ============================================================================
"""The control script of a characterisation session: one transient for each
case and grid point, the bracketed bisections of the races and an operating
point of each leakage state, with the names of their measurements.
"""

from pathlib import Path

from wudrel import liberty, screen, thmn
from wudrel.plan import EDGES
from wudrel.spice import node_name, number

NS, PS, FF = 1e-9, 1e-12, 1e-15

DELAY = 0.5             # share of the swing at which delay is measured
LOWER, UPPER = 0.2, 0.8  # shares of the swing between which slew is measured
QUICK = 0.05 * NS       # slew of the edges that lead up to a measurement
LEAD = 0.2 * NS         # time before the first edge of a run
HELD = 0.1              # an order of a race holds where the output ends within this share of 1
GAP_BRACKET = (-2 * NS, 3 * NS)  # gaps from the first event of a race to the second
# Time from the last edge of the history to the first event of a race. At the
# bracket's low end the second event's slowest ramp (1.6 ns slew, 2.67 ns long)
# must still start after that edge, so that every PWL stays in time order.
GAP_LEAD = 4 * NS
OP_GMIN = 1e-15         # gmin of the leakage operating points
LONGEST_STEP = 100 * PS  # longest time step of a transient


def ramp(slew):
    """Length of a straight rail-to-rail ramp with this 20-80 % slew."""
    return slew / (UPPER - LOWER)


def settle(load):
    """Time that every run leaves after an edge: 4 ns and 50 ps per fF of load."""
    return 4 * NS + 50 * PS * (load / FF)


class Deck:
    """The control script of one ngspice session of one cell at one corner."""

    def __init__(self, cell, corner, models, section_name, path, ports):
        self.cell, self.corner, self.path, self.ports = thmn.lookup(cell), corner, Path(path), ports
        self.models, self.section_name = models, section_name
        self.vdd = corner.vdd
        self.body = []
        self.names = []
        self.circuits = {}
        self.runs = 0           # transients and bisections, for unique names
        self.planned = 0.0      # simulated seconds of the transients, a bisection's counted at its longest

    def lines(self, title):
        cell = self.cell
        head = [f"* {cell.name} at {self.corner.name}: {title}",
                f".lib {self.models} {self.section_name}",
                f".temp {number(self.corner.temp)}",
                f'.include "{self.path}"',
                f"xdut {' '.join(map(node_name, self.ports))} {cell.name}",
                f"vvdd vdd 0 {number(self.vdd)}",
                "vvss vss 0 0"]
        head += [f"v{node_name(pin)} {node_name(pin)} 0 pwl(0 0)" for pin in cell.pins]
        head += [f"cload {node_name(cell.output)} 0 {number(2 * FF)}",
                 ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12",
                 ".control"]
        return head + self.body

    def name(self, stem):
        name = f"{stem}{self.runs}"
        self.names.append(name)
        return name

    # Sources
    def pwl(self, pin, path, step, extra=()):
        """PWL points of an input pin: its levels along the path, an edge every step, then extra edges.

        Each edge is (start, end) of its ramp, as numbers or as text for the control script.
        """
        at = self.cell.pins.index(pin)
        level = path[0][at]
        points = [("0", level)]
        for k in range(1, len(path)):
            if path[k][at] != path[k - 1][at]:
                middle = LEAD + (k - 1) * step + ramp(QUICK) / 2
                points += [(number(middle - ramp(QUICK) / 2), level), (number(middle + ramp(QUICK) / 2), 1 - level)]
                level = 1 - level
        for start, end in extra:
            points += [(start, level), (end, 1 - level)]
            level = 1 - level
        return " ".join(f"{time} {number(self.vdd * level)}" for time, level in points)

    # Runs
    def transient(self, case, slew, load, measure_output):
        """A run along the case's path, then the case's pin moves with this slew.

        Returns the names of its measurements and the span over which charge is integrated.
        """
        cell, step = self.cell, settle(load)
        middle = LEAD + (len(case.path) - 1) * step + ramp(slew) / 2
        start, end = middle - ramp(slew) / 2, middle + ramp(slew) / 2 + step
        window = start - 1 * PS
        lines = []
        for pin in cell.pins:
            extra = [(number(start), number(end - step))] if pin == case.pin else []
            lines.append(f"alter @v{node_name(pin)}[pwl] = [ {self.pwl(pin, case.path, step, extra)} ]")
        lines.append(f"alter cload = {number(load)}")
        lines.append(f"tran {number(1 * PS)} {number(end)} {number(max(0.0, window - 20 * PS))} {number(LONGEST_STEP)}")
        pin, out = node_name(case.pin), node_name(cell.output)
        moving = "rise" if case.after.levels[cell.pins.index(case.pin)] else "fall"
        names = {}
        if measure_output:
            going = EDGES[case.after.output]
            names["delay"] = self.name("d")
            lines.append(f"meas tran {names['delay']} trig v({pin}) val={number(DELAY * self.vdd)} "
                         f"td={number(window)} {moving}=1 targ v({out}) val={number(DELAY * self.vdd)} "
                         f"td={number(window)} {going}=1")
            for key, share in (("lower", LOWER), ("upper", UPPER)):
                names[key] = self.name(key[0])
                lines.append(f"meas tran {names[key]} when v({out})={number(share * self.vdd)} "
                             f"td={number(window)} {going}=1")
        for key, probe in (("charge", "i(vvdd)"), ("input", f"i(v{pin})")):
            names[key] = self.name(key[0] + "q")
            lines.append(f"meas tran {names[key]} integ {probe} from={number(window)} to={number(end - 1 * PS)}")
            names[key + "_end"] = self.name(key[0] + "e")
            lines.append(f"meas tran {names[key + '_end']} find {probe} at={number(end - 1 * PS)}")
        names["final"] = self.name("x")
        lines.append(f"meas tran {names['final']} find v({out}) at={number(end - 1 * PS)}")
        lines.append("destroy all")
        self.body += lines
        self.runs += 1
        self.planned += end
        return names, end - 1 * PS - window

    def bisection(self, race, related_slew, pin_slew, load, around=None):
        """The least gap from the first event of the race to the second at which the cell
        ends at the race's output, by a bracketed bisection in the control script.

        around names the shell variable that holds the limit at the neighbouring
        grid point, or is None for the first point of the race. Returns the tag
        and the names of the results.
        """
        cell, step = self.cell, settle(load)
        slews = {race.related: related_slew, race.pin: pin_slew}
        first, second = race.order
        base = LEAD + (len(race.path) - 1) * step + GAP_LEAD
        longest = ramp(max(slews.values()))
        since = base + GAP_BRACKET[0] - longest
        half = ramp(slews[second]) / 2
        # Each run ends a settling time after its later event
        shortest = base + longest / 2 + step
        tag = f"g{self.runs}"
        out = node_name(cell.output)
        # The order holds where the output ends at the race's level and, for a
        # level of 0, never reaches mid-rail on the way.
        test = (f"{tag}x > {number((1 - HELD) * self.vdd)}" if race.output
                else f"{tag}m < {number(DELAY * self.vdd)}")

        def attempt(gap, holds, fails):
            body = [f"let {tag}a = {number(base - half)} + {gap}",
                    f"let {tag}b = {number(base + half)} + {gap}",
                    f"let {tag}e = {number(shortest)} + {gap}",
                    f"if {tag}e < {number(shortest)}", f"let {tag}e = {number(shortest)}", "end",
                    f"let {tag}j = {tag}e - {number(1 * PS)}"]
            for pin in cell.pins:
                extra = []
                if pin == first:
                    extra = [(number(base - ramp(slews[first]) / 2), number(base + ramp(slews[first]) / 2))]
                elif pin == second:
                    extra = [(f"$&{tag}a", f"$&{tag}b")]
                body.append(f"alter @v{node_name(pin)}[pwl] = [ {self.pwl(pin, race.path, step, extra)} ]")
            body += [f"alter cload = {number(load)}",
                     f"tran {number(1 * PS)} $&{tag}e {number(since - 0.1 * NS)} {number(LONGEST_STEP)}",
                     f"meas tran {tag}x find v({out}) at=$&{tag}j",
                     f"meas tran {tag}m max v({out}) from={number(since)} to=$&{tag}j",
                     f"if {test}", holds, "else", fails, "end", "destroy all"]
            return body

        self.body += screen.bisection(tag, attempt, GAP_BRACKET, around)
        names = screen.bisection_names(tag)
        self.names += list(names.values())
        self.runs += 1
        self.planned += (2 + screen.bisection_steps(GAP_BRACKET)) * (shortest + GAP_BRACKET[1])
        return tag, names

    def leakage(self, states):
        """An operating point of every state, each in a circuit of its own."""
        # A held state and its opposite are both solutions, and where Newton
        # fails, gmin stepping drops the nodesets and lands on the one that the
        # inputs favour. So the output is held at its level by a source, whose
        # power is counted, and the storage node must then follow by itself.
        cell = self.cell
        output = node_name(cell.output)
        lines, names = [], []
        for at, (node, _) in enumerate(states):
            inputs = dict(zip(cell.pins, node.levels))
            circuit = [f"* {cell.name} state {at} at {self.corner.name}",
                       f".lib {self.models} {self.section_name}",
                       f".temp {number(self.corner.temp)}",
                       f'.include "{self.path}"',
                       f"xdut {' '.join(map(node_name, self.ports))} {cell.name}",
                       f"vvdd vdd 0 {number(self.vdd)}", "vvss vss 0 0",
                       f"vhold {output} 0 {number(self.vdd * node.output)}"]
            circuit += [f"v{node_name(pin)} {node_name(pin)} 0 {number(self.vdd * level)}" for pin, level in inputs.items()]
            circuit += [f".option klu gmin={number(OP_GMIN)}", ".end"]
            self.circuits[f"state{at}.cir"] = circuit

            terms = [f"{number(self.vdd)} * i(vvdd)", f"{number(self.vdd * node.output)} * i(vhold)"]
            terms += [f"{number(self.vdd)} * i(v{node_name(pin)})" for pin, level in inputs.items() if level]
            power, held, storage = f"p{at}", f"h{at}", f"z{at}"
            lines += [f"source state{at}.cir", "op",
                      f"let {power} = -({' + '.join(terms)})", f"echo \"{power} = $&{power}\"",
                      f"let {held} = abs(i(vhold))", f"echo \"{held} = $&{held}\""]
            if cell.hysteresis:
                lines += [f"let {storage} = v(xdut.{liberty.STORAGE_NODE.lower()})", f"echo \"{storage} = $&{storage}\""]
            names.append((power, held, storage if cell.hysteresis else None))
        self.body += lines
        self.names += [name for group in names for name in group if name]
        return names
