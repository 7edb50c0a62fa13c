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
HAND_MODELED = ("wd_th12_1", "wd_inv_2", "wd_buf_4")
TIE = "wd_tie"

# Reachable (input vector, output) states, counted by hand: every vector,
# plus a second output for each vector inside the hysteresis band.
STATES = {
    "wd_th12i_1": 4,
    "wd_th22_1":  4 + 2,
    "wd_th22n_1": 8 + 2,
    "wd_th33n_1": 16 + 6,
    "wd_th12_1":  4,
    "wd_inv_2":   2,
    "wd_buf_4":   2,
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
@pytest.mark.parametrize("name", BENCHED + HAND_MODELED)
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


@pytest.mark.parametrize("name", BENCHED + HAND_MODELED)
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


@pytest.mark.parametrize("name", BENCHED + HAND_MODELED)
def test_logic_switches_have_no_delay(name):
    netlist = hold.read_netlist(name, CASES / f"{name}.spice")
    text = hold.switch_module(thmn.CELLS[name], netlist)
    switches = [line for line in text.splitlines() if line.startswith("\ttranif")]
    assert len(switches) == len(netlist.switches)
    assert not any("#" in line for line in switches)
    assert "powered" not in text and "weak" not in text


def test_reads_inner_nets_of_new_cells():
    netlist = hold.read_netlist("wd_buf_4", CASES / "wd_buf_4.spice")
    assert len(netlist.switches) == 10 and netlist.storage is None
    assert sum(switch.gate == "\\nb " and switch.kind == "tranif0" for switch in netlist.switches) == 4
    netlist = hold.read_netlist("wd_th12_1", CASES / "wd_th12_1.spice")
    assert hold.Switch("X1", "tranif0", ("\\p1 ", "\\nr "), "B") in netlist.switches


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


def test_reads_strengths():
    text = "pattern 1 St1 St0 St1 St0\npattern 2 We0 63X StH St0\nend 2\n"
    found = hold.observed("switch", text, 2, 4, "pattern", hold.STRENGTH)
    assert found == [("St1", "St0", "St1", "St0"), ("We0", "63X", "StH", "St0")]


@pytest.mark.parametrize("text, message", [
    ("pattern 1 St1 St0\nend 1\n", "unexpected line from the bench: 'pattern 1 St1 St0'"),
    ("pattern 1 St1 St0 1 0\nend 1\n", "unexpected line"),
    ("pattern 1 St1 St0 St1 St0\nend 2\n", "printed 1 of 2 patterns"),
])
def test_garbled_strength_lines(text, message):
    with pytest.raises(hold.HoldError, match=message):
        hold.observed("switch", text, int(text.split("end ")[1]), 4, "pattern", hold.STRENGTH)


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


# Hand models of the cells that build/verilog has no model of yet
HAND_GATES = {"wd_th12_1": "or", "wd_inv_2": "not", "wd_buf_4": "buf"}


def hand_model(name, folder):
    cell = thmn.CELLS[name]
    ports = ", ".join(cell.pins + (cell.output,))
    path = folder / f"{name}.v"
    path.write_text("`timescale 1ns/1ps\n\n`celldefine\n"
                    f"module {name} ({ports});\n\n"
                    f"\tinput {', '.join(cell.pins)};\n\toutput {cell.output};\n\n"
                    f"\t{HAND_GATES[name]} ({cell.output}, {', '.join(cell.pins)});\n\n"
                    "endmodule\n`endcelldefine\n")
    return path


@pytest.fixture(scope="module")
def hand_models(tmp_path_factory):
    tool("iverilog")
    tool("vvp")
    folder = tmp_path_factory.mktemp("hand_models")
    return {name: hand_model(name, folder) for name in HAND_MODELED}


@pytest.mark.parametrize("name", HAND_MODELED)
def test_new_cell_holds(name, hand_models, tmp_path):
    result = bench(name, f"{name}.spice", hand_models[name], tmp_path)
    assert result.model == [] and result.switch == []
    assert result.vectors == len(hold.sequence(name))


@pytest.mark.parametrize("name, netlist, count, line", [
    # no output PFETs: X floats whenever A is high
    ("wd_buf_4", "wd_buf_4_no_pullup.spice", 3, "A=1 expected X=1 got X=z"),
    # no NOR NFET on B: nr floats with A low and B high
    ("wd_th12_1", "wd_th12_1_no_nor_b.spice", 5, "A=0 B=1 expected X=1 got X=x"),
])
def test_new_cell_missing_device_fails(name, netlist, count, line, hand_models, tmp_path):
    result = bench(name, netlist, hand_models[name], tmp_path)
    assert result.model == []
    assert len(result.switch) == count
    assert all(failure.endswith(line) for failure in result.switch)


# ----------------------------------------------------------------------------
# Tie cell
# ----------------------------------------------------------------------------
GOOD_TIE = ("\tbuf (L_HI, 1'b1);", "\tbuf (L_LO, 1'b0);")


def tie_model(folder, levels=GOOD_TIE):
    path = folder / f"{TIE}.v"
    path.write_text("`timescale 1ns/1ps\n\n`celldefine\nmodule wd_tie (L_HI, L_LO);\n\n"
                    "\toutput L_HI, L_LO;\n\n" + "\n".join(levels) + "\n\nendmodule\n`endcelldefine\n")
    return path


def tie_bench(netlist, folder, model=None):
    tool("iverilog")
    tool("vvp")
    model = model or tie_model(folder)
    return hold.run_tie(TIE, netlist, model, folder / "run")


def test_reads_tie():
    netlist = hold.read_tie(TIE, CASES / "wd_tie.spice")
    assert netlist.storage is None
    assert hold.Switch("X2", "tranif1", ("L_LO", "VSS"), "L_LO") in netlist.switches
    assert hold.Switch("X3", "tranif0", ("VDD", "L_HI"), "L_HI") in netlist.switches
    assert hold.charged(TIE, netlist) == ["L_HI", "L_LO"]


def test_tie_module_text():
    netlist = hold.read_tie(TIE, CASES / "wd_tie_stacked.spice")
    assert hold.charged(TIE, netlist) == ["L_HI", "L_LO", "\\p1 "]
    lines = hold.tie_module(TIE, netlist).splitlines()
    assert "module wd_tie (L_HI, L_LO, VDD, powered, charge);" in lines
    assert "\tinput VDD;" in lines and "\tsupply0 VSS;" in lines
    assert not any("supply1" in line for line in lines)
    assert "\tinput [2:0] charge;" in lines
    assert "\tassign (weak0, weak1) L_HI = charge[2];" in lines
    assert "\tassign (weak0, weak1) \\p1  = charge[0];" in lines
    assert "\ttranif0 #1 \\X1 (L_HI, \\p1 , L_LO | !powered);" in lines
    assert "\ttranif1 #1 \\X2 (VSS, L_LO, L_HI & powered);" in lines


@pytest.mark.parametrize("netlist, vectors", [("wd_tie.spice", 4 + 1), ("wd_tie_stacked.spice", 8 + 1)])
def test_tie_powers_up(netlist, vectors, tmp_path):
    result = tie_bench(CASES / netlist, tmp_path)
    assert result.model == [] and result.switch == []
    assert result.vectors == vectors


def test_tie_without_diodes_keeps_wrong_state(tmp_path):
    result = tie_bench(CASES / "wd_tie_no_diodes.spice", tmp_path)
    assert result.model == []
    assert result.switch == [
        "switch pattern 2 L_HI=0 L_LO=1 expected L_HI=St1 L_LO=St0 got L_HI=We0 L_LO=We1"]


def test_tie_with_swapped_outputs_fails(tmp_path):
    result = tie_bench(CASES / "wd_tie_swapped.spice", tmp_path)
    assert result.model == []
    assert len(result.switch) == 4
    assert all(line.endswith("got L_HI=St0 L_LO=St1") for line in result.switch)


def test_tie_model_with_exchanged_levels_fails(tmp_path):
    model = tie_model(tmp_path, ("\tbuf (L_HI, 1'b0);", "\tbuf (L_LO, 1'b1);"))
    result = tie_bench(CASES / "wd_tie.spice", tmp_path, model)
    assert result.switch == []
    assert result.model == ["model power-up expected L_HI=St1 L_LO=St0 got L_HI=St0 L_LO=St1"]


def test_tie_model_driving_weakly_fails(tmp_path):
    model = tie_model(tmp_path, ("\tbuf (weak0, weak1) (L_HI, 1'b1);", "\tbuf (L_LO, 1'b0);"))
    result = tie_bench(CASES / "wd_tie.spice", tmp_path, model)
    assert result.model == ["model power-up expected L_HI=St1 L_LO=St0 got L_HI=We1 L_LO=St0"]


def test_oscillating_tie_fails(tmp_path):
    # L_LO is an inverter fed back on itself, so it toggles every switch delay
    netlist = tmp_path / "wd_tie.spice"
    netlist.write_text(".subckt wd_tie L_HI L_LO VDD VSS\n"
                       "X0 L_HI L_LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u\n"
                       "X1 L_LO L_LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u\n"
                       "X2 L_LO L_LO VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                       ".ends wd_tie\n")
    result = tie_bench(netlist, tmp_path)
    assert len(result.switch) == 4
    assert all(", 1 ns later L_HI=" in line for line in result.switch)


@pytest.mark.parametrize("case, message", [
    ("wd_tie_joined", r"wd_tie_joined\.spice: ports L_HI and VDD of wd_tie are joined"),
    ("wd_tie_garbled", r"wd_tie_garbled\.spice:5: unreadable device .*'X2 L_LO L_LO VSS'"),
    ("wd_tie_wrong_ports", r"ports HI L_LO VDD VSS of wd_tie are not L_HI L_LO VDD VSS"),
    ("wd_th12_1", r"wd_th12_1\.spice:3: the subcircuit is not wd_tie"),
])
def test_tie_netlist_refused(case, message, tmp_path):
    with pytest.raises(hold.HoldError, match=message):
        tie_bench(CASES / f"{case}.spice", tmp_path)


def chain(count):
    """A good tie followed by a chain of count inverters from L_HI."""
    lines = [".subckt wd_tie L_HI L_LO VDD VSS",
             "X0 L_HI L_LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u",
             "X1 L_LO L_HI VSS VSS sg13_hv_nmos w=1u l=0.45u",
             "X2 L_LO L_LO VSS VSS sg13_hv_nmos w=1u l=0.45u",
             "X3 L_HI L_HI VDD VDD sg13_hv_pmos w=1.6u l=0.45u"]
    nets = ["L_HI"] + [f"n{k}" for k in range(1, count + 1)]
    for k, (before, after) in enumerate(zip(nets, nets[1:])):
        lines.append(f"X{4 + 2 * k} {after} {before} VDD VDD sg13_hv_pmos w=1.6u l=0.45u")
        lines.append(f"X{5 + 2 * k} {after} {before} VSS VSS sg13_hv_nmos w=1u l=0.45u")
    return "\n".join(lines + [".ends wd_tie", ""])


def test_charged_nets_are_limited(tmp_path):
    path = tmp_path / "wd_tie.spice"
    path.write_text(chain(10))
    assert len(hold.charged(TIE, hold.read_tie(TIE, path))) == 12
    path.write_text(chain(11))
    with pytest.raises(hold.HoldError, match="wd_tie has 13 nets besides the supplies, more than the 12"):
        tie_bench(path, tmp_path)


def test_net_named_after_bench_port(tmp_path):
    path = tmp_path / "wd_tie.spice"
    path.write_text(chain(1).replace("n1", "charge"))
    with pytest.raises(hold.HoldError, match="the net charge of wd_tie has the name of a port of the bench"):
        tie_bench(path, tmp_path)


def test_generated_models_hold(tmp_path):
    lib = tmp_path / "wudrel_typ_3p30V_25C.lib"
    lib.write_text(synthetic_library())
    paths = {path.stem: path for path in verilog.write([*HAND_MODELED, TIE], tmp_path, lib)}
    for name in HAND_MODELED:
        assert bench(name, f"{name}.spice", paths[name], tmp_path / name).failures == 0
    assert tie_bench(CASES / "wd_tie.spice", tmp_path, paths[TIE]).failures == 0


def test_missing_tie_model(tmp_path):
    with pytest.raises(hold.HoldError, match="nokit.v: there is no Verilog model of wd_tie"):
        hold.run_tie(TIE, CASES / "wd_tie.spice", tmp_path / "nokit.v", tmp_path)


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


def test_command_runs_tie(tmp_path):
    model = tie_model(tmp_path)
    result = command(TIE, "--netlist", CASES / "wd_tie.spice", "--verilog", model, "--dir", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines()
    assert figures(result.stdout) == {"vectors": 5, "model_failures": 0, "switch_failures": 0, "failures": 0}


def test_command_prints_tie_failures(tmp_path):
    model = tie_model(tmp_path)
    result = command(TIE, "--verilog", model, netlist=CASES / "wd_tie_no_diodes.spice", folder=tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] == 1
    assert "fail: switch pattern 2 L_HI=0 L_LO=1 " in result.stdout


def test_command_without_tie_netlist(tmp_path):
    model = tie_model(tmp_path)
    result = command(TIE, "--netlist", CASES / "nokit.spice", "--verilog", model, "--dir", tmp_path / "run")
    assert result.returncode == 1
    assert "nokit.spice: cannot read the netlist" in result.stderr
    assert figures(result.stdout) == {}
