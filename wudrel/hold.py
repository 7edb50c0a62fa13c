# ============================================================================
# hold.py  Exhaustive hold bench of the logic and tie cells
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import deque
from dataclasses import dataclass
from itertools import permutations, product
from pathlib import Path

from wudrel import liberty, thmn
from wudrel.thmn import Node, following
from wudrel.rules import ROOT, shown

MODEL_DIR    = ROOT / "build" / "verilog"
RUN_DIR      = ROOT / "build" / "hold"
SUPPLIES     = ("VDD", "VSS")
SWITCHES     = {"sg13_hv_nmos": "tranif1", "sg13_hv_pmos": "tranif0"}
GAP_NS       = 1       # between the pins that move within one vector
SETTLE_NS    = 10      # from the last pin move to the judgement
MOST_SHOWN   = 50      # failure lines printed, all of them counted
# Icarus runs each bench to its last step, so this only catches a hung tool.
GUARD_S      = 600

# tie cells
POWER_NS     = 50      # from each move of VDD to the next event
MOST_CHARGED = 12      # charged nets, each doubling the patterns
CHARGE       = "charge"
POWERED      = "powered"
STRENGTH     = r"[A-Za-z0-9]{3}"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?", re.I)
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+")


class HoldError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sequence from the THmn definition
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Step:
    levels: tuple
    order: tuple        # pins in the order they move
    before: Node | None
    expected: int
    covers: bool        # first application of the pair (before, levels)


def power_up(cell):
    cell = thmn.lookup(cell)
    setting = thmn.setting_nodes(cell)
    if not setting:
        raise HoldError(f"{cell.name}: no input vector sets the output from an unknown state")
    return setting[0]


def states(cell):
    """Every (input levels, output) that some sequence from power-up reaches, in the order found."""
    cell = thmn.lookup(cell)
    start = power_up(cell)
    found, queue = {start: None}, deque([start])
    while queue:
        node = queue.popleft()
        for levels in product((0, 1), repeat=len(cell.pins)):
            after = following(cell, node, levels)
            if after not in found:
                found[after] = None
                queue.append(after)
    return list(found)


def expected(cell, vectors):
    """Outputs of the definition for a sequence that starts at power-up."""
    cell = thmn.lookup(cell)
    start = power_up(cell)
    if not vectors or tuple(vectors[0]) != start.levels:
        raise HoldError(f"{cell.name}: a sequence must start with the power-up vector {start.levels}")
    node, outputs = start, [start.output]
    for levels in vectors[1:]:
        node = following(cell, node, tuple(levels))
        outputs.append(node.output)
    return outputs


def order(cell, node, levels):
    # Pins that move together race in the simulator as they would on silicon,
    # so they move one at a time, in the first order whose outcome is that of
    # the whole vector applied at once.
    target = following(cell, node, levels).output
    moved = [index for index, (old, new) in enumerate(zip(node.levels, levels)) if old != new]
    for sequence in permutations(moved):
        present, output = list(node.levels), node.output
        for index in sequence:
            present[index] = levels[index]
            output = thmn.next_state(cell, output, dict(zip(cell.pins, present)))
        if output == target:
            return tuple(cell.pins[index] for index in sequence)
    raise HoldError(f"{cell.name}: no order of the moving pins reaches {levels} from {node}")


def nearest(cell, start, remaining):
    """The shortest run of vectors from start that ends with a pair not applied yet."""
    vectors = list(product((0, 1), repeat=len(cell.pins)))
    paths, queue = {start: []}, deque([start])
    while queue:
        node = queue.popleft()
        for levels in vectors:
            if (node, levels) in remaining:
                return paths[node] + [levels]
        for levels in vectors:
            after = following(cell, node, levels)
            if after not in paths:
                paths[after] = paths[node] + [levels]
                queue.append(after)
    raise HoldError(f"{cell.name}: {len(remaining)} pairs cannot be reached from {start}")


def sequence(cell):
    """Every judged step: the power-up vector, then each pair of reachable state and next vector."""
    cell = thmn.lookup(cell)
    start = power_up(cell)
    steps = [Step(start.levels, cell.pins, None, start.output, False)]
    vectors = list(product((0, 1), repeat=len(cell.pins)))
    remaining = {(node, levels) for node in states(cell) for levels in vectors}

    node = start
    while remaining:
        for levels in nearest(cell, node, remaining):
            after = following(cell, node, levels)
            covers = (node, levels) in remaining
            remaining.discard((node, levels))
            steps.append(Step(levels, order(cell, node, levels), node, after.output, covers))
            node = after
    return steps


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Switch:
    name: str
    kind: str           # tranif1 or tranif0
    ends: tuple         # drain and source, in the order written
    gate: str


@dataclass
class Netlist:
    path: Path
    switches: list
    names: dict         # {net in lower case: Verilog identifier}
    storage: str | None


class Nets:
    def __init__(self):
        self.parent, self.spelling = {}, {}

    def add(self, name):
        key = name.lower()
        self.parent.setdefault(key, key)
        self.spelling.setdefault(key, name)
        return key

    def root(self, name):
        key = self.add(name)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def subcircuit(name, path, wanted):
    """Nets and transistors of the subcircuit name, whose ports must be wanted."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise HoldError(f"{shown(path)}: cannot read the netlist ({err.strerror})") from err
    except UnicodeDecodeError:
        raise HoldError(f"{shown(path)}: the netlist is not text") from None

    nets, devices, ports = Nets(), [], None
    where, ended = shown(path), False

    def refuse(reason):
        raise HoldError(f"{where}:{number}: {reason}: '{line.strip()}'")

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ended:
            refuse("line after .ends")
        head = words[0].lower()

        # subcircuit
        if head == ".subckt":
            if ports is not None:
                refuse("second .subckt")
            if len(words) < 2 or words[1].lower() != name.lower():
                refuse(f"the subcircuit is not {name}")
            ports = words[2:]
            continue
        if ports is None:
            refuse(f"line before .subckt {name}")
        if head == ".ends":
            if len(words) > 2 or len(words) == 2 and words[1].lower() != name.lower():
                refuse(f".ends of another subcircuit than {name}")
            ended = True
            continue

        # transistors
        if head.startswith("x"):
            fixed = [word for word in words if "=" not in word]
            if len(fixed) != 6 or any(not PARAMETER.fullmatch(word) for word in words[6:]):
                refuse("unreadable device (wanted name, drain, gate, source, body, model, parameters)")
            drain, gate, source, _, model = words[1:6]
            if model.lower() not in SWITCHES:
                refuse(f"unknown device model {model}")
            devices.append((words[0], SWITCHES[model.lower()], (drain, source), gate))
            for net in (drain, gate, source):
                nets.add(net)
            continue

        # wiring capacitance
        if re.fullmatch(r"cw\d+", head):
            if len(words) != 4 or not NUMBER.fullmatch(words[3]):
                refuse("unreadable wiring capacitor")
            continue

        # ties, labels and floating metal
        if re.fullmatch(r"r(tie|label)\d+", head):
            value = "1m" if head.startswith("rtie") else "1"
            if len(words) != 4 or words[3].lower() != value:
                refuse(f"unreadable {words[0]} (wanted two nets and {value})")
            nets.join(words[1], words[2])
            continue
        if re.fullmatch(r"rfloat\d+", head):
            if len(words) != 4 or words[2] != "0" or words[3].lower() != "1e15":
                refuse(f"unreadable {words[0]} (wanted a node, 0 and 1e15)")
            continue
        refuse("line of no kind that the extraction writes")

    if ports is None:
        raise HoldError(f"{where}: no .subckt {name}")
    if not ended:
        raise HoldError(f"{where}: no .ends after .subckt {name}")
    if not devices:
        raise HoldError(f"{where}: {name} has no transistors")
    if sorted(port.lower() for port in ports) != sorted(port.lower() for port in wanted):
        raise HoldError(f"{where}: ports {' '.join(ports)} of {name} are not {' '.join(wanted)}")
    return nets, devices


def read_netlist(cell, path):
    cell = thmn.lookup(cell)
    wanted = cell.pins + (cell.output,) + SUPPLIES
    nets, devices = subcircuit(cell.name, path, wanted)
    return connect(cell.name, path, nets, devices, wanted, cell.hysteresis)


def connect(name, path, nets, devices, wanted, hysteresis):
    # One Verilog net for each group of joined nets, named after its port or
    # the storage node. Other nets keep their own names as escaped identifiers.
    where, names, owners = shown(path), {}, {}
    for port in wanted:
        root = nets.root(port)
        if root in owners:
            raise HoldError(f"{where}: ports {owners[root]} and {port} of {name} are joined")
        owners[root] = port
        names[root] = port

    storage = None
    if hysteresis:
        key = liberty.STORAGE_NODE.lower()
        touched = {nets.root(net) for _, _, ends, gate in devices for net in (*ends, gate)}
        if key not in nets.parent or nets.root(key) not in touched:
            raise HoldError(f"{where}: no storage node {liberty.STORAGE_NODE} in {name}")
        root = nets.root(key)
        if root in owners:
            raise HoldError(f"{where}: the storage node {liberty.STORAGE_NODE} of {name} "
                            f"is joined to port {owners[root]}")
        names[root] = storage = liberty.STORAGE_NODE

    for key in nets.parent:
        root = nets.root(key)
        names.setdefault(root, f"\\{nets.spelling[root]} ")
    switches = [Switch(name, kind, tuple(names[nets.root(net)] for net in ends), names[nets.root(gate)])
                for name, kind, ends, gate in devices]
    return Netlist(path, switches, {key: names[nets.root(key)] for key in nets.parent}, storage)


def switch_module(cell, netlist):
    # Magic writes drain and source in no fixed order, so every transistor is
    # a bidirectional switch between them. A port on a channel is declared
    # inout, which Icarus would otherwise do with a warning.
    ports = cell.pins + (cell.output,)
    channels = {end for switch in netlist.switches for end in switch.ends}
    inner = sorted({name for name in netlist.names.values() if name not in ports + SUPPLIES})
    lines = ["`timescale 1ns/1ps", "", f"module {cell.name} ({', '.join(ports)});"]
    for port in ports:
        direction = "inout" if port in channels else "output" if port == cell.output else "input"
        lines.append(f"\t{direction} {port};")
    lines += ["\tsupply1 VDD;", "\tsupply0 VSS;"]
    lines += [f"\twire {name};" for name in inner]
    lines.append("")
    lines += [f"\t{switch.kind} \\{switch.name} ({switch.ends[0]}, {switch.ends[1]}, {switch.gate});"
              for switch in netlist.switches]
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------
def bench_text(cell, steps, probes):
    pins = cell.pins
    ports = ", ".join(f".{pin}({pin})" for pin in pins + (cell.output,))
    formats = " ".join("%b" for _ in probes)
    lines = [
        "`timescale 1ns/1ps",
        "",
        "module hold_bench;",
        f"\treg {', '.join(pins)};",
        f"\twire {cell.output};",
        f"\t{cell.name} dut ({ports});",
        "",
        "\tinitial begin",
    ]
    for number, step in enumerate(steps, 1):
        if step.before is None:
            # power-up, every pin at once
            lines.append("\t\t" + " ".join(f"{pin} = {level};" for pin, level in zip(pins, step.levels)))
        else:
            for at, pin in enumerate(step.order):
                delay = f"#{GAP_NS} " if at else ""
                lines.append(f"\t\t{delay}{pin} = {step.levels[pins.index(pin)]};")
        lines.append(f'\t\t#{SETTLE_NS} $display("step %0d {formats}", {number}, {", ".join(probes)});')
    lines += [
        f'\t\t$display("end %0d", {len(steps)});',
        "\t\t$finish(0);",
        "\tend",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def put(path, text):
    try:
        path.write_text(text)
    except OSError as err:
        raise HoldError(f"{path}: cannot write ({err.strerror})") from err
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise HoldError(f"{name} is not installed")
    return path


def icarus(folder, label, sources, flags=()):
    image = folder / f"{label}.vvp"
    commands = (
        [tool("iverilog"), "-g2012", *flags, "-o", str(image), *map(str, sources)],
        [tool("vvp"), "-n", str(image)],
    )
    for command in commands:
        program = Path(command[0]).name
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=GUARD_S)
        except subprocess.TimeoutExpired:
            raise HoldError(f"{label}: {program} did not finish within {GUARD_S} s") from None
        put(folder / f"{label}.{program}.log", result.stdout + result.stderr)
        if result.returncode != 0:
            reason = next((line for line in result.stderr.splitlines() if line.strip()), "no message")
            raise HoldError(f"{label}: {program} failed (exit {result.returncode}): {reason}")
    return result.stdout


def observed(label, text, count, probes, word="step", level=r"[01xz]"):
    """The probed levels of every step, from the bench's own lines."""
    pattern = re.compile(word + r" (\d+)" + f" ({level})" * probes)
    found = []
    lines = text.splitlines()
    for line in lines[:-1] if lines else []:
        match = pattern.fullmatch(line)
        if not match or int(match[1]) != len(found) + 1:
            raise HoldError(f"{label}: unexpected line from the bench: '{line}'")
        found.append(match.groups()[1:])
    if not lines or lines[-1] != f"end {count}":
        raise HoldError(f"{label}: the bench did not print its summary 'end {count}'")
    if len(found) != count:
        raise HoldError(f"{label}: the bench printed {len(found)} of {count} {word}s")
    return found


def judge(cell, label, steps, levels, storage):
    failures = []
    for number, (step, seen) in enumerate(zip(steps, levels), 1):
        wanted = (str(step.expected),) + ((str(1 - step.expected),) if storage else ())
        if tuple(seen) != wanted:
            names = (cell.output,) + ((storage,) if storage else ())
            applied = " ".join(f"{pin}={level}" for pin, level in zip(cell.pins, step.levels))
            wanted_text = " ".join(f"{name}={value}" for name, value in zip(names, wanted))
            seen_text = " ".join(f"{name}={value}" for name, value in zip(names, seen))
            failures.append(f"{label} step {number} {applied} expected {wanted_text} got {seen_text}")
    return failures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@dataclass
class Result:
    vectors: int
    model: list
    switch: list

    @property
    def failures(self):
        return len(self.model) + len(self.switch)


def run_folder(folder):
    folder = Path(folder).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as err:
        raise HoldError(f"{folder}: cannot make the run folder ({err.strerror})") from err
    return folder


def run(cell, netlist_path, model_path, folder):
    cell = thmn.lookup(cell)
    netlist = read_netlist(cell, netlist_path)
    model_path = Path(model_path)
    if not model_path.is_file():
        raise HoldError(f"{shown(model_path)}: there is no Verilog model of {cell.name}")
    steps = sequence(cell)
    folder = run_folder(folder)

    # Verilog model
    bench = put(folder / "model_bench.v", bench_text(cell, steps, (cell.output,)))
    text = icarus(folder, "model", [bench, model_path.resolve()], ["-gspecify"])
    model = judge(cell, "model", steps, observed("model", text, len(steps), 1), None)

    # switch-level netlist
    probes = (cell.output,) + ((f"dut.{netlist.storage}",) if netlist.storage else ())
    switches = put(folder / "switch_cell.v", switch_module(cell, netlist))
    bench = put(folder / "switch_bench.v", bench_text(cell, steps, probes))
    text = icarus(folder, "switch", [bench, switches])
    switch = judge(cell, "switch", steps, observed("switch", text, len(steps), len(probes)), netlist.storage)
    return Result(len(steps), model, switch)


def report(result):
    lines = [f"fail: {line}" for line in (result.model + result.switch)[:MOST_SHOWN]]
    return lines + [
        f"vectors = {result.vectors}",
        f"model_failures = {len(result.model)}",
        f"switch_failures = {len(result.switch)}",
        f"failures = {result.failures}",
    ]


# ----------------------------------------------------------------------------
# Tie cells, judged by power-up
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Tie:
    name: str
    levels: tuple       # (output, level held) of each output

    @property
    def outputs(self):
        return tuple(port for port, _ in self.levels)


def tie_cell(name):
    if isinstance(name, Tie):
        return name
    if name not in thmn.TIES:
        raise HoldError(f"unknown tie cell '{name}' (tie cells: {', '.join(sorted(thmn.TIES))})")
    return Tie(name, thmn.TIES[name])


def read_tie(tie, path):
    tie = tie_cell(tie)
    wanted = tie.outputs + SUPPLIES
    nets, devices = subcircuit(tie.name, path, wanted)
    return connect(tie.name, path, nets, devices, wanted, False)


def charged(tie, netlist):
    """Nets that hold a charge at power-up: the outputs, then the inner nets in name order."""
    tie = tie_cell(tie)
    touched = {net for switch in netlist.switches for net in (*switch.ends, switch.gate)}
    inner = sorted(touched - set(tie.outputs) - set(SUPPLIES))
    for net in inner:
        if plain(net).lower() in (CHARGE, POWERED):
            raise HoldError(f"{shown(netlist.path)}: the net {plain(net)} of {tie.name} "
                            f"has the name of a port of the bench")
    nets = list(tie.outputs) + inner
    if len(nets) > MOST_CHARGED:
        raise HoldError(f"{shown(netlist.path)}: {tie.name} has {len(nets)} nets besides the supplies, "
                        f"more than the {MOST_CHARGED} whose power-up patterns the bench runs")
    return nets


def plain(net):
    return net[1:].rstrip() if net.startswith("\\") else net


def tie_module(tie, netlist):
    # VDD is an input driven by the bench. It stays an input on a channel
    # because Icarus refuses a reg on an inout. The weak driver on each net
    # stands for its charge, so only a strong drive can overcome it.
    #
    # Every switch has a unit delay because Icarus loops at zero delay on a
    # self-starting pair. Every switch is also held open until the bench
    # raises powered with VDD. Otherwise VDD at 0 overwrites part of the
    # pattern before power-up, and a switch still gated by x at the start
    # keeps its nets at x for ever.
    tie = tie_cell(tie)
    nets = charged(tie, netlist)
    channels = {end for switch in netlist.switches for end in switch.ends}
    lines = ["`timescale 1ns/1ps", "",
             f"module {tie.name} ({', '.join(tie.outputs)}, VDD, {POWERED}, {CHARGE});"]
    lines += [f"\t{'inout' if port in channels else 'output'} {port};" for port in tie.outputs]
    lines += ["\tinput VDD;", f"\tinput {POWERED};", f"\tinput [{len(nets) - 1}:0] {CHARGE};",
              "\tsupply0 VSS;"]
    lines += [f"\twire {net};" for net in nets if net not in tie.outputs]
    lines.append("")
    lines += [f"\tassign (weak0, weak1) {net} = {CHARGE}[{len(nets) - 1 - at}];"
              for at, net in enumerate(nets)]
    lines.append("")
    for switch in netlist.switches:
        gate = f"{switch.gate} & {POWERED}" if switch.kind == "tranif1" else f"{switch.gate} | !{POWERED}"
        lines.append(f"\t{switch.kind} #1 \\{switch.name} ({switch.ends[0]}, {switch.ends[1]}, {gate});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def tie_bench_text(tie, width=None):
    """Power-up bench: every pattern of charge over width nets, or the model alone without width."""
    # The outputs are printed twice, one switch delay apart, so that a pair
    # left oscillating cannot pass on the phase at which it is read.
    tie = tie_cell(tie)
    outputs = ", ".join(tie.outputs)
    formats = " ".join("%v" for _ in tie.outputs)
    lines = ["`timescale 1ns/1ps", "", "module hold_bench;", f"\twire {outputs};"]
    if width is None:
        count = 1
        lines += [
            f"\t{tie.name} dut ({', '.join(f'.{port}({port})' for port in tie.outputs)});",
            "",
            "\tinitial begin",
            f'\t\t#{POWER_NS} $write("pattern 1 {formats}", {outputs});',
            f'\t\t#1 $display(" {formats}", {outputs});',
        ]
    else:
        count = 2 ** width
        ports = ", ".join(f".{port}({port})" for port in tie.outputs + ("VDD", POWERED, CHARGE))
        lines += [
            f"\treg VDD, {POWERED};",
            f"\treg [{width - 1}:0] {CHARGE};",
            "\tinteger pattern;",
            f"\t{tie.name} dut ({ports});",
            "",
            "\tinitial begin",
            f"\t\tfor (pattern = 0; pattern < {count}; pattern = pattern + 1) begin",
            f"\t\t\tVDD = 0; {POWERED} = 0;",
            f"\t\t\t{CHARGE} = pattern;",
            f"\t\t\t#{POWER_NS} VDD = 1; {POWERED} = 1;",
            f'\t\t\t#{POWER_NS} $write("pattern %0d {formats}", pattern + 1, {outputs});',
            f'\t\t\t#1 $display(" {formats}", {outputs});',
            "\t\tend",
        ]
    lines += [f'\t\t$display("end {count}");', "\t\t$finish(0);", "\tend", "", "endmodule", ""]
    return "\n".join(lines)


def judge_tie(tie, label, patterns, levels):
    # A weak level is charge left over, not drive, so only St passes.
    wanted = tuple(f"St{level}" for _, level in tie.levels)

    def text(values):
        return " ".join(f"{port}={value}" for port, value in zip(tie.outputs, values))

    failures = []
    for pattern, seen in zip(patterns, levels):
        first, second = seen[:len(wanted)], seen[len(wanted):]
        if first == second == wanted:
            continue
        got = text(first) if first == second else f"{text(first)}, 1 ns later {text(second)}"
        failures.append(f"{label} {pattern} expected {text(wanted)} got {got}")
    return failures


def run_tie(tie, netlist_path, model_path, folder):
    tie = tie_cell(tie)
    netlist = read_tie(tie, netlist_path)
    model_path = Path(model_path)
    if not model_path.is_file():
        raise HoldError(f"{shown(model_path)}: there is no Verilog model of {tie.name}")
    nets = charged(tie, netlist)
    folder = run_folder(folder)
    probes = 2 * len(tie.outputs)

    # Verilog model
    bench = put(folder / "model_bench.v", tie_bench_text(tie))
    text = icarus(folder, "model", [bench, model_path.resolve()], ["-gspecify"])
    levels = observed("model", text, 1, probes, "pattern", STRENGTH)
    model = judge_tie(tie, "model", ["power-up"], levels)

    # switch-level netlist from every pattern of charge
    patterns = [f"pattern {number} " + " ".join(f"{plain(net)}={level}" for net, level in zip(nets, levels))
                for number, levels in enumerate(product((0, 1), repeat=len(nets)), 1)]
    switches = put(folder / "switch_cell.v", tie_module(tie, netlist))
    bench = put(folder / "switch_bench.v", tie_bench_text(tie, len(nets)))
    text = icarus(folder, "switch", [bench, switches])
    levels = observed("switch", text, len(patterns), probes, "pattern", STRENGTH)
    switch = judge_tie(tie, "switch", patterns, levels)
    return Result(len(patterns) + 1, model, switch)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wudrel.hold",
                                     description="Run a logic cell through every reachable state and next vector, "
                                                 "or a tie cell through every charge at power-up.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--verilog", type=Path, help="Verilog model (default: build/verilog/CELL.v)")
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/hold/CELL)")
    args = parser.parse_args(argv)

    try:
        if args.cell in thmn.TIES:
            cell, runner = tie_cell(args.cell), run_tie
        else:
            cell, runner = thmn.lookup(args.cell), run
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise HoldError("no netlist: SIGNOFF_NETLIST is not set and --netlist is not given")
        folder = args.dir or os.environ.get("SIGNOFF_DIR") or RUN_DIR / cell.name
        result = runner(cell, netlist, args.verilog or MODEL_DIR / f"{cell.name}.v", folder)
    except (HoldError, thmn.ThmnError) as err:
        print(f"wudrel.hold: {err}", file=sys.stderr)
        return 1

    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
