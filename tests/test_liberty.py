# ============================================================================
# test_liberty.py  Liberty writer, reader and statetables
# ============================================================================

import json
import re
import subprocess

import pytest

from conftest import TYPICAL, synthetic_figures, synthetic_library, tool
from wudrel import char, liberty, plan, thmn

CELL = "wd_th22n_1"
HYSTERESIS = sorted(name for name, cell in thmn.CELLS.items() if cell.hysteresis)


# ----------------------------------------------------------------------------
# Statetable against the THmn definition
# ----------------------------------------------------------------------------
def test_th22n_statetable_rows():
    rows = liberty.statetable_rows(CELL)
    assert liberty.statetable_inputs(CELL) == ("A", "B", "RESET_B")
    assert liberty.statetable_text(rows) == (
        "- - L : - : H, L L H : - : H, L H H : - : N, H L H : - : N, H H H : - : L")


@pytest.mark.parametrize("name", HYSTERESIS)
def test_statetable_follows_definition(name):
    rows = liberty.statetable_rows(name)
    assert liberty.statetable_faults(name, liberty.statetable_inputs(name), liberty.STORAGE_NODE, rows) == []


@pytest.mark.parametrize("name", HYSTERESIS)
def test_statetable_with_a_missing_row_fails(name):
    rows = liberty.statetable_rows(name)
    for at in range(len(rows)):
        fewer = rows[:at] + rows[at + 1:]
        faults = liberty.statetable_faults(name, liberty.statetable_inputs(name), liberty.STORAGE_NODE, fewer)
        assert any(fault.startswith("no row for") for fault in faults), f"row {at} of {name}"


def test_statetable_with_a_wrong_row_fails():
    rows = [list(row) for row in liberty.statetable_rows(CELL)]
    rows[-1][2] = "N"           # A and B high would hold instead of setting
    faults = liberty.statetable_faults(CELL, liberty.statetable_inputs(CELL), "Z", rows)
    assert faults == ["A=1 B=1 RESET_B=1 Z=1 gives Z=1, and the THmn definition gives 0"]


def test_statetable_with_other_pins_fails():
    rows = liberty.statetable_rows(CELL)
    assert "are not the pins" in liberty.statetable_faults(CELL, ("A", "B", "C"), "Z", rows)[0]
    assert "is not the storage node" in liberty.statetable_faults(CELL, ("A", "B", "RESET_B"), "IQ", rows)[0]


@pytest.mark.parametrize("text", ["L L H : - : Q", "L L : - : H", "L L H : H", "L X H : - : H"])
def test_garbled_statetable_row_fails(text):
    with pytest.raises(liberty.LibertyError, match="statetable row 1"):
        liberty.read_statetable(text, 3)


def test_no_statetable_without_hysteresis():
    with pytest.raises(liberty.LibertyError, match="no hysteresis"):
        liberty.statetable_rows("wd_th12i_1")


@pytest.mark.parametrize("name, text", [("wd_th12_1", "(A | B)"), ("wd_th12i_1", "!(A | B)"),
                                        ("wd_th22n_1", "!Z"), ("wd_th33n_1", "!Z")])
def test_function(name, text):
    assert liberty.function(name) == text


# ----------------------------------------------------------------------------
# Written library read back
# ----------------------------------------------------------------------------
def test_written_statetables_read_back(typical_lib):
    library = liberty.read(typical_lib)
    for name in HYSTERESIS:
        assert liberty.check_statetable(library, name) == []


def test_written_table_with_a_missing_row_fails(tmp_path, typical_lib):
    text = typical_lib.read_text().replace("L H H : - : N, ", "", 1)
    path = tmp_path / "missing_row.lib"
    path.write_text(text)
    faults = liberty.check_statetable(liberty.read(path), CELL)
    assert faults == ["no row for A=0 B=1 RESET_B=1 Z=0", "no row for A=0 B=1 RESET_B=1 Z=1"]


def test_written_cell_groups(typical_lib):
    library = liberty.read(typical_lib)
    assert library.get("nom_voltage") == "3.3"
    assert ("voltage_map", ["VDD", "3.3"]) in library.complex
    tap = library.one("cell", "wd_tap")
    assert [group.kind for group in tap.groups] == ["pg_pin", "pg_pin"]
    cell = library.one("cell", CELL)
    output = cell.one("pin", "X")
    assert output.get("function") == "!Z"
    assert cell.one("pin", "Z").get("direction") == "internal"
    kinds = sorted((timing.get("related_pin"), timing.get("timing_type"))
                   for timing in output.all("timing"))
    assert kinds == [("A", "combinational"), ("B", "combinational"),
                     ("RESET_B", "clear"), ("RESET_B", "combinational")]
    constraints = sorted((timing.get("related_pin"), timing.get("timing_type"))
                         for timing in cell.one("pin", "RESET_B").all("timing"))
    assert constraints == [("A", "recovery_falling"), ("A", "removal_falling"),
                           ("B", "recovery_falling"), ("B", "removal_falling")]
    assert len(cell.all("leakage_power")) == len(plan.leakage_states(CELL)) == 10


def test_written_tie_and_filler(typical_lib):
    library = liberty.read(typical_lib)
    tie = library.one("cell", "wd_tie")
    assert tie.get("cell_leakage_power") == "3"
    assert [(pin.name, pin.get("direction"), pin.get("function")) for pin in tie.all("pin")] == [
        ("L_HI", "output", "1"), ("L_LO", "output", "0")]
    assert not tie.all("leakage_power")
    filler = library.one("cell", "wd_fill_1")
    assert [group.kind for group in filler.groups] == ["pg_pin", "pg_pin"]


@pytest.mark.parametrize("name, function", [("wd_inv_2", "!(A)"), ("wd_buf_4", "(A)"),
                                            ("wd_th12_1", "(A | B)"), ("wd_th12i_1", "!(A | B)")])
def test_functions_without_hysteresis(name, function, typical_lib):
    cell = liberty.read(typical_lib).one("cell", name)
    output = thmn.lookup(name).output
    assert cell.one("pin", output).get("function") == function
    assert {timing.get("timing_sense") for timing in cell.one("pin", output).all("timing")} == {
        "negative_unate" if thmn.lookup(name).inverting else "positive_unate"}


def test_tables_read_back(typical_lib):
    library = liberty.read(typical_lib)
    templates = liberty.templates(library)
    written = char.tables(synthetic_figures(CELL))
    for timing in library.one("cell", CELL).one("pin", "X").all("timing"):
        related = timing.get("related_pin")
        for group in timing.groups:
            edge = group.kind.replace("cell_", "").replace("_transition", "")
            arc, = [arc for arc in written["arcs"] if arc["related"] == related and arc["edge"] == edge]
            key = "delay" if group.kind.startswith("cell_") else "slew"
            found = liberty.table(group, templates, group.kind)
            assert found.index_1 == pytest.approx([s * 1e9 for s in char.SLEWS])
            flat = [value for row in found.values for value in row]
            assert flat == pytest.approx([value * 1e9 for row in arc[key] for value in row], rel=1e-4)


def test_writer_refuses_a_statetable_with_a_missing_row(monkeypatch):
    rows = liberty.statetable_rows
    monkeypatch.setattr(liberty, "statetable_rows", lambda cell: rows(cell)[:-1])
    with pytest.raises(liberty.LibertyError, match="wd_th22n_1 at typ_3p30V_25C: the written statetable "
                                                   "is wrong: no row for A=1 B=1 RESET_B=1 Z=0"):
        synthetic_library([CELL])


def test_no_area_fails():
    with pytest.raises(liberty.LibertyError, match="no area for wd_th22n_1"):
        synthetic_library([CELL], areas={"wd_tap": 5.0})


# ----------------------------------------------------------------------------
# OpenSTA and Yosys
# ----------------------------------------------------------------------------
def opensta(path, cell):
    script = f"read_liberty {path}\nreport_lib_cell wudrel_typ_3p30V_25C/{cell}\n"
    result = subprocess.run([tool("sta"), "-no_init", "-exit"], input=script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout + result.stderr


def test_opensta_reads_statetable(typical_lib):
    text = opensta(typical_lib, CELL)
    assert not re.search(r"(?im)^\s*(warning|error)", text), text
    assert re.search(r"X output function=!Z", text)
    assert re.search(r"Z internal", text)
    assert re.search(r"RESET_B -> X\s+Reg Set/Clr", text)


def test_opensta_reads_statetable_rows(tmp_path, typical_lib):
    # OpenSTA parses every row: one with an input too few draws its warning
    path = tmp_path / "short_row.lib"
    path.write_text(typical_lib.read_text().replace("L H H : - : N", "L H : - : N", 1))
    assert re.search(r"table row has 2 input values but 3 are required", opensta(path, CELL))


def test_yosys_reads_library(tmp_path, typical_lib):
    out = tmp_path / "cells.json"
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {typical_lib}; write_json {out}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    modules = json.loads(out.read_text())["modules"]
    ports = {pin: port["direction"] for pin, port in modules[CELL]["ports"].items()}
    assert ports == {"A": "input", "B": "input", "RESET_B": "input", "X": "output"}


def test_yosys_fails_on_garbled_library(tmp_path, typical_lib):
    path = tmp_path / "garbled.lib"
    path.write_text(typical_lib.read_text().replace("area :", "area ::", 1))
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("library (x) { a : 1; ", "expected"),
    ("library (x) { a : 1 }", "no closing"),
    ("library (x) { a ; }", "neither an attribute nor a group"),
    ("library (x) { } extra", "text after"),
    ("cell (x) { }", "does not start with a library"),
    ("library (x) { a : ; }", "has no value"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.parse(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read Liberty"):
        liberty.read(tmp_path / "nokit.lib")


def test_table_entry_off_the_index_fails(typical_lib):
    library = liberty.read(typical_lib)
    timing = library.one("cell", CELL).one("pin", "X").all("timing")[0]
    found = liberty.table(timing.all("cell_rise")[0] if timing.all("cell_rise") else timing.all("cell_fall")[0],
                          liberty.templates(library), "arc")
    assert found.at(0.1, 0.02) == found.values[2][3]
    with pytest.raises(liberty.LibertyError, match="no entry at"):
        found.at(0.15, 0.02)


def test_short_values_fail():
    text = ('library (x) { lu_table_template (t) { variable_1 : input_net_transition; '
            'variable_2 : total_output_net_capacitance; index_1 ("1, 2"); index_2 ("1, 2"); } '
            'cell (c) { pin (X) { timing () { cell_rise (t) { values ("1, 2", "3"); } } } } }')
    library = liberty.parse(text)
    group = library.one("cell", "c").one("pin", "X").all("timing")[0].all("cell_rise")[0]
    with pytest.raises(liberty.LibertyError, match="not 2 x 2"):
        liberty.table(group, liberty.templates(library), "arc")


def test_binary_liberty_fails(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (l) { \xff\xfe }")
    with pytest.raises(liberty.LibertyError, match="binary.lib: the Liberty is not text"):
        liberty.read(path)
