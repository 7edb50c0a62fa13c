# ============================================================================
# test_verilog.py  Verilog models against the THmn definition
# ============================================================================

import json
import re
import subprocess
import sys
import tempfile
from collections import deque
from functools import lru_cache
from itertools import permutations, product
from pathlib import Path

import pytest

from conftest import synthetic_library, tool
from wudrel import char, liberty, thmn, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
ROOT_VERILOG = ROOT / "verilog"
CELL = "wd_th22n_1"
LOGIC = sorted(thmn.CELLS)
RESET_CELLS = sorted(name for name, cell in thmn.CELLS.items() if cell.reset)
LIBRARY = LOGIC + sorted(thmn.TIES) + ["wd_fill_1", "wd_tap"]
X = "x"
LETTERS = {0: "0", 1: "1", X: "x"}
SYMBOLS = {"0": {0}, "1": {1}, "x": {X}, "b": {0, 1}, "?": {0, 1, X}}


@lru_cache(maxsize=None)
def typical():
    # A typical Liberty with made-up tables of every logic cell, for the specify blocks
    path = Path(tempfile.mkdtemp(prefix="wudrel_verilog_")) / "wudrel_typ_3p30V_25C.lib"
    path.write_text(synthetic_library())
    return path


def generate(out_dir, *names, lib=None):
    return subprocess.run(
        [sys.executable, "-m", "wudrel.verilog", "--out-dir", str(out_dir),
         "--liberty", str(lib or typical()), *names],
        cwd=ROOT, capture_output=True, text=True)


def build(out_dir, *names, lib=None):
    result = generate(out_dir, *names, lib=lib)
    assert result.returncode == 0, result.stderr
    return [Path(out_dir) / f"{name}.v" for name in names]


# ----------------------------------------------------------------------------
# Three-valued reference
# ----------------------------------------------------------------------------
@lru_cache(maxsize=None)
def resolve(cell, state, levels):
    # x stands for either level, and the output is x unless every choice agrees
    states = (0, 1) if state == X else (state,)
    choices = [(0, 1) if level == X else (level,) for level in levels]
    outcomes = {thmn.next_state(cell, before, dict(zip(cell.pins, known)))
                for before in states for known in product(*choices)}
    return outcomes.pop() if len(outcomes) == 1 else X


@lru_cache(maxsize=None)
def outcomes(cell, state, present, vector):
    # results of the change at once and pin by pin in every order
    changed = [index for index, (old, new) in enumerate(zip(present, vector)) if old != new]
    results = {resolve(cell, state, vector)}
    for order in permutations(changed):
        level, levels = state, list(present)
        for index in order:
            levels[index] = vector[index]
            level = resolve(cell, level, tuple(levels))
        results.add(level)
    return results


def graph(cell, levels, free):
    # Nodes are (state, present vector), starting from power-up. With
    # free=False a move is kept only when its result does not depend on the
    # order in which the simulator applies the changed pins.
    vectors = list(product(levels, repeat=len(cell.pins)))
    start = (X, (X,) * len(cell.pins))
    moves = {}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        if node in moves:
            continue
        state, present = node
        moves[node] = []
        for vector in vectors:
            if vector != present and (free or len(outcomes(cell, state, present, vector)) == 1):
                following = (resolve(cell, state, vector), vector)
                moves[node].append((vector, following))
                queue.append(following)
    return start, moves


def pairs(cell, levels, states):
    # Every (state, next vector) that some input sequence can produce. A cell
    # without hysteresis never pairs a state with the only vector giving it
    # (wd_th12_1 in state 0 has A=B=0 present already).
    _, moves = graph(cell, levels, free=True)
    return {(node[0], vector) for node in moves if node[0] in states
            for vector, _ in moves[node]}


def walk(cell, levels, states):
    node, moves = graph(cell, levels, free=False)
    remaining = pairs(cell, levels, states)
    steps = []
    while remaining:
        paths = {node: []}
        queue = deque([node])
        route = None
        while queue and route is None:
            current = queue.popleft()
            for vector, following in moves[current]:
                if (current[0], vector) in remaining:
                    route = paths[current] + [vector]
                    break
                if following not in paths:
                    paths[following] = paths[current] + [vector]
                    queue.append(following)
        if route is None:
            break
        for vector in route:
            remaining.discard((node[0], vector))
            node = (resolve(cell, node[0], vector), vector)
            steps.append(vector)
    return steps, remaining


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def bench_text(cell, steps):
    pins = ", ".join(cell.pins)
    ports = ", ".join(f".{pin}({pin})" for pin in cell.pins + (cell.output,))
    probe = f'\t\t#1 $display("step %b", {cell.output});'
    lines = [
        "`timescale 1ns/1ps",
        "module bench;",
        f"\treg {pins};",
        f"\twire {cell.output};",
        f"\t{cell.name} dut ({ports});",
        "\tinitial begin",
        probe,
    ]
    for vector in steps:
        word = "".join(LETTERS[level] for level in vector)
        lines += [f"\t\t{{{pins}}} = {len(vector)}'b{word};", probe]
    lines += ["\t\t$finish;", "\tend", "endmodule", ""]
    return "\n".join(lines)


def simulate(cell, steps, models, folder):
    bench = folder / f"bench_{cell.name}.v"
    image = folder / f"bench_{cell.name}.vvp"
    bench.write_text(bench_text(cell, steps))
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(bench), *map(str, models)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog failed on {bench}:\n{compiled.stderr}"
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert ran.returncode == 0, f"vvp failed on {image}:\n{ran.stderr}"
    observed = [line.split()[1] for line in ran.stdout.splitlines() if line.startswith("step ")]
    assert len(observed) == len(steps) + 1, f"{bench}: {len(observed)} probes for {len(steps)} steps"
    return observed


def compare(cell, steps, observed):
    state = X
    failures = []
    for number, (vector, seen) in enumerate(zip(steps, observed[1:]), 1):
        expected = resolve(cell, state, vector)
        if seen != LETTERS[expected]:
            applied = " ".join(f"{pin}={LETTERS[level]}" for pin, level in zip(cell.pins, vector))
            failures.append(f"step {number}: state {LETTERS[state]}, {applied}: "
                            f"model gives {seen}, definition gives {LETTERS[expected]}")
        state = expected
    return failures


# ----------------------------------------------------------------------------
# UDP table reader
# ----------------------------------------------------------------------------
def table(path):
    text = path.read_text()
    match = re.search(r"primitive\s+\w+\s*\(\s*Q\s*,([^)]*)\)", text)
    pins = tuple(pin.strip() for pin in match[1].split(",")) if match else None
    body = re.search(r"\btable\b(.*?)\bendtable\b", text, re.S)
    body = body[1] if body else text
    rows = []
    for line in body.splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        row = re.fullmatch(r"((?:[01xb?]\s+)+):\s*([01xb?])\s*:\s*([01x-])\s*;", line)
        assert row, f"{path}: unparsed table row '{line}'"
        rows.append(([SYMBOLS[symbol] for symbol in row[1].split()], SYMBOLS[row[2]], row[3]))
    assert rows, f"{path}: no table rows"
    return pins, rows


def lookup_row(rows, levels, state, path):
    entries = {entry for columns, states, entry in rows
               if state in states and all(level in column for level, column in zip(levels, columns))}
    point = " ".join(LETTERS[level] for level in levels)
    assert entries, f"{path}: no row for {point} : {LETTERS[state]}"
    assert len(entries) == 1, f"{path}: rows conflict at {point} : {LETTERS[state]}"
    entry = entries.pop()
    return state if entry == "-" else {"0": 0, "1": 1, "x": X}[entry]


# ----------------------------------------------------------------------------
# Exhaustive runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", LOGIC)
def test_every_state_and_vector(name, tmp_path):
    cell = thmn.CELLS[name]
    states = thmn.reachable_states(cell)
    if cell.hysteresis:
        assert len(pairs(cell, (0, 1), states)) == len(states) * 2 ** len(cell.pins)
    steps, missed = walk(cell, (0, 1), states)
    assert not missed, f"{name}: pairs the walk misses: {sorted(missed, key=str)}"

    observed = simulate(cell, steps, build(tmp_path, name), tmp_path)
    assert observed[0] == "x"
    assert compare(cell, steps, observed) == []


@pytest.mark.parametrize("name", LOGIC)
def test_unknown_levels(name, tmp_path):
    cell = thmn.CELLS[name]
    steps, missed = walk(cell, (0, 1, X), (0, 1, X))
    assert not missed, f"{name}: pairs the walk misses: {sorted(missed, key=str)}"

    observed = simulate(cell, steps, build(tmp_path, name), tmp_path)
    assert compare(cell, steps, observed) == []


def test_reset_forces_zero(tmp_path):
    cell = thmn.CELLS[CELL]
    # pins A B RESET_B, each start reached from power-up
    starts = {
        "0": [(0, 0, 1)],
        "1": [(1, 1, 1)],
        "x": [(1, 1, 1), (0, 1, 1), (0, X, 1)],
    }
    steps, probes = [], []
    for start, path in starts.items():
        for a, b in product((0, 1, X), repeat=2):
            steps += path
            probes.append((len(steps), start, a, b))
            steps.append((a, b, 0))

    observed = simulate(cell, steps, build(tmp_path, CELL), tmp_path)
    for number, start, a, b in probes:
        assert observed[number] == start, f"step {number}: start state not reached"
        assert observed[number + 1] == "0", (
            f"from state {start}, RESET_B=0 A={LETTERS[a]} B={LETTERS[b]} "
            f"gives {observed[number + 1]}")


@pytest.mark.parametrize("name", RESET_CELLS)
def test_reset_release(name, tmp_path):
    cell = thmn.CELLS[name]
    # start from NULL or DATA, reset, then release with the same inputs
    steps, probes = [], []
    for start in (0, 1):
        for levels in product((0, 1), repeat=cell.n):
            steps.append((start,) * cell.n + (1,))
            probes.append((len(steps), str(start), levels))
            steps += [levels + (0,), levels + (1,)]

    observed = simulate(cell, steps, build(tmp_path, name), tmp_path)
    for number, start, levels in probes:
        released = "1" if sum(levels) == cell.n else "0"
        applied = " ".join(f"{pin}={level}" for pin, level in zip(cell.inputs, levels))
        assert observed[number] == start, f"step {number}: start state not reached"
        assert observed[number + 1] == "0", f"from state {start}, RESET_B=0 {applied}"
        assert observed[number + 2] == released, f"from state {start}, RESET_B rises with {applied}"


def test_reset_is_active_low(tmp_path):
    cell = thmn.CELLS[CELL]
    # DATA and then a partial NULL with RESET_B high must not reset
    steps = [(0, 0, 1), (1, 1, 1), (0, 1, 1), (0, 1, 0)]
    observed = simulate(cell, steps, build(tmp_path, CELL), tmp_path)
    assert observed[1:] == ["0", "1", "1", "0"]


# ----------------------------------------------------------------------------
# UDP table
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", [name for name in LOGIC if thmn.CELLS[name].hysteresis])
def test_table_rows_follow_definition(name, tmp_path):
    cell = thmn.CELLS[name]
    path, = build(tmp_path, name)
    pins, rows = table(path)
    assert pins is not None, f"{path}: no primitive header"
    assert sorted(pins) == sorted(cell.pins)
    for levels in product((0, 1, X), repeat=len(pins)):
        ordered = tuple(levels[pins.index(pin)] for pin in cell.pins)
        for state in (0, 1, X):
            assert lookup_row(rows, levels, state, path) == resolve(cell, state, ordered)


def test_table_matches_hand_written(tmp_path):
    path, = build(tmp_path, CELL)
    pins, rows = table(path)
    assert pins == ("RESET_B", "A", "B")
    reference = CASES / f"{CELL}.table"
    _, expected = table(reference)
    for levels in product((0, 1, X), repeat=3):
        for state in (0, 1, X):
            assert (lookup_row(rows, levels, state, path)
                    == lookup_row(expected, levels, state, reference))


# ----------------------------------------------------------------------------
# File and tools
# ----------------------------------------------------------------------------
def test_model_text(tmp_path):
    path, = build(tmp_path, CELL)
    text = path.read_text()
    lines = text.splitlines()
    assert lines[1].startswith(f"// {CELL}.v ")
    assert "Generated by wudrel/verilog.py from wudrel/thmn.py and wudrel_typ_3p30V_25C.lib." in text
    assert "`timescale 1ns/1ps" in lines
    assert text.count("`celldefine") == text.count("`endcelldefine") == 1
    assert f"module {CELL} (A, B, RESET_B, X);" in lines
    assert f"\t{CELL}_udp u0 (X, RESET_B, A, B);" in lines
    assert "primitive wd_th22n_1_udp (Q, RESET_B, A, B);" in lines


def test_reproducible(tmp_path):
    first = build(tmp_path / "first", *LIBRARY)
    second = build(tmp_path / "second", *reversed(LIBRARY))
    for one in first:
        assert one.read_bytes() == (tmp_path / "second" / one.name).read_bytes()


def test_yosys_reads_model(tmp_path):
    path, = build(tmp_path, CELL)
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {path}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    netlist = tmp_path / "netlist.json"
    script = f"read_verilog {path}; hierarchy -check -top {CELL}; write_json {netlist}"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    ports = json.loads(netlist.read_text())["modules"][CELL]["ports"]
    assert {pin: port["direction"] for pin, port in ports.items()} == {
        "A": "input", "B": "input", "RESET_B": "input", "X": "output"}


def test_library_compiles(tmp_path):
    models = build(tmp_path, *LIBRARY)
    image = tmp_path / "library.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, models)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    script = "; ".join(f"read_verilog {model}" for model in models) + "; hierarchy -check"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "module wd_tap ();" in (tmp_path / "wd_tap.v").read_text()


def test_missing_tool_fails():
    with pytest.raises(pytest.fail.Exception, match="nokit_iverilog is not installed"):
        tool("nokit_iverilog")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("names", [["nokit_th99"], [CELL, "nokit_th99"], ["wd_fill_99"]])
def test_unknown_cell(names, tmp_path):
    out_dir = tmp_path / "verilog"
    result = generate(out_dir, *names)
    assert result.returncode != 0
    assert f"unknown cell '{names[-1]}'" in result.stderr
    assert not out_dir.exists()


def test_out_dir_created(tmp_path):
    out_dir = tmp_path / "build" / "verilog"
    path, = build(out_dir, CELL)
    assert path.is_file()


def test_out_dir_blocked(tmp_path):
    blocker = tmp_path / "verilog"
    blocker.write_text("")
    result = generate(blocker, CELL)
    assert result.returncode != 0
    assert str(blocker) in result.stderr


# ----------------------------------------------------------------------------
# Specify blocks from the typical Liberty
# ----------------------------------------------------------------------------
def specify_delays(path):
    body = re.search(r"\bspecify\b(.*?)\bendspecify\b", path.read_text(), re.S)
    assert body, f"{path}: no specify block"
    return {pin: (float(rise), float(fall)) for pin, rise, fall in
            re.findall(r"\((\w+) => X\) = \(([\d.]+), ([\d.]+)\);", body[1])}


def test_specify_takes_the_table_entries(tmp_path):
    path, = build(tmp_path, CELL)
    library = liberty.read(typical())
    templates = liberty.templates(library)
    wanted = {}
    for timing in library.one("cell", CELL).one("pin", "X").all("timing"):
        related = timing.get("related_pin").strip('"')
        for edge in ("rise", "fall"):
            for table in timing.all(f"cell_{edge}"):
                value = liberty.table(table, templates, CELL).at(verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD)
                wanted.setdefault(related, {})[edge] = round(value, 3)
    delays = specify_delays(path)
    assert sorted(delays) == ["A", "B", "RESET_B"]
    for pin, (rise, fall) in delays.items():
        assert (rise, fall) == (wanted[pin]["rise"], wanted[pin]["fall"]), pin
    # the reset pin's fall is its clear arc and its rise the release with A and B high
    assert delays["RESET_B"][0] != delays["RESET_B"][1]


def test_specify_point_is_on_the_index():
    # the characteriser's grid holds the point, so each delay is an entry of its table
    assert any(abs(slew - verilog.SPECIFY_SLEW * 1e-9) < 1e-15 for slew in char.SLEWS)
    assert any(abs(load - verilog.SPECIFY_LOAD * 1e-12) < 1e-18 for load in char.LOADS)


def test_missing_liberty_fails(tmp_path):
    result = generate(tmp_path / "out", CELL, lib=tmp_path / "nokit.lib")
    assert result.returncode != 0
    assert "nokit.lib: cannot read Liberty" in result.stderr


def test_liberty_without_the_cell_fails(tmp_path):
    lib = tmp_path / "partial.lib"
    lib.write_text(synthetic_library(["wd_th22_1"]))
    result = generate(tmp_path / "out", CELL, lib=lib)
    assert result.returncode != 0
    assert f"no cell {CELL}" in result.stderr


def test_garbled_liberty_fails(tmp_path):
    lib = tmp_path / "garbled.lib"
    lib.write_text(synthetic_library().replace("cell_rise (delay_template) {", "cell_rise (delay_template) ", 1))
    result = generate(tmp_path / "out", CELL, lib=lib)
    assert result.returncode != 0
    assert "garbled.lib" in result.stderr


@pytest.mark.parametrize("name", ["wd_tap", "wd_fill_1", "wd_tie"])
def test_cells_without_delays_need_no_liberty(name, tmp_path):
    result = generate(tmp_path / "out", name, lib=tmp_path / "nokit.lib")
    assert result.returncode == 0, result.stderr


# ----------------------------------------------------------------------------
# Tie cell
# ----------------------------------------------------------------------------
TIE_BENCH = """`timescale 1ns/1ps
module bench;
	wire high, low;
	wd_tie dut (.L_HI(high), .L_LO(low));
	initial #1 $display("%v %v", high, low);
endmodule
"""


def test_tie_drives_its_levels(tmp_path):
    model, = build(tmp_path, "wd_tie")
    bench = tmp_path / "bench.v"
    bench.write_text(TIE_BENCH)
    image = tmp_path / "bench.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(bench), str(model)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert result.stdout.splitlines()[0] == "St1 St0"


def test_tie_model_has_no_input(tmp_path):
    model, = build(tmp_path, "wd_tie")
    text = model.read_text()
    assert "module wd_tie (L_HI, L_LO);" in text
    assert "input" not in text and "specify" not in text


# ----------------------------------------------------------------------------
# Icarus applies the specify delays only with -gspecify
# ----------------------------------------------------------------------------
SPECIFY_BENCH = """`timescale 1ns/1ps
module bench;
	reg a = 0, b = 0;
	wire x;
	wd_th22_1 dut (.A(a), .B(b), .X(x));
	initial begin
		#1 a = 1;
		#1 b = 1;
		wait (x === 1'b1);
		$display("rise %0d ps", $realtime * 1000 - 2000);
		$finish;
	end
endmodule
"""


@pytest.mark.parametrize("flag, delay", [([], 0), (["-gspecify"], None)])
def test_icarus_applies_specify_only_with_its_flag(tmp_path, flag, delay):
    model = ROOT_VERILOG / "wd_th22_1.v"
    rise, _ = specify_delays(model)["B"]
    bench = tmp_path / "bench.v"
    bench.write_text(SPECIFY_BENCH)
    compiled = tmp_path / "bench.vvp"
    done = subprocess.run([tool("iverilog"), *flag, "-o", str(compiled), str(bench), str(model)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True)
    found = re.search(r"rise (\d+) ps", run.stdout)
    assert found, run.stdout + run.stderr
    wanted = round(rise * 1000) if delay is None else delay
    assert int(found[1]) == wanted
