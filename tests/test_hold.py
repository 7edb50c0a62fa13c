# ============================================================================
# test_hold.py  Exhaustive hold bench on models and switch netlists
# ============================================================================

import os
import re
import subprocess
import sys
from itertools import product
from pathlib import Path

import pytest

from conftest import synthetic_library, tool
from wudrel import hold, thmn, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hold"
CELL = "wd_th22n_1"
BENCHED = ("wd_th12i_1", "wd_th22_1", "wd_th22n_1", "wd_th33n_1")

# Reachable (input vector, output) states, counted by hand: every vector,
# plus a second output for each vector inside the hysteresis band.
STATES = {
    "wd_th12i_1": 4,
    "wd_th22_1":  4 + 2,
    "wd_th22n_1": 8 + 2,
    "wd_th33n_1": 16 + 6,
}


def node(levels, output):
    return thmn.Node(tuple(levels), output)


def covered_pairs(steps):
    return [(step.before, step.levels) for step in steps if step.covers]


# ----------------------------------------------------------------------------
# Expected outputs on hand-written sequences
# ----------------------------------------------------------------------------
def check(cell, sequence):
    vectors = [levels for levels, _ in sequence]
    assert hold.expected(cell, vectors) == [output for _, output in sequence]


def test_partial_null_holds_th22():
    # pins A B
    check("wd_th22_1", [((0, 0), 0), ((1, 1), 1), ((0, 1), 1), ((0, 0), 0)])
    check("wd_th22_1", [((0, 0), 0), ((1, 1), 1), ((1, 0), 1), ((0, 0), 0)])
    check("wd_th22_1", [((0, 0), 0), ((0, 1), 0), ((1, 0), 0), ((1, 1), 1)])


def test_partial_null_holds_th33n():
    # pins A B C RESET_B
    check("wd_th33n_1", [((0, 0, 0, 0), 0), ((0, 0, 0, 1), 0), ((1, 1, 1, 1), 1),
                         ((1, 0, 1, 1), 1), ((0, 0, 1, 1), 1), ((0, 0, 0, 1), 0)])


def test_reset_mid_data_th33n():
    check("wd_th33n_1", [((0, 0, 0, 0), 0), ((0, 0, 0, 1), 0), ((1, 1, 0, 1), 0),
                         ((1, 1, 0, 0), 0), ((1, 1, 1, 0), 0), ((1, 1, 1, 1), 1)])


def test_reset_release():
    # pins A B RESET_B: release with one input, then with both
    check("wd_th22n_1", [((0, 0, 0), 0), ((1, 1, 1), 1), ((1, 1, 0), 0), ((1, 0, 0), 0),
                         ((1, 0, 1), 0), ((1, 1, 1), 1)])
    check("wd_th22n_1", [((0, 0, 0), 0), ((1, 1, 0), 0), ((1, 1, 1), 1)])
    check("wd_th33n_1", [((0, 0, 0, 0), 0), ((1, 1, 0, 0), 0), ((1, 1, 0, 1), 0),
                         ((1, 1, 1, 1), 1), ((1, 1, 1, 0), 0), ((1, 1, 1, 1), 1)])


def test_nor_has_no_hysteresis():
    check("wd_th12i_1", [((0, 0), 1), ((1, 0), 0), ((0, 1), 0), ((0, 0), 1)])


def test_sequence_must_start_at_power_up():
    with pytest.raises(hold.HoldError, match="power-up vector"):
        hold.expected("wd_th22_1", [(1, 1), (0, 0)])
    with pytest.raises(hold.HoldError, match="power-up vector"):
        hold.expected("wd_th22_1", [])


def test_unknown_cell():
    with pytest.raises(thmn.ThmnError, match="unknown cell 'nokit_th22'"):
        hold.sequence("nokit_th22")


# ----------------------------------------------------------------------------
# Every pair of reachable state and next vector
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", BENCHED)
def test_every_pair_once(name):
    cell = thmn.CELLS[name]
    steps = hold.sequence(cell)
    vectors = list(product((0, 1), repeat=len(cell.pins)))
    states = hold.states(cell)
    assert len(states) == STATES[name]
    assert sorted({state.output for state in states}) == list(thmn.reachable_states(cell))

    covered = covered_pairs(steps)
    assert len(covered) == STATES[name] * 2 ** len(cell.pins)
    assert len(set(covered)) == len(covered)
    assert set(covered) == {(state, levels) for state in states for levels in vectors}


@pytest.mark.parametrize("name", BENCHED)
def test_steps_follow_definition(name):
    cell = thmn.CELLS[name]
    steps = hold.sequence(cell)
    first, *rest = steps
    assert first.before is None and not first.covers
    assert first.levels == (0,) * len(cell.pins)

    seen = set()
    present = node(first.levels, first.expected)
    for step in rest:
        assert step.before == present
        assert step.expected == thmn.next_state(cell, present.output, dict(zip(cell.pins, step.levels)))
        assert step.covers == ((present, step.levels) not in seen)
        seen.add((present, step.levels))

        # the pins move one at a time to the same outcome
        moved = [pin for pin, old, new in zip(cell.pins, present.levels, step.levels) if old != new]
        assert sorted(step.order) == sorted(moved)
        levels, output = list(present.levels), present.output
        for pin in step.order:
            levels[cell.pins.index(pin)] = step.levels[cell.pins.index(pin)]
            output = thmn.next_state(cell, output, dict(zip(cell.pins, levels)))
        assert output == step.expected
        present = node(step.levels, step.expected)


def test_named_pairs_are_covered():
    covered = set(covered_pairs(hold.sequence("wd_th22_1")))
    assert (node((1, 1), 1), (0, 1)) in covered
    assert (node((1, 1), 1), (1, 0)) in covered

    covered = set(covered_pairs(hold.sequence("wd_th33n_1")))
    assert (node((1, 1, 0, 1), 0), (1, 1, 0, 0)) in covered
    assert (node((1, 1, 1, 0), 0), (1, 1, 1, 1)) in covered
    assert (node((1, 0, 0, 0), 0), (1, 0, 0, 1)) in covered
    assert (node((1, 1, 1, 1), 1), (0, 1, 1, 1)) in covered


@pytest.mark.parametrize("before, levels, order", [
    # held 0: the falling pin goes first
    (((1, 0), 0), (0, 1), ("A", "B")),
    (((0, 1), 0), (1, 0), ("B", "A")),
    # held 1: the rising pin goes first
    (((0, 1), 1), (1, 0), ("A", "B")),
    (((1, 0), 1), (0, 1), ("B", "A")),
])
def test_racing_pins_keep_the_hold(before, levels, order):
    cell = thmn.CELLS["wd_th22_1"]
    assert hold.order(cell, node(*before), levels) == order


def test_release_moves_reset_last():
    # pins A B RESET_B: reset with both inputs high, released as B falls
    cell = thmn.CELLS[CELL]
    assert hold.order(cell, node((1, 1, 0), 0), (1, 0, 1)) == ("B", "RESET_B")


@pytest.mark.parametrize("near, far", [
    ((0, 1), (1, 0)),
    ((1, 0), (0, 1)),
])
def test_nearest_pair_first(near, far):
    cell = thmn.CELLS["wd_th22_1"]
    start = node(near, 1)
    # the pair at the start needs one vector and the one at far two
    remaining = {(node(near, 1), (0, 0)), (node(far, 1), (0, 0))}
    assert hold.nearest(cell, start, remaining) == [(0, 0)]
    assert hold.nearest(cell, node((0, 0), 0), {(node(far, 1), (0, 0))}) == [(1, 1), far, (0, 0)]


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------
def test_reads_extracted_netlist():
    netlist = hold.read_netlist(CELL, CASES / f"{CELL}.spice")
    assert len(netlist.switches) == 14
    assert netlist.storage == "Z"
    kinds = {switch.name: switch.kind for switch in netlist.switches}
    assert kinds["X5"] == "tranif1" and kinds["X4"] == "tranif0"
    assert hold.Switch("X9", "tranif1", ("VSS", "X"), "Z") in netlist.switches


def test_reads_ties_labels_and_floating_metal():
    netlist = hold.read_netlist(CELL, CASES / f"{CELL}_tied.spice")
    assert netlist.names["out"] == "X"
    assert netlist.names["a_30_12#"] == "Z"
    assert "a_5_40#" not in netlist.names
    assert hold.Switch("X8", "tranif0", ("VDD", "X"), "Z") in netlist.switches


@pytest.mark.parametrize("case, message", [
    ("garbled", r"garbled\.spice:8: unreadable device .*'X5 n2 X'"),
    ("resistor", r"resistor\.spice:17: line of no kind .*'Rw0 z n1 12\.5'"),
    ("unknown_model", r"unknown_model\.spice:12: unknown device model sg13_lv_nmos"),
    ("continuation", r"continuation\.spice:8: unreadable device .*'X5 n2 X z VSS'"),
    ("include", r"include\.spice:2: line before \.subckt wd_th22n_1"),
    ("wrong_name", r"wrong_name\.spice:2: the subcircuit is not wd_th22n_1"),
    ("wrong_ports", r"ports A B X VDD VSS of wd_th22n_1 are not A B RESET_B X VDD VSS"),
    ("no_storage", r"no_storage\.spice: no storage node Z in wd_th22n_1"),
    ("joined", r"ports A and B of wd_th22n_1 are joined"),
    ("no_ends", r"no_ends\.spice: no \.ends after \.subckt wd_th22n_1"),
])
def test_netlist_refused(case, message):
    with pytest.raises(hold.HoldError, match=message):
        hold.read_netlist(CELL, CASES / f"{case}.spice")


def test_missing_netlist(tmp_path):
    with pytest.raises(hold.HoldError, match="nokit.spice: cannot read the netlist"):
        hold.read_netlist(CELL, tmp_path / "nokit.spice")


def test_empty_netlist(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* The cells of bench hold_th22n\n")
    with pytest.raises(hold.HoldError, match="empty.spice: no .subckt wd_th22n_1"):
        hold.read_netlist(CELL, path)


def test_netlist_of_another_cell():
    with pytest.raises(hold.HoldError, match="the subcircuit is not wd_th22_1"):
        hold.read_netlist("wd_th22_1", CASES / f"{CELL}.spice")


def test_switch_module_text():
    netlist = hold.read_netlist(CELL, CASES / f"{CELL}_tied.spice")
    lines = hold.switch_module(thmn.CELLS[CELL], netlist).splitlines()
    assert "module wd_th22n_1 (A, B, RESET_B, X);" in lines
    assert "\tinout X;" in lines and "\tinput RESET_B;" in lines
    assert "\tsupply1 VDD;" in lines and "\tsupply0 VSS;" in lines
    assert "\ttranif1 \\X5 (\\n2 , Z, X);" in lines


# ----------------------------------------------------------------------------
# Bench output reader
# ----------------------------------------------------------------------------
def test_reads_bench_lines():
    assert hold.observed("switch", "step 1 0 1\nstep 2 1 0\nend 2\n", 2, 2) == [("0", "1"), ("1", "0")]


@pytest.mark.parametrize("text, message", [
    ("step 1 0 1\nstep 2 1 0\n", "did not print its summary"),
    ("step 1 0 1\nend 2\n", "printed 1 of 2 steps"),
    ("step 1 0 1\nstep 3 1 0\nend 2\n", "unexpected line from the bench: 'step 3 1 0'"),
    ("step 1 0 1\nstep 2 1\nend 2\n", "unexpected line from the bench: 'step 2 1'"),
    ("step 1 0 1\nVCD info: dumping\nstep 2 1 0\nend 2\n", "unexpected line"),
    ("", "did not print its summary"),
])
def test_garbled_bench_lines(text, message):
    with pytest.raises(hold.HoldError, match=message):
        hold.observed("switch", text, 2, 2)


@pytest.mark.parametrize("count, shown", [(50, 50), (51, 50)])
def test_printed_failures_are_capped(count, shown):
    result = hold.Result(200, [f"model step {k}" for k in range(count - 1)], ["switch step 9"])
    lines = hold.report(result)
    assert sum(line.startswith("fail: ") for line in lines) == shown
    assert f"failures = {count}" in lines
    assert "model_failures = %d" % (count - 1) in lines and "switch_failures = 1" in lines


def test_missing_tool():
    with pytest.raises(hold.HoldError, match="nokit_iverilog is not installed"):
        hold.tool("nokit_iverilog")


# ----------------------------------------------------------------------------
# Runs in Icarus
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def models(tmp_path_factory):
    tool("iverilog")
    tool("vvp")
    folder = tmp_path_factory.mktemp("models")
    lib = folder / "wudrel_typ_3p30V_25C.lib"
    lib.write_text(synthetic_library())
    paths = verilog.write(list(BENCHED), folder, lib)
    return {path.stem: path for path in paths}


def bench(name, netlist, model, folder):
    return hold.run(name, CASES / netlist, model, folder)


@pytest.mark.parametrize("name", BENCHED)
def test_cell_holds(name, models, tmp_path):
    result = bench(name, f"{name}.spice", models[name], tmp_path)
    assert result.model == [] and result.switch == []
    assert result.vectors == len(hold.sequence(name))


@pytest.mark.parametrize("netlist", [f"{CELL}_swapped.spice", f"{CELL}_tied.spice"])
def test_variants_hold(netlist, models, tmp_path):
    result = bench(CELL, netlist, models[CELL], tmp_path)
    assert result.failures == 0, result.switch[:5]


@pytest.mark.parametrize("netlist, state", [
    # hold1 device gone: z floats once A or B falls from DATA
    (f"{CELL}_no_hold.spice", "A=1 B=0 RESET_B=1 expected X=1 Z=0"),
    # reset pull-up gone: z floats under reset with both inputs high
    (f"{CELL}_no_reset.spice", "A=1 B=1 RESET_B=0 expected X=0 Z=1"),
])
def test_missing_device_fails(netlist, state, models, tmp_path):
    result = bench(CELL, netlist, models[CELL], tmp_path)
    assert result.model == []
    assert result.switch, "the bench passed a cell that cannot hold"
    assert any(state in line for line in result.switch)


def test_planted_model_fails(models, tmp_path):
    text = models[CELL].read_text()
    planted = tmp_path / f"{CELL}.v"
    planted.write_text(text.replace("u0 (X, RESET_B, A, B);", "u0 (X, A, RESET_B, B);"))
    assert planted.read_text() != text
    result = bench(CELL, f"{CELL}.spice", planted, tmp_path / "run")
    assert result.model and result.switch == []


def test_model_of_another_cell_cannot_run(models, tmp_path):
    with pytest.raises(hold.HoldError, match="model: iverilog failed"):
        bench(CELL, f"{CELL}.spice", models["wd_th22_1"], tmp_path)


def test_missing_model(tmp_path):
    with pytest.raises(hold.HoldError, match="nokit.v: there is no Verilog model of wd_th22n_1"):
        bench(CELL, f"{CELL}.spice", tmp_path / "nokit.v", tmp_path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def command(*args, netlist=None, folder=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if netlist:
        env["SIGNOFF_NETLIST"] = str(netlist)
    if folder:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "wudrel.hold", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", stdout)}


def test_command_as_signoff_runs_it(models, tmp_path):
    result = command(CELL, "--verilog", models[CELL], netlist=CASES / f"{CELL}.spice", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"vectors": len(hold.sequence(CELL)), "model_failures": 0,
                                      "switch_failures": 0, "failures": 0}
    assert (tmp_path / "switch_cell.v").is_file() and (tmp_path / "model_bench.v").is_file()


def test_command_prints_failures(models, tmp_path):
    result = command(CELL, "--verilog", models[CELL], "--netlist", CASES / f"{CELL}_no_hold.spice",
                     folder=tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures"] == found["switch_failures"] > 0
    fails = [line for line in result.stdout.splitlines() if line.startswith("fail: switch step ")]
    assert len(fails) == found["failures"]
    assert not re.search(r"(?m)^(Error|ERROR|Fatal|error:)", result.stdout)


@pytest.mark.parametrize("args, netlist, message", [
    ((CELL,), CASES / "resistor.spice", "resistor.spice:17: line of no kind"),
    ((CELL,), CASES / "nokit.spice", "nokit.spice: cannot read the netlist"),
    ((CELL,), None, "SIGNOFF_NETLIST is not set"),
    (("nokit_th22",), CASES / f"{CELL}.spice", "unknown cell 'nokit_th22'"),
    ((CELL, "--verilog", CASES / "nokit.v"), CASES / f"{CELL}.spice", "there is no Verilog model"),
])
def test_command_cannot_run(args, netlist, message, tmp_path):
    result = command(*args, netlist=netlist, folder=tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert figures(result.stdout) == {}
