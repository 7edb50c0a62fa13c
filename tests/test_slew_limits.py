# ============================================================================
# test_slew_limits.py  Slew and load limits of the Liberty files
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

from conftest import TYPICAL, synthetic_figures, tool
from wudrel import char, deck, liberty, spice, thmn

ROOT = Path(__file__).resolve().parent.parent
CELL = "wd_th22n_1"
NS, PF = 1e-9, 1e-12
LIMIT = char.SLEWS[-1]
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")


# ----------------------------------------------------------------------------
# Made-up libraries
# ----------------------------------------------------------------------------
def slow_results(factor=5.0):
    """Figures of every logic cell, with the output slews of wd_th22n_1 made factor times slower."""
    results = {name: char.tables(synthetic_figures(name)) for name in sorted(thmn.CELLS)}
    for arc in results[CELL]["arcs"]:
        arc["slew"] = [[value * factor for value in row] for row in arc["slew"]]
    return results


def library(results=None, constraint_grid=char.CONSTRAINT_SLEWS):
    results = results or slow_results()
    areas = {name: 10.0 + k for k, name in enumerate(sorted([*results, "wd_tap"]))}
    return liberty.library_text(TYPICAL, results, areas, (char.SLEWS, char.LOADS), constraint_grid)


def output_pin(text, cell=CELL):
    written = liberty.parse(text)
    found = thmn.lookup(cell)
    return written, written.one("cell", cell).one("pin", found.output)


def max_capacitance(text, cell=CELL):
    return float(output_pin(text, cell)[1].get("max_capacitance"))


def with_max_capacitance(text, value, cell=CELL):
    """text with the max_capacitance of the cell's output replaced by value, in pF."""
    start = text.index(f"  cell ({cell}) {{")
    at = text.index("max_capacitance : ", start)
    end = text.index(";", at)
    return text[:at] + f"max_capacitance : {value!r}" + text[end:]


# ----------------------------------------------------------------------------
# Load at which a slew row reaches the limit
# ----------------------------------------------------------------------------
def test_crossing_against_hand_calculation():
    # 1.0 ns at 0.02 pF, 2.0 ns at 0.04 pF: 1.6 ns at 0.02 + 0.6 x 0.02 = 0.032 pF
    loads = [0.01, 0.02, 0.04]
    assert liberty.crossing(loads, [0.5, 1.0, 2.0], 1.6) == pytest.approx(0.032)


def test_row_that_stays_at_the_limit_keeps_the_last_load():
    assert liberty.crossing([0.01, 0.02, 0.04], [0.5, 1.0, 1.6], 1.6) == 0.04


def test_row_just_past_the_limit_at_the_last_load():
    found = liberty.crossing([0.01, 0.02, 0.04], [0.5, 1.0, 1.6 * (1 + 1e-6)], 1.6)
    assert 0.0399 < found < 0.04


def test_row_past_the_limit_at_the_least_load_fails():
    with pytest.raises(liberty.LibertyError, match="at the least load"):
        liberty.crossing([0.01, 0.02], [1.7, 2.0], 1.6)


@pytest.mark.parametrize("order", [0, 1])
def test_least_load_over_rows_in_both_orders(order):
    rows = [[0.5, 1.0, 2.0], [0.5, 0.9, 1.4]]
    arcs = [{"slew": [rows[order]]}, {"slew": [rows[1 - order]]}]
    result = {"cell": CELL, "grid": [[0.1], [0.01, 0.02, 0.04]], "arcs": arcs}
    assert liberty.slew_limited_load(result, 1.6) == pytest.approx(0.032)


def test_cell_without_slew_table_fails():
    with pytest.raises(liberty.LibertyError, match="no output slew table"):
        liberty.slew_limited_load({"cell": CELL, "grid": [[0.1], [0.01]], "arcs": []}, 1.6)


@pytest.mark.parametrize("value, printed", [(0.1333698, 0.13336), (0.16, 0.16), (2.00009e-3, 2.0000e-3)])
def test_printed_down_never_rounds_up(value, printed):
    found = liberty.printed_down(value)
    assert found == pytest.approx(printed, rel=1e-12)
    assert float(liberty.fmt(found)) <= value


def test_printed_down_of_no_load_fails():
    with pytest.raises(liberty.LibertyError, match="not positive"):
        liberty.printed_down(0.0)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------
def test_slow_output_gets_a_load_inside_the_grid():
    text = library()
    assert f"default_max_transition : {liberty.fmt(LIMIT / NS)};" in text
    found = max_capacitance(text)
    assert char.LOADS[0] / PF < found < char.LOADS[-1] / PF
    assert liberty.slew_faults(liberty.parse(text)) == []
    # The other cells are fast enough for the whole grid.
    assert max_capacitance(text, "wd_th22_1") == pytest.approx(char.LOADS[-1] / PF)


def test_slew_at_max_capacitance_meets_the_limit():
    text = library()
    written, pin = output_pin(text)
    load = float(pin.get("max_capacitance"))
    worst = 0.0
    for timing in pin.all("timing"):
        for group in timing.groups:
            if group.kind.endswith("_transition"):
                table = liberty.table(group, liberty.templates(written), "slew")
                worst = max(worst, *(liberty.interpolated(table.index_2, row, load) for row in table.values))
    assert worst <= LIMIT / NS
    assert worst == pytest.approx(LIMIT / NS, rel=1e-4)


def test_max_capacitance_just_past_the_limit_fails():
    text = library()
    load = max_capacitance(text)
    assert liberty.slew_faults(liberty.parse(with_max_capacitance(text, load * 0.999))) == []
    faults = liberty.slew_faults(liberty.parse(with_max_capacitance(text, load * 1.001)))
    assert faults and "past default_max_transition" in faults[0]


def test_writer_refuses_a_load_past_the_limit(monkeypatch):
    computed = liberty.slew_limited_load
    monkeypatch.setattr(liberty, "slew_limited_load",
                        lambda result, limit: computed(result, limit) * (1.001 if result["cell"] == CELL else 1))
    with pytest.raises(liberty.LibertyError, match="past default_max_transition"):
        library()


def test_max_capacitance_past_the_grid_fails():
    text = library()
    faults = liberty.slew_faults(liberty.parse(with_max_capacitance(text, 0.2, "wd_th22_1")))
    assert faults and "outside the index" in faults[0]


def test_constraint_index_short_of_the_limit_fails():
    results = slow_results()
    results[CELL]["constraint_grid"] = [value * NS for value in (0.05, 0.2, 0.8)]
    with pytest.raises(liberty.LibertyError, match="index_1 ends at 0.8"):
        library(results)


def test_library_without_max_transition_fails():
    text = library().replace(f"  default_max_transition : {liberty.fmt(LIMIT / NS)};\n", "")
    assert liberty.slew_faults(liberty.parse(text)) == ["the library has no default_max_transition"]


def test_output_without_max_capacitance_fails():
    text = re.sub(r"\n\s*max_capacitance : [^;]*;", "", library(), count=1)
    assert any("no max_capacitance" in fault for fault in liberty.slew_faults(liberty.parse(text)))


@pytest.mark.parametrize("function, faults", [('"1"', 0), ('"0"', 0), ('"(A)"', 1)])
def test_only_a_tie_output_goes_without_max_capacitance(function, faults):
    text = ("library (l) { default_max_transition : 1.6; cell (c) { pin (Y) { direction : output; "
            f"function : {function}; }} }} }}")
    assert len(liberty.slew_faults(liberty.parse(text))) == faults


def test_garbled_max_capacitance_fails():
    text = with_max_capacitance(library(), 0.1).replace("max_capacitance : 0.1;", "max_capacitance : 0.1x;")
    with pytest.raises(liberty.LibertyError, match="not a list of numbers"):
        liberty.slew_faults(liberty.parse(text))


def test_constraint_grid_reaches_the_last_slew():
    assert char.CONSTRAINT_SLEWS[-1] == LIMIT


def test_slowest_constraint_edge_starts_after_the_history():
    # At the low end of the bracket, the second event's slowest ramp starts
    # after the last edge of the history has ended.
    start = deck.GAP_LEAD + deck.GAP_BRACKET[0] - deck.ramp(char.CONSTRAINT_SLEWS[-1]) / 2
    assert start > deck.ramp(deck.QUICK) / 2


# ----------------------------------------------------------------------------
# OpenSTA's slew check
# ----------------------------------------------------------------------------
def opensta_violations(tmp_path, text, load):
    lib = tmp_path / "wudrel_typ_3p30V_25C.lib"
    lib.write_text(text)
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (a, b, reset_b, x);\n  input a, b, reset_b;\n  output x;\n"
                       f"  {CELL} u1 (.A(a), .B(b), .RESET_B(reset_b), .X(x));\nendmodule\n")
    script = (f"read_liberty {lib}\nread_verilog {netlist}\nlink_design top\n"
              f"set_input_transition {LIMIT / NS!r} [all_inputs]\n"
              f"set_load {load!r} [get_ports x]\n"
              "report_check_types -max_slew -violators\n")
    result = subprocess.run([tool("sta"), "-no_init", "-exit"], input=script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    output = result.stdout + result.stderr
    assert not re.search(r"(?im)^\s*error", output), output
    return output


def test_opensta_reports_a_net_driven_past_the_limit(tmp_path):
    text = library()
    output = opensta_violations(tmp_path, text, max_capacitance(text) * 1.02)
    assert re.search(r"(?m)^u1/X\s.*\(VIOLATED\)", output), output


def test_opensta_passes_a_net_just_inside_the_limit(tmp_path):
    text = library()
    output = opensta_violations(tmp_path, text, max_capacitance(text) * 0.98)
    assert "VIOLATED" not in output, output


# ----------------------------------------------------------------------------
# Built library
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_built_library_meets_its_slew_limit(corner):
    path = ROOT / "lib" / f"wudrel_{corner}.lib"
    written = liberty.read(path)
    assert liberty.slew_faults(written) == []
    assert float(written.get("default_max_transition")) == pytest.approx(LIMIT / NS)


# At ss the outputs pass 1.6 ns below 0.16 pF. A second simulation of
# wd_th22n_1, driven at 1.6 ns into its max_capacitance, must give its slowest
# output slew within 5 % of 1.6 ns: a load off by a factor of 2 would miss by
# more than 30 %, and the fall's load, taken for the rise's, by about 10 %.
def test_max_capacitance_against_a_second_simulation(tmp_path):
    setup = spice.read_config()
    corner = setup.corners["slow_3p00V_125C"]
    written = liberty.read(ROOT / "lib" / f"wudrel_{corner.name}.lib")
    load = float(written.one("cell", CELL).one("pin", "X").get("max_capacitance")) * PF
    assert load < char.LOADS[-1]
    kit = spice.find_kit(setup.kit)
    figures = char.measure_arcs(CELL, corner, kit, char.EXTRACTED, tmp_path, ((LIMIT,), (load,)), second=None)
    slews = [point["slew"] for key, point in figures["points"].items() if key[0] == "arc"]
    assert max(slews) == pytest.approx(LIMIT, rel=0.05)
