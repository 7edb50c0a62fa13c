# ============================================================================
# demo.py  Verilog and CDL of the demonstrator from its description
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from wudrel import thmn
from wudrel.lef import LefError, read_subckt
from wudrel.rules import ROOT, shown

DESCRIPTION = ROOT / "demo" / "ncl_demo.yaml"
CDL_DIR = ROOT / "cdl"
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

TOP_KEYS = {"block", "bits", "rails", "groups", "common_ground", "reset_driver", "spares", "hardened", "original",
            "completion"}
GROUP_KEYS = {"copy", "stages", "supply", "reset"}
SPARE_KEYS = {"group", "tie", "cells"}
PIPELINE_KEYS = {"copies", "group", "nets", "inputs", "outputs", "request", "acknowledge", "parts", "request_to"}
PART_KEYS = {"name", "kind", "cell", "stage", "data", "scope", "drives", "function"}
KINDS = {"register", "filter", "completion", "logic", "output"}


class DemoError(Exception):
    pass


@dataclass
class Group:
    name: str
    copy: str
    stages: tuple
    supply: str
    reset: str

    @property
    def prefix(self):
        return self.name.lower() + "_"

    @property
    def reset_driver(self):
        return self.prefix + "reset_buf"

    @property
    def reset_net(self):
        return self.prefix + "reset_b"


@dataclass
class Instance:
    name: str
    cell: str
    group: str
    pins: dict


@dataclass
class Block:
    name: str
    groups: dict
    ground: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    drivers: dict = field(default_factory=dict)
    spares: list = field(default_factory=list)

    def group_of(self, instance):
        """The supply group whose prefix starts the instance name."""
        found = [group for group in self.groups.values() if instance.startswith(group.prefix)]
        if len(found) != 1:
            raise DemoError(f"instance {instance} starts with {len(found)} group prefixes")
        return found[0]

    @property
    def supplies(self):
        return [group.supply for group in self.groups.values()] + [self.ground]


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------
def _keys(entry, allowed, where):
    if not isinstance(entry, dict):
        raise DemoError(f"{where}: a mapping is expected, not {entry!r}")
    unknown = set(entry) - allowed
    if unknown:
        raise DemoError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    return entry


def _name(value, where):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise DemoError(f"{where}: {value!r} is not a name")
    return value


def _cell(value, where):
    try:
        return thmn.lookup(_name(value, where))
    except thmn.ThmnError as err:
        raise DemoError(f"{where}: {err}") from None


def read_description(path=DESCRIPTION):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as err:
        raise DemoError(f"{path}: cannot read the description ({err.strerror})") from err
    except yaml.YAMLError as err:
        raise DemoError(f"{path}: garbled description: {err}") from err
    _keys(data, TOP_KEYS, str(path))
    missing = TOP_KEYS - set(data)
    if missing:
        raise DemoError(f"{path}: no {', '.join(sorted(missing))}")
    return data


def read_groups(data):
    groups = {}
    for name, entry in _keys(data["groups"], set(data["groups"] or {}), "groups").items():
        where = f"group {name}"
        entry = _keys(entry, GROUP_KEYS, where)
        stages = tuple(entry.get("stages", ()))
        if any(not isinstance(stage, int) or isinstance(stage, bool) for stage in stages):
            raise DemoError(f"{where}: stages {list(stages)} are not whole numbers")
        groups[_name(name, where)] = Group(name, _name(entry.get("copy"), where), stages,
                                           _name(entry.get("supply"), where), _name(entry.get("reset"), where))
    if not groups:
        raise DemoError("no supply group")
    for attribute in ("supply", "reset"):
        values = [getattr(group, attribute) for group in groups.values()]
        if len(set(values)) != len(values):
            raise DemoError(f"two groups share a {attribute} net")
    return groups


def read_reset_driver(data):
    cell = _cell(data["reset_driver"], "reset_driver")
    if len(cell.inputs) != 1 or cell.reset or cell.hysteresis or cell.inverting:
        raise DemoError(f"reset_driver: {cell.name} is not a buffer of one input")
    return cell


def read_spares(data, groups):
    """The spares' group, their tie cell and the spare cells."""
    spares = _keys(data["spares"], SPARE_KEYS, "spares")
    missing = SPARE_KEYS - set(spares)
    if missing:
        raise DemoError(f"spares: no {', '.join(sorted(missing))}")
    if _name(spares["group"], "spares group") not in groups:
        raise DemoError(f"spares: group {spares['group']!r} is not a supply group")
    tie = _name(spares["tie"], "spares tie")
    if tie not in thmn.TIES:
        raise DemoError(f"spares: {tie} is not a tie cell (tie cells: {', '.join(sorted(thmn.TIES))})")
    if sorted(level for _, level in thmn.TIES[tie]) != [0, 1]:
        raise DemoError(f"spares: {tie} does not hold one output at 0 and one at 1")
    if not isinstance(spares["cells"], list) or not spares["cells"]:
        raise DemoError(f"spares: cells is {spares['cells']!r}, not a list of logic cells")
    cells = [_cell(cell, "spares cells").name for cell in spares["cells"]]
    if len(set(cells)) != len(cells):
        raise DemoError("spares: a cell is listed twice")
    return groups[spares["group"]], tie, cells


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
class Builder:
    """Instances of one block, with every net checked to have one driver."""

    def __init__(self, data):
        self.bits = data["bits"]
        if not isinstance(self.bits, int) or isinstance(self.bits, bool) or self.bits < 1:
            raise DemoError(f"bits is {self.bits!r}, not a positive whole number")
        self.rails = [_name(rail, "rails") for rail in data["rails"]]
        if len(self.rails) != 2:
            raise DemoError(f"rails lists {len(self.rails)} names, a dual-rail bit has 2")
        self.completion = _keys(data["completion"], {"bit", "word"}, "completion")
        for scope in ("bit", "word"):
            thmn.lookup(self.completion.get(scope))
        self.block = Block(_name(data["block"], "block"), read_groups(data), _name(data["common_ground"], "common_ground"))
        self.drivers = {}
        self.names = set()

    # nets and instances
    def drive(self, net, where):
        if net in self.drivers:
            raise DemoError(f"net {net} is driven by {self.drivers[net]} and by {where}")
        self.drivers[net] = where

    def add(self, name, cell, group, pins):
        if name in self.names:
            raise DemoError(f"instance {name} is made twice")
        self.names.add(name)
        cell = thmn.lookup(cell)
        if cell.reset and cell.reset not in pins:
            pins[cell.reset] = group.reset_net
        missing = set(cell.pins) - set(pins)
        if missing:
            raise DemoError(f"{name}: no net for {', '.join(sorted(missing))}")
        self.drive(pins[cell.output], name)
        self.block.instances.append(Instance(name, cell.name, group.name, dict(pins)))

    def add_tie(self, name, cell, group, prefix):
        """A tie cell whose outputs drive nets named by prefix and pin. Returns {level: net}."""
        if name in self.names:
            raise DemoError(f"instance {name} is made twice")
        self.names.add(name)
        pins = {pin: f"{prefix}{pin.lower()}" for pin, _ in thmn.TIES[cell]}
        for net in pins.values():
            self.drive(net, name)
        self.block.instances.append(Instance(name, cell, group.name, dict(pins)))
        return {level: pins[pin] for pin, level in thmn.TIES[cell]}

    def port(self, name, direction):
        listed = self.block.inputs if direction == "input" else self.block.outputs
        if name in self.block.inputs or name in self.block.outputs:
            raise DemoError(f"port {name} is listed twice")
        listed.append(name)
        if direction == "input":
            self.drive(name, "its port")

    def rail_names(self, prefix):
        """{(bit, rail index): net} of a dual-rail word."""
        return {(bit, rail): f"{prefix}{name}{bit}" for bit in range(self.bits) for rail, name in enumerate(self.rails)}

    def port_names(self, prefix):
        return {key: f"{prefix}{net}" for key, net in self.rail_names("").items()}

    def net_names(self, prefix):
        return {key: net.lower() for key, net in self.rail_names(prefix).items()}

    # completion
    def completion_cells(self, group, part, word, requests):
        """Bit NORs of a word, joined for a word-level request. Returns the request nets."""
        bits = []
        for bit in range(self.bits):
            net = requests[bit] if part["scope"] == "bit" else f"{word['prefix']}{part['name']}_n{bit}"
            self.add(f"{group.prefix}{part['name']}_n{bit}", self.completion["bit"], group,
                     {"A": word["nets"][bit, 0], "B": word["nets"][bit, 1], "Y": net})
            bits.append(net)
        if part["scope"] == "word":
            join = thmn.lookup(self.completion["word"])
            if join.n != self.bits:
                raise DemoError(f"{part['name']}: {join.name} joins {join.n} bits, the word has {self.bits}")
            self.add(f"{group.prefix}{part['name']}_join", join.name, group,
                     {**dict(zip(join.inputs, bits)), join.output: requests[0]})


def _parts(pipeline, where):
    parts = []
    for number, part in enumerate(pipeline.get("parts") or []):
        part = _keys(part, PART_KEYS, f"{where} part {number + 1}")
        if part.get("kind") not in KINDS:
            raise DemoError(f"{where} part {part.get('name', number + 1)}: kind {part.get('kind')!r} is not one of {', '.join(sorted(KINDS))}")
        _name(part.get("name"), f"{where} part {number + 1}")
        if part["kind"] == "logic" and part.get("function") != "wires":
            raise DemoError(f"{where} {part['name']}: stage logic {part.get('function')!r} is not built; only wires are")
        if part["kind"] == "completion" and part.get("scope") not in ("bit", "word"):
            raise DemoError(f"{where} {part['name']}: completion scope {part.get('scope')!r} is not bit or word")
        parts.append(part)
    names = [part["name"] for part in parts]
    if len(set(names)) != len(names):
        raise DemoError(f"{where}: a part name is used twice")
    return parts


def _pipeline(builder, data, section, copies, group_of, net_prefix):
    """Instances of one pipeline in every copy. group_of(copy, part) gives the part's supply group."""
    pipeline = _keys(data[section], PIPELINE_KEYS, section)
    parts = _parts(pipeline, section)
    by_name = {part["name"]: part for part in parts}
    suffix = (lambda copy: f"_{copy.upper()}") if len(copies) > 1 else (lambda copy: "")
    ports = {key: _name(pipeline.get(key), f"{section} {key}") for key in ("inputs", "outputs", "request", "acknowledge")}
    request_to = pipeline.get("request_to")
    if request_to not in by_name or by_name[request_to]["kind"] != "register":
        raise DemoError(f"{section}: request_to {request_to!r} is not a register")

    # nets of every part's rails, the ports where they leave the block
    output_of = {part["data"] for part in parts if part["kind"] == "output"}
    words = {}
    for copy in copies:
        words[copy, "input"] = builder.port_names(f"{ports['inputs']}{suffix(copy)}_")
        for part in parts:
            if part["kind"] in ("register", "filter"):
                if part["name"] in output_of:
                    words[copy, part["name"]] = builder.port_names(f"{ports['outputs']}{suffix(copy)}_")
                else:
                    words[copy, part["name"]] = builder.net_names(f"{net_prefix(copy)}_{part['name']}_")
            elif part["kind"] == "logic":
                words[copy, part["name"]] = None

    # requests: the net that each register's Ki comes from, per copy and bit
    requests = {}
    for copy in copies:
        requests[copy, request_to] = [f"{ports['request']}{suffix(copy)}"] * builder.bits
    for part in parts:
        if part["kind"] != "completion":
            continue
        target = part.get("drives")
        if target != "acknowledge" and (target not in by_name or by_name[target]["kind"] != "register"):
            raise DemoError(f"{section} {part['name']}: drives {target!r}, which is no register")
        for copy in copies:
            if target == "acknowledge":
                nets = [f"{ports['acknowledge']}{suffix(copy)}"] * builder.bits
            elif part["scope"] == "word":
                nets = [f"{net_prefix(copy)}_{part['name']}_ko"] * builder.bits
            else:
                nets = [f"{net_prefix(copy)}_{part['name']}_ko{bit}" for bit in range(builder.bits)]
            key = (copy, target)
            if key in requests:
                raise DemoError(f"{section}: two completions drive {target} of copy {copy}")
            requests[key] = nets
    for copy in copies:
        for port in sorted({f"{ports['request']}{suffix(copy)}", f"{ports['acknowledge']}{suffix(copy)}"}):
            builder.port(port, "input" if port.startswith(ports["request"]) else "output")
        for net in words[copy, "input"].values():
            builder.port(net, "input")

    # parts in pipeline order
    for part in parts:
        source = part.get("data")
        for copy in copies:
            group = group_of(copy, part)
            if words.get((copy, source)) is None:
                raise DemoError(f"{section} {part['name']}: data {source!r} is no earlier part")
            word = words[copy, source]
            if part["kind"] == "logic":
                words[copy, part["name"]] = word
            elif part["kind"] == "output":
                continue
            elif part["kind"] == "register":
                cell = thmn.lookup(part["cell"])
                if (copy, part["name"]) not in requests:
                    raise DemoError(f"{section} {part['name']}: no completion drives its request")
                request = {other: requests[other, part["name"]] for other in copies}
                for (bit, rail), net in words[copy, part["name"]].items():
                    inputs = [word[bit, rail]] + [request[other][bit] for other in copies]
                    if len(inputs) != len(cell.inputs):
                        raise DemoError(f"{section} {part['name']}: {cell.name} has {len(cell.inputs)} inputs, "
                                        f"the register needs {len(inputs)}")
                    builder.add(f"{group.prefix}{part['name']}_{builder.rails[rail].lower()}{bit}", cell.name, group,
                                {**dict(zip(cell.inputs, inputs)), cell.output: net})
            elif part["kind"] == "filter":
                cell = thmn.lookup(part["cell"])
                if len(cell.inputs) != len(copies):
                    raise DemoError(f"{section} {part['name']}: {cell.name} has {len(cell.inputs)} inputs for {len(copies)} copies")
                for (bit, rail), net in words[copy, part["name"]].items():
                    inputs = [words[other, source][bit, rail] for other in copies]
                    builder.add(f"{group.prefix}{part['name']}_{builder.rails[rail].lower()}{bit}", cell.name, group,
                                {**dict(zip(cell.inputs, inputs)), cell.output: net})
            elif part["kind"] == "completion":
                target = part["drives"]
                nets = requests[copy, target] if target != "acknowledge" else \
                    [f"{ports['acknowledge']}{suffix(copy)}"] * builder.bits
                builder.completion_cells(group, part, {"nets": word, "prefix": f"{net_prefix(copy)}_"}, nets)

    for copy in copies:
        for part in parts:
            if part["kind"] == "output":
                for net in words[copy, part["data"]].values():
                    builder.port(net, "output")


def _reset_drivers(builder, cell):
    """In every group a buffer from the reset port to the group's RESET_B net."""
    for group in builder.block.groups.values():
        builder.add(group.reset_driver, cell.name, group,
                    {cell.inputs[0]: group.reset, cell.output: group.reset_net})
        builder.block.drivers[group.name] = group.reset_driver


def _spares(builder, group, tie, cells):
    """One of each listed cell, data inputs at NULL and RESET_B released by the tie."""
    held = builder.add_tie(f"{group.prefix}spare_tie", tie, group, "spare_")
    for name in cells:
        cell = thmn.lookup(name)
        short = name.removeprefix("wd_")
        pins = {pin: held[0] for pin in cell.inputs}
        if cell.reset:
            pins[cell.reset] = held[1]
        pins[cell.output] = f"spare_{short}_{cell.output.lower()}"
        builder.add(f"{group.prefix}spare_{short}", cell.name, group, pins)
        builder.block.spares.append(f"{group.prefix}spare_{short}")


def build(data):
    """The block of a description: groups, ports and instances."""
    builder = Builder(data)
    groups = builder.block.groups

    # hardened copies: a part of stage s lies in the copy's group holding s
    copies = data["hardened"].get("copies") if isinstance(data["hardened"], dict) else None
    if not copies or len(copies) != 2:
        raise DemoError("hardened: copies must name two copies")

    def hardened_group(copy, part):
        if part["kind"] == "output":
            return None
        found = [group for group in groups.values() if group.copy == copy and part.get("stage") in group.stages]
        if len(found) != 1:
            raise DemoError(f"hardened {part['name']}: stage {part.get('stage')!r} of copy {copy} lies in {len(found)} groups")
        return found[0]

    _pipeline(builder, data, "hardened", copies, hardened_group, lambda copy: copy)

    original = data["original"]
    group_name = original.get("group") if isinstance(original, dict) else None
    if group_name not in groups:
        raise DemoError(f"original: group {group_name!r} is not a supply group")
    _pipeline(builder, data, "original", ["o"], lambda copy, part: groups[group_name], lambda copy: "o")

    _reset_drivers(builder, read_reset_driver(data))
    _spares(builder, *read_spares(data, groups))

    # every net read is driven, and every instance lies in its prefix's group
    block = builder.block
    for instance in block.instances:
        if block.group_of(instance.name).name != instance.group:
            raise DemoError(f"{instance.name} lies in {instance.group} but carries another group's prefix")
        for pin, net in instance.pins.items():
            if net not in builder.drivers and net not in (group.reset for group in groups.values()):
                raise DemoError(f"{instance.name}/{pin}: net {net} has no driver")
    for group in groups.values():
        builder.port(group.reset, "input")
    order = list(groups)
    block.instances.sort(key=lambda instance: order.index(instance.group))
    return block


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------
def _generated(comment, source):
    return [f"{comment} Generated by wudrel/demo.py from {shown(source)}.",
            f"{comment} Do not edit, because the next build overwrites this file."]


def verilog_text(block, source=DESCRIPTION):
    ports = block.inputs + block.outputs
    internal = sorted({net for instance in block.instances for net in instance.pins.values()} - set(ports))
    lines = ["// " + "=" * 76,
             f"// {block.name}.v  Structural netlist of the demonstrator block",
             "// " + "=" * 76,
             *_generated("//", source), "",
             f"module {block.name} (",
             ",\n".join(f"\t{port}" for port in ports),
             ");",
             *(f"\tinput  {port};" for port in block.inputs),
             *(f"\toutput {port};" for port in block.outputs), "",
             *(f"\twire   {net};" for net in internal)]
    group = None
    for instance in block.instances:
        if instance.group != group:
            group = instance.group
            lines += ["", f"\t// {group}"]
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"\t{instance.cell} {instance.name} ({pins});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def cdl_text(block, cdl_dir=CDL_DIR, source=DESCRIPTION):
    ports = block.inputs + block.outputs + block.supplies
    order = {}
    for cell in sorted({instance.cell for instance in block.instances}):
        try:
            order[cell] = read_subckt(Path(cdl_dir) / f"{cell}.cdl", cell)
        except LefError as err:
            raise DemoError(str(err)) from err
    pininfo = [f"{port}:I" for port in block.inputs] + [f"{port}:O" for port in block.outputs] + \
              [f"{port}:B" for port in block.supplies]
    lines = ["* " + "=" * 76,
             f"* {block.name}.cdl  Schematic of the demonstrator block, LVS reference",
             "* " + "=" * 76,
             *_generated("*", source),
             f".SUBCKT {block.name} " + " ".join(ports)]
    lines += ["*.PININFO " + " ".join(pininfo[k:k + 8]) for k in range(0, len(pininfo), 8)]
    group = None
    for instance in block.instances:
        if instance.group != group:
            group = instance.group
            lines += ["", f"* {group}"]
        supply = block.groups[instance.group].supply
        nets = {**instance.pins, "VDD": supply, "VSS": block.ground}
        missing = [port for port in order[instance.cell] if port not in nets]
        if missing:
            raise DemoError(f"{instance.name}: no net for {instance.cell} port {', '.join(missing)}")
        lines.append(f"X{instance.name} " + " ".join(nets[port] for port in order[instance.cell]) + f" {instance.cell}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def groups_tcl(block, source=DESCRIPTION):
    """The supply groups for demo/flow.tcl, top of the floorplan first."""
    rows = [f"    {name:<8} {group.prefix:<9} {group.supply}" for name, group in block.groups.items()]
    return "\n".join(["# " + "=" * 76,
                      f"# {block.name}.groups.tcl  Supply groups of the demonstrator, top first",
                      "# " + "=" * 76,
                      *_generated("#", source), "",
                      "set groups {", *rows, "}",
                      f"set ground {block.ground}", ""])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the demonstrator's Verilog and CDL from its description")
    parser.add_argument("description", nargs="?", default=str(DESCRIPTION))
    parser.add_argument("--out-dir", default="build/demo")
    parser.add_argument("--cdl-dir", default=str(CDL_DIR))
    arguments = parser.parse_args(argv)
    try:
        block = build(read_description(arguments.description))
        verilog = verilog_text(block, arguments.description)
        cdl = cdl_text(block, arguments.cdl_dir, arguments.description)
        groups = groups_tcl(block, arguments.description)
    except (DemoError, thmn.ThmnError) as err:
        print(f"demo: {err}", file=sys.stderr)
        return 1
    out = Path(arguments.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{block.name}.v").write_text(verilog)
    (out / f"{block.name}.cdl").write_text(cdl)
    (out / f"{block.name}.groups.tcl").write_text(groups)
    counts = {}
    for instance in block.instances:
        counts.setdefault(instance.group, 0)
        counts[instance.group] += 1
    print(f"demo: {block.name}, {len(block.instances)} instances "
          f"({', '.join(f'{group} {count}' for group, count in counts.items())}), "
          f"{len(block.inputs)} inputs, {len(block.outputs)} outputs, in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
