# ============================================================================
# hold.py  Exhaustive hold bench of the logic cells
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

MODEL_DIR   = ROOT / "build" / "verilog"
RUN_DIR     = ROOT / "build" / "hold"
SUPPLIES    = ("VDD", "VSS")
SWITCHES    = {"sg13_hv_nmos": "tranif1", "sg13_hv_pmos": "tranif0"}
GAP_NS      = 1       # between the pins that move within one vector
SETTLE_NS   = 10      # from the last pin move to the judgement
MOST_SHOWN  = 50      # failure lines printed, all of them counted
# Icarus runs each bench to its last step, so this only catches a hung tool.
GUARD_S     = 600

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


def read_netlist(cell, path):
    cell = thmn.lookup(cell)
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
            if len(words) < 2 or words[1].lower() != cell.name.lower():
                refuse(f"the subcircuit is not {cell.name}")
            ports = words[2:]
            continue
        if ports is None:
            refuse(f"line before .subckt {cell.name}")
        if head == ".ends":
            if len(words) > 2 or len(words) == 2 and words[1].lower() != cell.name.lower():
                refuse(f".ends of another subcircuit than {cell.name}")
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
        raise HoldError(f"{where}: no .subckt {cell.name}")
    if not ended:
        raise HoldError(f"{where}: no .ends after .subckt {cell.name}")
    if not devices:
        raise HoldError(f"{where}: {cell.name} has no transistors")
    wanted = cell.pins + (cell.output,) + SUPPLIES
    if sorted(port.lower() for port in ports) != sorted(port.lower() for port in wanted):
        raise HoldError(f"{where}: ports {' '.join(ports)} of {cell.name} are not {' '.join(wanted)}")
    return connect(cell, path, nets, devices, wanted)


def connect(cell, path, nets, devices, wanted):
    # One Verilog net for each group of joined nets, named after its port or
    # the storage node. Other nets keep their own names as escaped identifiers.
    where, names, owners = shown(path), {}, {}
    for port in wanted:
        root = nets.root(port)
        if root in owners:
            raise HoldError(f"{where}: ports {owners[root]} and {port} of {cell.name} are joined")
        owners[root] = port
        names[root] = port

    storage = None
    if cell.hysteresis:
        key = liberty.STORAGE_NODE.lower()
        touched = {nets.root(net) for _, _, ends, gate in devices for net in (*ends, gate)}
        if key not in nets.parent or nets.root(key) not in touched:
            raise HoldError(f"{where}: no storage node {liberty.STORAGE_NODE} in {cell.name}")
        root = nets.root(key)
        if root in owners:
            raise HoldError(f"{where}: the storage node {liberty.STORAGE_NODE} of {cell.name} "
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


def observed(label, text, count, probes):
    """The probed levels of every step, from the bench's own lines."""
    pattern = re.compile(r"step (\d+)" + r" ([01xz])" * probes)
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
        raise HoldError(f"{label}: the bench printed {len(found)} of {count} steps")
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


def run(cell, netlist_path, model_path, folder):
    cell = thmn.lookup(cell)
    netlist = read_netlist(cell, netlist_path)
    model_path = Path(model_path)
    if not model_path.is_file():
        raise HoldError(f"{shown(model_path)}: there is no Verilog model of {cell.name}")
    steps = sequence(cell)
    folder = Path(folder).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as err:
        raise HoldError(f"{folder}: cannot make the run folder ({err.strerror})") from err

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
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wudrel.hold",
                                     description="Run a logic cell through every reachable state and next vector.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--verilog", type=Path, help="Verilog model (default: build/verilog/CELL.v)")
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/hold/CELL)")
    args = parser.parse_args(argv)

    try:
        cell = thmn.lookup(args.cell)
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise HoldError("no netlist: SIGNOFF_NETLIST is not set and --netlist is not given")
        folder = args.dir or os.environ.get("SIGNOFF_DIR") or RUN_DIR / cell.name
        result = run(cell, netlist, args.verilog or MODEL_DIR / f"{cell.name}.v", folder)
    except (HoldError, thmn.ThmnError) as err:
        print(f"wudrel.hold: {err}", file=sys.stderr)
        return 1

    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
