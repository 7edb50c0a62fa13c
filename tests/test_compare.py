# ============================================================================
# test_compare.py  Kit comparison table
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import tool
from wudrel import compare
from wudrel.rules import ROOT

CASES = Path(__file__).resolve().parent / "cases" / "compare"
MADE_UP = "made_up_nor2"

# Hand reading of the kit's typical corner
KIT_CELL = "sg13g2_nor2_1"
KIT_SIZE_LINE = 5147                        # sg13g2_stdcell.lef, MACRO sg13g2_nor2_1 at line 5143
KIT_SIZE = (1.92, 3.78)
KIT_CELL_LINE = 22076                       # sg13g2_stdcell_typ_1p20V_25C.lib, cell (sg13g2_nor2_1)
KIT_RISE_LINE = 22110                       # same file, cell_rise from A at line 22105
KIT_RISE_SLEW = 0.0966                      # ns, second point of index_1
KIT_RISE_LOAD = 0.0234                      # pF, second point of index_2
KIT_RISE = 0.20404                          # ns, second row, second column


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / relative


@pytest.fixture(scope="module")
def kit():
    return compare.open_library(kit_file(compare.KIT_LIBERTY))


@pytest.fixture
def made_up():
    return compare.open_library(CASES / "made_up.lib")


# ----------------------------------------------------------------------------
# Made-up pair: one cell, constant tables, so each look-up gives its entry
# ----------------------------------------------------------------------------
def constant_table(kind, value):
    row = f'"{value:g}, {value:g}"'
    return [f"        {kind} (delay) {{", f"          values ({row}, {row});", "        }"]


def pair_library(name="wd_th12i_1", rise=(0.31, 0.22), fall=(0.26, 0.17), capacitance=(0.004, 0.003),
                 area=11.52, time_unit='"1ns"', cap_unit="(1, pf)", scale=1.0, drop=()):
    """A Liberty text with one cell. scale multiplies the index and the entries of
    the time axis, so that a library in other units can state the same figures."""
    header = {
        "time_unit": f"  time_unit : {time_unit};",
        "voltage_unit": '  voltage_unit : "1V";',
        "capacitive_load_unit": f"  capacitive_load_unit {cap_unit};",
        "nom_voltage": "  nom_voltage : 3.3;",
    }
    lines = ["library (pair) {", *(line for key, line in header.items() if key not in drop)]
    slews = ", ".join(f"{value * scale:g}" for value in (0.05, 0.2))
    loads = ", ".join(f"{value / (1.0 if cap_unit == '(1, pf)' else 1e-3):g}" for value in (0.01, 0.04))
    lines += ["  lu_table_template (delay) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }",
              f"  cell ({name}) {{", f"    area : {area:.7g};"]
    for pin, load in zip(compare.INPUTS, capacitance):
        if f"pin {pin}" not in drop:
            lines += [f"    pin ({pin}) {{", "      direction : input;",
                      f"      capacitance : {load / (1.0 if cap_unit == '(1, pf)' else 1e-3):g};", "    }"]
    lines += ["    pin (Y) {", "      direction : output;"]
    for k, pin in enumerate(compare.INPUTS):
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : combinational;"]
        if f"rise {pin}" not in drop:
            lines += constant_table("cell_rise", rise[k] * scale)
        if f"fall {pin}" not in drop:
            lines += constant_table("cell_fall", fall[k] * scale)
        lines.append("      }")
    lines += ["    }", "  }", "}"]
    return "\n".join(lines) + "\n"


def lef_text(name="wd_th12i_1", size="SIZE 2.4 BY 4.8 ;"):
    return f"VERSION 5.7 ;\nMACRO {name}\n  CLASS CORE ;\n  {size}\nEND {name}\nEND LIBRARY\n"


def pair(tmp_path, lef=None, **options):
    liberty_path = tmp_path / "pair.lib"
    liberty_path.write_text(pair_library(**options))
    lef_path = tmp_path / "wd_th12i_1.lef"
    lef_path.write_text(lef if lef is not None else lef_text())
    return compare.open_library(liberty_path), lef_path


# ----------------------------------------------------------------------------
# Against a hand reading of the kit's files
# ----------------------------------------------------------------------------
def test_kit_area_and_delay_match_hand_reading(kit):
    lef = kit_file(compare.KIT_LEF)
    lines = lef.read_text().splitlines()
    assert lines[KIT_SIZE_LINE - 1].split() == ["SIZE", "1.92", "BY", "3.78", ";"]
    assert lines[KIT_SIZE_LINE - 5].split() == ["MACRO", KIT_CELL]
    lines = kit_file(compare.KIT_LIBERTY).read_text().splitlines()
    assert lines[KIT_CELL_LINE - 1].split() == ["cell", "(sg13g2_nor2_1)", "{"]
    assert not any(line.strip().startswith("cell (") for line in lines[KIT_CELL_LINE:KIT_RISE_LINE])
    assert lines[KIT_RISE_LINE - 9].split() == ["related_pin", ":", '"A";']
    assert lines[KIT_RISE_LINE - 6].split()[0] == "cell_rise"
    assert lines[KIT_RISE_LINE - 1].split(",")[1].strip() == f"{KIT_RISE:g}"

    row = compare.figures(kit, KIT_CELL, lef)
    assert row.area == pytest.approx(KIT_SIZE[0] * KIT_SIZE[1], rel=1e-3)
    found = compare.delay(kit, KIT_CELL, "A", "rise", KIT_RISE_SLEW * 1000, KIT_RISE_LOAD * 1000)
    assert found == pytest.approx(KIT_RISE * 1000, rel=1e-3)
    assert row.supply == pytest.approx(1.2)


def test_kit_delays_match_opensta(kit, tmp_path):
    sta = tool("sta")
    (tmp_path / "top.v").write_text("module top (a, b, y);\n  input a, b;\n  output y;\n"
                                    f"  {KIT_CELL} u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    (tmp_path / "run.tcl").write_text("\n".join([
        f"read_liberty {kit.path}", "read_verilog top.v", "link_design top",
        f"set_input_transition {compare.SLEW_PS / 1000:g} [all_inputs]",
        f"set_load {compare.LOAD_FF / 1000:g} [get_ports y]",
        "report_dcalc -from u1/A -to u1/Y -digits 6",
        "report_dcalc -from u1/B -to u1/Y -digits 6", ""]))
    run = subprocess.run([sta, "-no_init", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    arcs = re.findall(r"^([AB]) [v^] -> Y ([v^]).*?^Delay = (\S+)", run.stdout, re.M | re.S)
    assert len(arcs) == 4, run.stdout
    for pin, edge, value in arcs:
        found = compare.delay(kit, KIT_CELL, pin, "rise" if edge == "^" else "fall")
        assert found == pytest.approx(float(value) * 1000, rel=1e-5), f"{pin} to Y {edge}"


# ----------------------------------------------------------------------------
# Bilinear interpolation
# ----------------------------------------------------------------------------
# At 0.1 ns and 0.02 pF: 0.2 of the way from 0.06 to 0.26 ns and half way from
# 0.01 to 0.03 pF. Row 0.06 gives 0.16 + 0.5 x 0.08 = 0.20, row 0.26 gives
# 0.34 + 0.5 x 0.10 = 0.39, and 0.20 + 0.2 x 0.19 = 0.238 ns.
HAND = 238.0


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bilinear_in_both_variable_orders(made_up, edge):
    # cell_rise is over slew by load and cell_fall over load by slew, with the same entries
    assert compare.delay(made_up, MADE_UP, "A", edge) == pytest.approx(HAND, rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_index_points_give_entries(made_up, edge):
    assert compare.delay(made_up, MADE_UP, "A", edge, 60, 30) == pytest.approx(240, rel=1e-9)
    assert compare.delay(made_up, MADE_UP, "A", edge, 20, 5) == pytest.approx(100, rel=1e-9)
    assert compare.delay(made_up, MADE_UP, "A", edge, 260, 100) == pytest.approx(700, rel=1e-9)


def test_single_axis_steps():
    index_1, index_2 = [0.0, 1.0, 3.0], [0.0, 2.0]
    values = [[0.0, 2.0], [10.0, 12.0], [30.0, 32.0]]
    assert compare.bilinear(index_1, index_2, values, 2.0, 1.0) == pytest.approx(21.0)
    assert compare.bilinear(index_1, index_2, values, 0.5, 0.5) == pytest.approx(5.5)


@pytest.mark.parametrize("slew, load", [(260.001, 20), (19.999, 20), (100, 100.001), (100, 4.999)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_point_just_outside_index_fails(made_up, edge, slew, load):
    with pytest.raises(compare.CompareError, match="lies outside the index"):
        compare.delay(made_up, MADE_UP, "A", edge, slew, load)


def test_point_outside_our_index_fails(tmp_path):
    text = pair_library().replace('index_1 ("0.05, 0.2")', 'index_1 ("0.1001, 0.2")')
    path = tmp_path / "pair.lib"
    path.write_text(text)
    lef = tmp_path / "wd_th12i_1.lef"
    lef.write_text(lef_text())
    with pytest.raises(compare.CompareError, match="0.1 lies outside the index 0.1001 to 0.2"):
        compare.figures(compare.open_library(path), "wd_th12i_1", lef)


@pytest.mark.parametrize("time_unit, cap_unit, scale", [
    ('"1ns"', "(1, pf)", 1.0),
    ('"1ps"', "(1, ff)", 1000.0),
    ('"10ps"', "(1, pf)", 100.0),
])
def test_units_come_from_the_header(tmp_path, time_unit, cap_unit, scale):
    library, lef = pair(tmp_path, time_unit=time_unit, cap_unit=cap_unit, scale=scale)
    row = compare.figures(library, "wd_th12i_1", lef)
    assert row.rise == pytest.approx(310)
    assert row.fall == pytest.approx(260)
    assert row.capacitance == pytest.approx(4)
    assert row.supply == pytest.approx(3.3)


# ----------------------------------------------------------------------------
# Larger of A and B
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rise, fall, capacitance, wanted", [
    ((0.31, 0.22), (0.26, 0.17), (0.004, 0.003), (310, 260, 4)),
    ((0.21, 0.32), (0.16, 0.27), (0.003, 0.005), (320, 270, 5)),
    ((0.31, 0.22), (0.16, 0.27), (0.003, 0.005), (310, 270, 5)),
    ((0.21, 0.32), (0.26, 0.17), (0.004, 0.003), (320, 260, 4)),
])
def test_larger_of_a_and_b(tmp_path, rise, fall, capacitance, wanted):
    library, lef = pair(tmp_path, rise=rise, fall=fall, capacitance=capacitance)
    row = compare.figures(library, "wd_th12i_1", lef)
    assert (row.rise, row.fall, row.capacitance) == pytest.approx(wanted)


def test_slowest_arc_of_one_pin(tmp_path):
    # A second timing group from A, as a cell with two arcs of other sense would have
    text = pair_library()
    second = ["      timing () {", '        related_pin : "A";', "        timing_type : combinational;",
              *constant_table("cell_rise", 0.35), *constant_table("cell_fall", 0.05), "      }"]
    text = text.replace("      direction : output;\n", "      direction : output;\n" + "\n".join(second) + "\n")
    path = tmp_path / "pair.lib"
    path.write_text(text)
    library = compare.open_library(path)
    assert compare.delay(library, "wd_th12i_1", "A", "rise") == pytest.approx(350)
    assert compare.delay(library, "wd_th12i_1", "A", "fall") == pytest.approx(260)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_missing_cell_fails(tmp_path):
    library, lef = pair(tmp_path)
    with pytest.raises(compare.CompareError, match="pair.lib has no cell wd_th12_1"):
        compare.figures(library, "wd_th12_1", lef)


@pytest.mark.parametrize("drop, message", [
    ("pin B", "cell wd_th12i_1 has 0 pins B, not one"),
    ("rise B", "wd_th12i_1 has no cell_rise table from B to Y"),
    ("fall A", "wd_th12i_1 has no cell_fall table from A to Y"),
    ("time_unit", "no time_unit"),
    ("voltage_unit", "no voltage_unit"),
    ("capacitive_load_unit", "0 capacitive_load_unit attributes, not one"),
    ("nom_voltage", "no nom_voltage"),
])
def test_missing_part_fails(tmp_path, drop, message):
    with pytest.raises(compare.CompareError, match=re.escape(message)):
        library, lef = pair(tmp_path, drop=(drop,))
        compare.figures(library, "wd_th12i_1", lef)


def test_missing_table_of_made_up_cell_fails(made_up):
    with pytest.raises(compare.CompareError, match="made_up_nor2 has no cell_rise table from B to Y"):
        compare.figures(made_up, MADE_UP, CASES / "made_up.lef")


@pytest.mark.parametrize("time_unit, message", [('"1fortnight"', "time_unit"), ('"ns"', "time_unit")])
def test_unknown_unit_fails(tmp_path, time_unit, message):
    with pytest.raises(compare.CompareError, match=message):
        pair(tmp_path, time_unit=time_unit)


@pytest.mark.parametrize("lef, message", [
    (lef_text(size=""), "MACRO wd_th12i_1 has no SIZE"),
    (lef_text(size="SIZE 2.4 4.8 ;"), "wd_th12i_1.lef:4: unparsed SIZE line"),
    (lef_text(size="SIZE 2.4 BY wide ;"), "wd_th12i_1.lef:4: unparsed SIZE line"),
    (lef_text(name="wd_th22_1"), "has no MACRO wd_th12i_1"),
])
def test_bad_lef_fails(tmp_path, lef, message):
    library, path = pair(tmp_path, lef=lef)
    with pytest.raises(compare.CompareError, match=re.escape(message)):
        compare.figures(library, "wd_th12i_1", path)


def test_missing_lef_fails(tmp_path):
    library, _ = pair(tmp_path)
    with pytest.raises(compare.CompareError, match="cannot read LEF"):
        compare.figures(library, "wd_th12i_1", tmp_path / "none.lef")


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("area : 11.52;", "area : 11.52"),
    lambda text: text.replace("pin (A) {", "pin (A {"),
    lambda text: text + "}\n",
    lambda text: "",
    lambda text: text.replace("library (pair) {", "libary (pair) {"),
])
def test_garbled_liberty_fails(tmp_path, garble):
    path = tmp_path / "pair.lib"
    path.write_text(garble(pair_library()))
    with pytest.raises(compare.CompareError, match="pair.lib: "):
        compare.open_library(path)


def test_binary_liberty_fails(tmp_path):
    path = tmp_path / "pair.lib"
    path.write_bytes(b"\xff\xfe\x00library")
    with pytest.raises(compare.CompareError, match="cannot read Liberty"):
        compare.open_library(path)


# ----------------------------------------------------------------------------
# Area of the Liberty against the LEF
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_area_just_over_one_percent_off_fails(tmp_path, ratio):
    library, lef = pair(tmp_path, area=11.52 * ratio)
    with pytest.raises(compare.CompareError, match="more than 1% apart"):
        compare.figures(library, "wd_th12i_1", lef)


@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_area_just_under_one_percent_off_passes(tmp_path, ratio):
    library, lef = pair(tmp_path, area=11.52 * ratio)
    assert compare.figures(library, "wd_th12i_1", lef).area == pytest.approx(11.52)


# ----------------------------------------------------------------------------
# Command line and RST text
# ----------------------------------------------------------------------------
def kit_pair(tmp_path):
    kit = tmp_path / "kit.lib"
    kit.write_text(pair_library(name=KIT_CELL, rise=(0.18, 0.17), fall=(0.11, 0.10),
                                capacitance=(0.003, 0.0031), area=7.2576))
    kit_lef = tmp_path / "kit.lef"
    kit_lef.write_text(lef_text(KIT_CELL, "SIZE 1.92 BY 3.78 ;"))
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "wd_th12i_1.lef").write_text(lef_text())
    ours = tmp_path / "ours.lib"
    ours.write_text(pair_library())
    return ["--liberty", str(ours), "--lef-dir", str(tmp_path / "lef"),
            "--kit-liberty", str(kit), "--kit-lef", str(kit_lef)]


def test_command_line_writes_table(tmp_path):
    out = tmp_path / "kit_comparison.rst"
    assert compare.main([*kit_pair(tmp_path), "--out", str(out), "wd_th12i_1"]) == 0
    text = out.read_text()
    head = " ".join(text.splitlines()[:8])
    assert "Generated by wudrel/compare.py from ours.lib" in head
    assert all(name in head for name in ("wd_th12i_1.lef", "kit.lib", "kit.lef"))
    rows = [line.split() for line in text.splitlines() if line.startswith(("wd_", "sg13g2_"))]
    assert rows == [["wd_th12i_1", "3.3", "11.52", "310.0", "260.0", "4.00"],
                    [KIT_CELL, "3.3", "7.26", "180.0", "110.0", "3.10"]]


def test_command_line_fails_on_missing_cell(tmp_path, capsys):
    out = tmp_path / "kit_comparison.rst"
    assert compare.main([*kit_pair(tmp_path), "--out", str(out), "wd_th12_1", "wd_th12i_1"]) == 1
    assert "ours.lib has no cell wd_th12_1" in capsys.readouterr().err
    assert not out.exists()


def test_command_line_refuses_cell_without_counterpart(tmp_path, capsys):
    out = tmp_path / "kit_comparison.rst"
    assert compare.main([*kit_pair(tmp_path), "--out", str(out), "wd_th22_1"]) == 1
    assert "wd_th22_1 has no kit counterpart" in capsys.readouterr().err


def test_kit_path_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(compare.CompareError, match="PDK_ROOT is not set"):
        compare.kit_path(compare.KIT_LIBERTY)


# ----------------------------------------------------------------------------
# The committed table against the build
# ----------------------------------------------------------------------------
def test_committed_table_is_that_of_the_build(tmp_path):
    # Like signoff's rebuilt check for the views: make update-views writes the
    # committed table, and a stale one fails here.
    built = ROOT / "build" / "lib" / "wudrel_typ_3p30V_25C.lib"
    if not built.is_file():
        pytest.fail(f"{built} is missing: `make lib` writes it")
    out = tmp_path / "kit_comparison.rst"
    assert compare.main(["--liberty", str(built), "--lef-dir", str(ROOT / "build" / "lef"),
                         "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "doc" / "kit_comparison.rst").read_text()
