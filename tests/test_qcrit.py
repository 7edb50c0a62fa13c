# ============================================================================
# test_qcrit.py  Critical-charge bench
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

from wudrel import qcrit, spice, thmn
from wudrel.qcrit import Outcome, Row, State, Strike

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "qcrit"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = "typ_3p30V_25C"
SLOW = "slow_3p00V_125C"


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run `make extract` first"
    return path


def row(fc, node="Z", state="A=1 B=0", load=0.0):
    return Row(node, state, 1, 0, load, fc, fc + 0.5, 8.0, 0.001)


# ----------------------------------------------------------------------------
# Hold states from the THmn definition
# ----------------------------------------------------------------------------
def test_hold_states_th22():
    states = qcrit.hold_states("wd_th22_1")
    assert [(state.levels, state.held, state.setting) for state in states] == [
        ((0, 1), 1, (1, 1)), ((0, 1), 0, (0, 0)),
        ((1, 0), 1, (1, 1)), ((1, 0), 0, (0, 0))]


@pytest.mark.parametrize("name, count", [("wd_th22_1", 4), ("wd_th22n_1", 4), ("wd_th33n_1", 12)])
def test_hold_states_hold_and_are_set(name, count):
    cell = thmn.lookup(name)
    states = qcrit.hold_states(cell)
    assert len(states) == count
    assert len(set(states)) == count
    for state in states:
        held = dict(zip(cell.pins, state.levels))
        assert thmn.next_state(cell, state.held, held) == state.held
        assert thmn.next_state(cell, 1 - state.held, held) == 1 - state.held
        setting = dict(zip(cell.pins, state.setting))
        assert {thmn.next_state(cell, level, setting) for level in (0, 1)} == {state.held}
        if cell.reset:
            assert setting[cell.reset] == 1 and held[cell.reset] == 1


def test_cell_without_hysteresis_fails():
    with pytest.raises(qcrit.QcritError, match="no hysteresis"):
        qcrit.hold_states("wd_th12i_1")


def test_strikes_load_only_the_output():
    plain = qcrit.strikes("wd_th33n_1", loaded=False)
    loaded = qcrit.strikes("wd_th33n_1", loaded=True)
    assert len(plain) == 24 and len(loaded) == 36
    assert {strike.node for strike in plain} == {"Z", "X"}
    extra = loaded[len(plain):]
    assert {strike.node for strike in extra} == {"X"}
    assert {strike.load for strike in extra} == {qcrit.X_LOAD}


def test_struck_nodes_share_the_rule_table_name():
    from wudrel.rules import Rules
    assert qcrit.nodes("wd_th22n_1") == (Rules().storage_node(), "X")


# ----------------------------------------------------------------------------
# Least critical charge
# ----------------------------------------------------------------------------
def test_weakest_in_both_orders():
    low, high = row(20.0, "X"), row(30.0, "Z")
    assert qcrit.weakest([low, high]) is low
    assert qcrit.weakest([high, low]) is low


def test_weakest_skips_the_loaded_column():
    loaded, plain = row(10.0, "X", load=10.0), row(30.0, "Z")
    assert qcrit.weakest([loaded, plain]) is plain
    assert qcrit.weakest([plain, loaded]) is plain


def test_weakest_of_equals_is_the_first():
    first, second = row(25.0, "Z"), row(25.0, "X")
    assert qcrit.weakest([first, second]) is first


def test_least_of_the_loaded_column_in_both_orders():
    low, high = row(60.0, "X", load=10.0), row(70.0, "X", state="A=0 B=1", load=10.0)
    assert qcrit.least([low, high]) is low
    assert qcrit.least([high, low]) is low


@pytest.mark.parametrize("order", [1, -1])
def test_report_gives_both_columns(order, tmp_path):
    rows = [row(30.0, "Z"), row(20.0, "X", state="A=0 B=1"), row(70.0, "X", load=10.0), row(60.0, "X", load=10.0)]
    place = qcrit.Place("slow_3p00V_125C", "ss", 3.0, tmp_path / "header.spice", tmp_path / "cell.spice", tmp_path, {})
    lines = qcrit.report("wd_th22_1", place, rows[::order], {"transients": 40, "retries": 1, "cpu": 5.0, "wall": 6.0})
    assert lines[-1] == "fc = 20.00"
    assert "qcrit: weakest node X with inputs A=0 B=1 and the output held at 1" in lines
    assert "qcrit: least with 10 fF on X is 60.0 fC" in lines
    assert (tmp_path / "qcrit.csv").read_text().count("\n") == 5


def test_weakest_of_nothing_fails():
    with pytest.raises(qcrit.QcritError, match="no strike without added load"):
        qcrit.weakest([row(10.0, "X", load=10.0)])


# ----------------------------------------------------------------------------
# Judgement of each strike
# ----------------------------------------------------------------------------
STATE = State((1, 0), 0, (0, 0))
STRIKE = Strike("Z", STATE, 0.0)


def outcome(**changed):
    values = dict(e0=0, e1=1, level=1, lo=30.0, hi=31.0, charge_error=0.005)
    values.update(changed)
    return Outcome(**values)


def test_judge_passes_a_clean_strike():
    rows = qcrit.judge("wd_th22_1", [STRIKE], {0: outcome()})
    assert rows[0].fc == 30.0 and rows[0].upset == 31.0


def test_upset_at_zero_fails():
    with pytest.raises(qcrit.QcritError, match="0 fC upsets the cell"):
        qcrit.judge("wd_th22_1", [STRIKE], {0: outcome(e0=1)})


def test_no_upset_at_the_top_fails():
    with pytest.raises(qcrit.QcritError, match="400 fC does not upset"):
        qcrit.judge("wd_th22_1", [STRIKE], {0: outcome(e1=0)})


def test_pulse_charge_just_inside_the_limit_passes():
    qcrit.judge("wd_th22_1", [STRIKE], {0: outcome(charge_error=0.0099)})


def test_pulse_charge_just_past_the_limit_fails():
    with pytest.raises(qcrit.QcritError, match="integrated pulse charge differs"):
        qcrit.judge("wd_th22_1", [STRIKE], {0: outcome(charge_error=0.0101)})


def test_bracket_just_past_the_resolution_fails():
    qcrit.judge("wd_th22_1", [STRIKE], {0: outcome(lo=30.0, hi=31.0)})
    with pytest.raises(qcrit.QcritError, match="not within 1 fC"):
        qcrit.judge("wd_th22_1", [STRIKE], {0: outcome(lo=30.0, hi=31.01)})


def test_output_at_the_wrong_level_fails():
    strike = Strike("X", STATE, 0.0)
    with pytest.raises(qcrit.QcritError, match="output stood at 1"):
        qcrit.judge("wd_th22_1", [strike], {0: outcome(level=1)})


# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------
def parse(name):
    return qcrit.parse_log((CASES / name).read_text(), 2, 1, ("Z", "X"), name)


def test_log_parses():
    log = parse("good.out")
    assert log.outcomes[0] == Outcome(0, 1, 0, 38.8462, 39.4231, 0.00580425)
    assert log.outcomes[1].lo == 44.5
    assert log.outputs == {0: 3.3}
    assert log.capacitances[0, "Z"] == pytest.approx(8.50562e-15)
    assert log.retries == 0


def test_repeated_transient_is_counted():
    assert parse("aborted_repeated.out").retries == 1


@pytest.mark.parametrize("name, message", [
    ("garbled_strike.out",      "unparsed result line"),
    ("garbled_number.out",      "'4x.25', not a number"),
    ("failed_measure.out",      "a measurement failed"),
    ("missing_strike.out",      "no result of strike 1"),
    ("repeated_strike.out",     "strike 0 was reported twice"),
    ("flag_out_of_range.out",   "e0 is 2, not 0 or 1"),
    ("missing_capacitance.out", "no capacitance of X at hold point 0"),
    ("aborted_unrepeated.out",  "aborted 1 transient"),
    ("unrecovered.out",         "gave up on a transient twice"),
    ("error_line.out",          "no such vector"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(qcrit.QcritError, match=message):
        parse(name)


def test_transient_count_skips_single_points():
    assert spice.transient_count((CASES / "good.out").read_text()) == 3


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_missing_storage_label_fails():
    with pytest.raises(qcrit.QcritError, match="no storage node Z in wd_th22_1; the layout has lost its label Z"):
        qcrit.ports("wd_th22_1", CASES / "no_storage_label.spice")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wudrel.qcrit", "wd_th22_1", "--corner", TYPICAL,
                             "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "there is no netlist of wd_th22_1" in result.stderr
    assert "fc =" not in result.stdout


def test_command_line_prints_fc_and_writes_the_csv(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wudrel.qcrit", "wd_th22_1", "--corner", TYPICAL,
                             "--netlist", str(CASES / "wd_th22_1.spice"), "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    last = result.stdout.splitlines()[-1]
    assert last.startswith("fc = ")
    rows = (tmp_path / "qcrit.csv").read_text().splitlines()
    assert len(rows) == 1 + 8
    assert min(float(line.split(",")[7]) for line in rows[1:]) == float(last.split()[-1])


def test_netlist_of_another_cell_fails():
    with pytest.raises(qcrit.QcritError, match="no .subckt wd_th22n_1"):
        qcrit.ports("wd_th22n_1", CASES / "wd_th22_1.spice")


def test_signoff_environment_must_be_whole(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "x")
    with pytest.raises(qcrit.QcritError, match="SIGNOFF_VDD is 'x', not a number"):
        qcrit.from_signoff()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(qcrit.QcritError, match="SIGNOFF_HEADER not set"):
        qcrit.from_signoff()


# ----------------------------------------------------------------------------
# Whole sessions on hand-written netlists
# ----------------------------------------------------------------------------
def test_node_that_never_upsets_fails(tmp_path):
    place = qcrit.standalone("wd_th22_1", TYPICAL, CASES / "never_upset.spice", tmp_path)
    with pytest.raises(qcrit.QcritError, match="400 fC does not upset the cell"):
        qcrit.measure("wd_th22_1", place)


def test_node_that_upsets_at_zero_fails(tmp_path):
    place = qcrit.standalone("wd_th22_1", TYPICAL, CASES / "upset_at_zero.spice", tmp_path)
    with pytest.raises(qcrit.QcritError, match="0 fC upsets the cell, so it does not hold this state"):
        qcrit.measure("wd_th22_1", place)


def test_hand_netlist_gives_a_critical_charge(tmp_path):
    place = qcrit.standalone("wd_th22_1", TYPICAL, CASES / "wd_th22_1.spice", tmp_path)
    state = qcrit.hold_states("wd_th22_1")[3]
    rows, figures = qcrit.measure("wd_th22_1", place, [Strike("Z", state, 0.0)])
    assert len(rows) == 1
    assert 5 < rows[0].fc < 400
    assert rows[0].upset - rows[0].fc <= qcrit.RESOLUTION
    assert rows[0].charge_error <= qcrit.CHARGE_TOLERANCE
    assert figures["transients"] >= 4


# ----------------------------------------------------------------------------
# Second simulation and confirmation on the extracted wd_th22_1 at ss
# ----------------------------------------------------------------------------
# The point of the review's probe: A = 1, B = 0, Z high, so the output is held at 0.
PROBE_STATE = State((1, 0), 0, (0, 0))


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    place = qcrit.standalone("wd_th22_1", SLOW, extracted("wd_th22_1"), tmp_path_factory.mktemp("probe"))
    return place, qcrit.pulse_response("wd_th22_1", place, PROBE_STATE, "Z")


def test_short_pulse_moves_the_node_by_q_over_c(probe):
    _, response = probe
    assert response.sense == 1
    assert qcrit.agrees(response.change, response.charge, response.capacitance, response.sense)


def test_short_pulse_with_doubled_capacitance_fails(probe):
    _, response = probe
    assert not qcrit.agrees(response.change, response.charge, 2 * response.capacitance, response.sense)


def test_short_pulse_with_swapped_sense_fails(probe):
    _, response = probe
    assert not qcrit.agrees(response.change, response.charge, response.capacitance, -response.sense)


def test_short_pulse_carries_its_charge(probe):
    place, response = probe
    wanted = qcrit.SHORT_SHARE * response.capacitance * place.vdd
    assert response.charge == pytest.approx(wanted, rel=qcrit.CHARGE_TOLERANCE)


def test_confirmation_in_a_separate_session(probe, tmp_path):
    place, _ = probe
    strike = Strike("Z", PROBE_STATE, 0.0)
    rows, _ = qcrit.measure("wd_th22_1", place, [strike])
    fc = rows[0].fc
    again = qcrit.standalone("wd_th22_1", SLOW, extracted("wd_th22_1"), tmp_path)
    assert qcrit.confirm("wd_th22_1", again, strike, [0.9 * fc, 1.1 * fc]) == [False, True]


# Where the struck node is the output, its driven inverter already removes part
# of the charge within the 5 ps tail, so the node moves well short of Q / C.
CROSS_MISSES = {
    ("X", (0, 1), 0): "the output held low moves about 38 % short of Q / C under the short pulse",
    ("X", (1, 0), 0): "the output held low moves about 36 % short of Q / C under the short pulse",
}


def cross_cases():
    for state in qcrit.hold_states("wd_th22_1"):
        for node in ("Z", "X"):
            reason = CROSS_MISSES.get((node, state.levels, state.held))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(state, node, marks=marks, id=f"{node}-{''.join(map(str, state.levels))}-held{state.held}")


@pytest.mark.parametrize("state, node", list(cross_cases()))
def test_short_pulse_at_every_point(state, node, tmp_path):
    place = qcrit.standalone("wd_th22_1", SLOW, extracted("wd_th22_1"), tmp_path)
    response = qcrit.pulse_response("wd_th22_1", place, state, node)
    assert qcrit.agrees(response.change, response.charge, response.capacitance, response.sense)


# ----------------------------------------------------------------------------
# Agreement with Q / C
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change, holds", [
    (-1.349, True), (-1.351, False), (-0.651, True), (-0.649, False), (+1.0, False)])
def test_agreement_bound(change, holds):
    # Q / C = 1 V for a pulse that removes charge
    assert qcrit.agrees(change, 10e-15, 10e-15, 1) is holds


def test_agreement_for_added_charge():
    assert qcrit.agrees(+1.2, 10e-15, 10e-15, -1)
    assert not qcrit.agrees(-1.2, 10e-15, 10e-15, -1)


def test_agreement_without_capacitance_fails():
    with pytest.raises(qcrit.QcritError, match="must both be positive"):
        qcrit.agrees(-1.0, 10e-15, 0.0, 1)
    with pytest.raises(qcrit.QcritError, match="must both be positive"):
        qcrit.agrees(-1.0, math.nan, 10e-15, 1)
