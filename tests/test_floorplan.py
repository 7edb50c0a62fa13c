# ============================================================================
# test_floorplan.py  Row pairs, supplies, resets and spares of the demonstrator
# ============================================================================

import copy
import json
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import tool
from wudrel import demo, floorplan
from wudrel.floorplan import FloorplanError
from wudrel.rules import ROOT

DATABASE = ROOT / "build" / "demo" / "ncl_demo.odb"
EDITS = Path(__file__).resolve().parent / "cases" / "floorplan" / "edits.py"
MOVED = "a_even_r1_t0"
STRAP_GROUP = "A_ODD"
PIN_GROUP = "B_EVEN"
FILLER_GROUP = "A_EVEN"
OTHER_SUPPLY = "VDD_B_EVEN"


def required(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: `make demo` writes it")
    return path


@pytest.fixture(scope="module")
def layout():
    return floorplan.read_layout(required(DATABASE))


@pytest.fixture(scope="module")
def description():
    return floorplan.described()


def problems_of(layout, description):
    return floorplan.check(layout, description, floorplan.half_rail(layout["units"]))


# ----------------------------------------------------------------------------
# Facts of the built layout
# ----------------------------------------------------------------------------
def instances(layout):
    return {inst["name"]: inst for inst in layout["instances"]}


def pairs(layout, description):
    """{group: (upper row, lower row)} of the built layout, top first."""
    rows = sorted(layout["rows"], key=lambda row: -row["y0"])
    return {group.name: (rows[2 * k], rows[2 * k + 1]) for k, group in enumerate(description.groups)}


def row_of(layout, inst):
    return next(row for row in layout["rows"] if row["y0"] == inst["y0"] and row["x0"] <= inst["x0"] < row["x1"])


def fillers_in(layout, rows):
    """Fillers inside the given rows, none at a row end, by name."""
    return sorted(inst["name"] for inst in layout["instances"]
                  if inst["name"].startswith("FILLER_") and any(
                      row["y0"] == inst["y0"] and row["x0"] < inst["x0"] and inst["x1"] < row["x1"] for row in rows))


def supply_pin(inst):
    return next(pin["name"] for pin in inst["pins"] if pin["use"] == "POWER")


def group(description, name):
    return next(group for group in description.groups if group.name == name)


def um(value, layout):
    return f"{value / layout['units']:g}"


# ----------------------------------------------------------------------------
# Built database
# ----------------------------------------------------------------------------
def test_built_database_passes(layout, description):
    assert problems_of(layout, description) == []


def test_every_described_instance_placed(layout):
    described = {inst.name: inst.cell for inst in demo.build(demo.read_description()).instances}
    placed = instances(layout)
    assert {name: placed.get(name, {}).get("master") for name in described} == described


def test_reversed_lists_pass(layout, description):
    turned = {**layout, "rows": layout["rows"][::-1], "instances": layout["instances"][::-1]}
    assert problems_of(turned, description) == []


def test_group_without_rows_fails(layout, description):
    lowest = pairs(layout, description)["B_EVEN"]
    trimmed = {**layout, "rows": [row for row in layout["rows"] if row not in lowest]}
    found = problems_of(trimmed, description)
    assert "B_EVEN: no rows" in found
    assert f"{len(layout['rows']) - 2} rows, where 5 groups take 10" in found


# ----------------------------------------------------------------------------
# Faulty copies of the built database
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def cases(layout, description, tmp_path_factory):
    """Edited copies written by one OpenROAD run, with each case's expected
    problems and whether they are the whole list."""
    placed = instances(layout)
    pair = pairs(layout, description)
    plan, expected = {}, {}

    upper, lower = pair["A_ODD"]
    plan["rows_overlap"] = [["shift_row", upper["name"], -(upper["y1"] - upper["y0"]) // 13]]
    expected["rows_overlap"] = ([f"rows {upper['name']} and {lower['name']} overlap"], False)

    filler = placed[fillers_in(layout, layout["rows"])[0]]
    row = row_of(layout, filler)
    plan["empty_site"] = [["remove", filler["name"]]]
    expected["empty_site"] = ([f"{row['name']}: gap of {um(filler['x1'] - filler['x0'], layout)} um "
                               f"at x = {um(filler['x0'], layout)} um"], True)

    own = group(description, FILLER_GROUP).supply
    filler = placed[fillers_in(layout, pair[FILLER_GROUP])[0]]
    pin = supply_pin(filler)
    plan["filler_off_supply"] = [["disconnect", filler["name"], pin]]
    expected["filler_off_supply"] = ([f"{filler['name']}/{pin}: on no net, not {own}"], True)
    plan["filler_on_other_supply"] = [["connect", filler["name"], pin, OTHER_SUPPLY]]
    expected["filler_on_other_supply"] = ([f"{filler['name']}/{pin}: on {OTHER_SUPPLY}, not {own}"], True)

    assert placed["a_odd_f1_t0"]["master"] == "wd_th22n_1"
    plan["reset_across"] = [["connect", "a_odd_f1_t0", "RESET_B", "RST_N_B_ODD"]]
    expected["reset_across"] = (["RST_N_B_ODD reaches a_odd_f1_t0/RESET_B, not only the reset driver b_odd_reset_buf",
                                 "a_odd_f1_t0/RESET_B: on RST_N_B_ODD, not a_odd_reset_b from a_odd_reset_buf"], True)

    # every RESET_B pin of A_ODD on the output of B_ODD's driver
    moved = sorted(inst["name"] for inst in layout["instances"] if inst["name"].startswith("a_odd_")
                   and any(pin["name"] == "RESET_B" for pin in inst["pins"]))
    assert len(moved) == 12 and placed["b_odd_reset_buf"]["master"] == "wd_buf_4"
    plan["reset_moved"] = [["connect", name, "RESET_B", "b_odd_reset_b"] for name in moved]
    expected["reset_moved"] = (sorted(
        ["a_odd_reset_b from a_odd_reset_buf reaches no RESET_B pin"]
        + [f"b_odd_reset_b from b_odd_reset_buf reaches {name}/RESET_B of A_ODD" for name in moved]
        + [f"{name}/RESET_B: on b_odd_reset_b, not a_odd_reset_b from a_odd_reset_buf" for name in moved]), "sorted")

    driver = placed["a_even_reset_buf"]
    plan["driver_moved"] = [["move", driver["name"], driver["x0"], target_row(layout, description)["y0"],
                             target_row(layout, description)["orient"]]]
    expected["driver_moved"] = (["A_EVEN: reset driver a_even_reset_buf stands in the rows of BASE, "
                                 "not in those of A_EVEN",
                                 "a_even_reset_buf: stands in the rows of BASE, not in those of A_EVEN"], False)
    plan["driver_off_supply"] = [["connect", driver["name"], supply_pin(driver), "VDD"]]
    expected["driver_off_supply"] = ([f"a_even_reset_buf/{supply_pin(driver)}: on VDD, not VDD_A_EVEN",
                                      f"A_EVEN: reset driver a_even_reset_buf/{supply_pin(driver)} on VDD, "
                                      "not VDD_A_EVEN"], True)

    # spare inputs floating, on a logic net and on the wrong tie output
    assert placed["base_spare_th22n_1"]["master"] == "wd_th22n_1"
    plan["spare_floating"] = [["disconnect", "base_spare_th22n_1", "A"]]
    expected["spare_floating"] = (["spare base_spare_th22n_1/A: floats, held by no wd_tie"], True)
    plan["spare_off_tie"] = [["connect", "base_spare_th12_1", "B", "o_r1_t0"]]
    expected["spare_off_tie"] = (["spare base_spare_th12_1/B: on o_r1_t0, driven by base_r1_t0/X, "
                                  "not by a wd_tie output"], True)
    plan["spare_reset_low"] = [["connect", "base_spare_th33n_1", "RESET_B", "spare_l_lo"]]
    expected["spare_reset_low"] = (["spare base_spare_th33n_1/RESET_B: on spare_l_lo, "
                                    "held at 0 by base_spare_tie/L_LO, not at 1"], True)

    target = target_row(layout, description)
    plan["moved_instance"] = [["move", MOVED, placed[MOVED]["x0"], target["y0"], target["orient"]]]
    expected["moved_instance"] = ([f"{MOVED}: stands in the rows of BASE, not in those of A_EVEN"], False)

    supply = group(description, STRAP_GROUP).supply
    plan["strap_removed"] = [["remove_wires", supply, floorplan.STRAP_LAYER]]
    expected["strap_removed"] = ([f"{STRAP_GROUP}: no {floorplan.STRAP_LAYER} strap on {supply}"], True)

    supply = group(description, PIN_GROUP).supply
    net = next(net for net in layout["nets"] if net["name"] == supply)
    plan["pin_removed"] = [["remove_terminal", name] for name in net["terminals"]]
    expected["pin_removed"] = ([f"{PIN_GROUP}: no block pin on {supply}"], True)

    folder = tmp_path_factory.mktemp("floorplan_cases")
    (folder / "plan.json").write_text(json.dumps(plan))
    run = subprocess.run([tool("openroad"), "-python", "-exit", "-no_splash", "-threads", "1",
                          str(EDITS), str(DATABASE), str(folder / "plan.json"), str(folder)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder, expected


CASES = ["rows_overlap", "empty_site", "filler_off_supply", "filler_on_other_supply",
         "reset_across", "reset_moved", "driver_moved", "driver_off_supply", "spare_floating", "spare_off_tie",
         "spare_reset_low", "moved_instance", "strap_removed", "pin_removed"]


def target_row(layout, description):
    """The lower row of BASE, where instances of other groups are moved."""
    return pairs(layout, description)["BASE"][1]


@pytest.mark.parametrize("case", CASES)
def test_faulty_copy_fails(cases, description, case):
    folder, expected = cases
    wanted, whole = expected[case]
    found = problems_of(floorplan.read_layout(folder / f"{case}.odb"), description)
    if whole == "sorted":
        assert sorted(found) == wanted
    elif whole:
        assert found == wanted
    else:
        assert found and set(wanted) <= set(found)


def test_command_line_fails_on_faulty_copy(cases, capsys):
    folder, expected = cases
    assert floorplan.main([str(folder / "reset_across.odb")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [*expected["reset_across"][0], "floorplan: FAIL (2 problems)"]


def test_command_line_passes():
    run = subprocess.run([sys.executable, "-m", "wudrel.floorplan", str(required(DATABASE))],
                         cwd=ROOT, capture_output=True, text=True)
    assert (run.returncode, run.stdout.splitlines()[-1:]) == (0, ["floorplan: PASS"]), run.stdout + run.stderr


# ----------------------------------------------------------------------------
# Supply wires and reset ports, edited in the layout
# ----------------------------------------------------------------------------
def rail(layout, description, name):
    """The Metal1 follow-pin rail of a group's supply."""
    supply = group(description, name).supply
    net = next(net for net in layout["nets"] if net["name"] == supply)
    return next(wire for wire in net["wires"] if wire["layer"] == "Metal1" and wire["shape"] == "FOLLOWPIN")


@pytest.mark.parametrize("edge, reach, fails", [
    ("y0", 0, False), ("y0", 1, True), ("y1", 0, False), ("y1", 1, True)])
def test_rail_past_its_pair(layout, description, edge, reach, fails):
    edited = copy.deepcopy(layout)
    half = floorplan.half_rail(layout["units"])
    pair = pairs(layout, description)
    upper, lower = pair[STRAP_GROUP]
    if edge == "y0":
        rail(edited, description, STRAP_GROUP)["y0"] = lower["y0"] - half - reach
        reached = pair["BASE"][0]["name"]
    else:
        rail(edited, description, STRAP_GROUP)["y1"] = upper["y1"] + half + reach
        reached = pair["A_EVEN"][1]["name"]
    found = problems_of(edited, description)
    supply = group(description, STRAP_GROUP).supply
    span = f"{um(lower['y0'] - half, layout)} to {um(upper['y1'] + half, layout)} um"
    assert found == ([f"{supply}: special wires leave y = {span} of {STRAP_GROUP}, into {reached}"] if fails else [])


def test_reset_on_another_port(layout, description):
    edited = copy.deepcopy(layout)
    reset = group(description, "BASE").reset
    net = next(net for net in edited["nets"] if net["name"] == reset)
    net["terminals"].append("RST_N_A_EVEN")
    assert problems_of(edited, description) == [f"{reset} reaches port RST_N_A_EVEN"]


def test_spare_on_a_port(layout, description):
    edited = copy.deepcopy(layout)
    spare = instances(edited)["base_spare_inv_2"]
    next(pin for pin in spare["pins"] if pin["name"] == "A")["net"] = "KI"
    assert problems_of(edited, description) == [
        "spare base_spare_inv_2/A: on KI, driven by port KI, not by a wd_tie output"]


def test_spare_missing(layout, description):
    edited = {**layout, "instances": [inst for inst in layout["instances"] if inst["name"] != "base_spare_buf_4"]}
    found = problems_of(edited, description)
    assert "spare base_spare_buf_4: not in the layout" in found


def test_reset_driver_missing(layout, description):
    edited = {**layout, "instances": [inst for inst in layout["instances"] if inst["name"] != "b_even_reset_buf"]}
    found = problems_of(edited, description)
    assert "B_EVEN: no reset driver b_even_reset_buf" in found


# ----------------------------------------------------------------------------
# Rows of a small layout
# ----------------------------------------------------------------------------
SITE = 480
HEIGHT = 5460


def small_layout(cells, rows=(("ROW_0", 0, "R0"),), sites=10):
    """A layout of rows ten sites long and cells given as (name, row, first site, sites, orient)."""
    placed = []
    for name, row, first, count, orient in cells:
        y = rows[row][1]
        placed.append({"name": name, "master": "wd_tap", "type": "CORE_WELLTAP", "orient": orient,
                       "status": "PLACED", "x0": first * SITE, "y0": y, "x1": (first + count) * SITE,
                       "y1": y + HEIGHT, "pins": []})
    return {"units": 1000, "nets": [], "terminals": [], "instances": placed,
            "rows": [{"name": name, "orient": orient, "site": "WdSite", "x0": 0, "y0": y,
                      "x1": sites * SITE, "y1": y + HEIGHT} for name, y, orient in rows]}


@pytest.mark.parametrize("cells, problems", [
    ([("a", 0, 0, 9, "R0"), ("b", 0, 9, 1, "MY")], []),
    ([("a", 0, 1, 9, "R0")], ["ROW_0: gap of 0.48 um at x = 0 um"]),
    ([("a", 0, 0, 8, "R0")], ["ROW_0: cells end at x = 3.84 um, the row at 4.8 um"]),
    # one cell inside another, then one reaching past it
    ([("a", 0, 0, 9, "R0"), ("b", 0, 1, 1, "R0"), ("c", 0, 9, 1, "R0")],
     ["ROW_0: b at x = 0.48 um overlaps a"]),
    ([("a", 0, 0, 9, "R0"), ("b", 0, 8, 2, "R0")], ["ROW_0: b at x = 3.84 um overlaps a"]),
    ([("a", 0, 0, 9, "R0"), ("b", 0, 9, 1, "MX")],
     ["b: MX in row ROW_0 of R0", "ROW_0: cells end at x = 4.32 um, the row at 4.8 um"]),
    ([("a", 0, 0, 10, "R0"), ("b", 0, 10, 1, "R0"), ("c", 0, 11, 1, "R0"), ("d", 0, 12, 1, "R0"),
      ("e", 0, 13, 1, "R0")], ["no row under b, c, d and 1 more at y = 0 um"]),
])
def test_row_fill(cells, problems):
    for order in (list, lambda items: items[::-1]):
        assert floorplan.row_problems(small_layout(order(cells))) == problems


def test_unplaced_instance():
    layout = small_layout([("a", 0, 0, 10, "R0"), ("b", 0, 0, 1, "R0")])
    layout["instances"][1]["status"] = "UNPLACED"
    assert floorplan.row_problems(layout) == ["b: not placed (UNPLACED)"]


def test_cells_off_rows_by_height():
    rows = (("ROW_0", 0, "R0"), ("ROW_1", HEIGHT, "MX"))
    cells = [("a", 0, 0, 10, "R0"), ("b", 1, 0, 10, "MX"), ("c", 1, 10, 1, "MX"), ("d", 0, 10, 1, "R0")]
    for order in (list, lambda items: items[::-1]):
        assert floorplan.row_problems(small_layout(order(cells), rows)) == [
            "no row under d at y = 0 um", "no row under c at y = 5.46 um"]


def test_overlapping_rows_named_top_first():
    rows = (("ROW_LOW", 0, "R0"), ("ROW_HIGH", HEIGHT - 420, "MX"))
    cells = [("a", 0, 0, 10, "R0"), ("b", 1, 0, 10, "MX")]
    for order in (list, lambda items: items[::-1]):
        layout = small_layout(cells, rows)
        layout["rows"] = order(layout["rows"])
        assert floorplan.row_problems(layout) == ["rows ROW_HIGH and ROW_LOW overlap"]


# ----------------------------------------------------------------------------
# Reader failures
# ----------------------------------------------------------------------------
def fake_openroad(tmp_path, body):
    """An openroad stand-in that runs a shell body, with the JSON path in $out."""
    path = tmp_path / "openroad"
    path.write_text(f'#!/bin/sh\nfor out; do :; done\n{body}\n')
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    database = tmp_path / "block.odb"
    database.write_text("")
    return str(path), database


def test_missing_database_fails(tmp_path):
    with pytest.raises(FloorplanError, match="no such database"):
        floorplan.read_layout(tmp_path / "ncl_demo.odb")


def test_missing_openroad_fails(tmp_path):
    database = tmp_path / "block.odb"
    database.write_text("")
    with pytest.raises(FloorplanError, match="is not installed"):
        floorplan.read_layout(database, str(tmp_path / "openroad"))


def test_unreadable_database_fails(tmp_path):
    database = tmp_path / "block.odb"
    database.write_text("not a database\n")
    with pytest.raises(FloorplanError, match="exited with"):
        floorplan.read_layout(database)


@pytest.mark.parametrize("body, message", [
    ("exit 3", "exited with 3"),
    ("exit 0", "wrote no layout"),
    ("printf '{\"units\": 1000, \"rows\": [' > \"$out\"", "garbled JSON"),
    ("printf '{\"units\": 1000, \"rows\": []}' > \"$out\"", "not a layout"),
])
def test_reader_output_fails(tmp_path, body, message):
    openroad, database = fake_openroad(tmp_path, body)
    with pytest.raises(FloorplanError, match=message):
        floorplan.read_layout(database, openroad)


def test_truncated_layout_fails(layout, tmp_path):
    text = json.dumps(layout)
    (tmp_path / "layout.json").write_text(text[:len(text) // 2])
    openroad, database = fake_openroad(tmp_path, f'cp {tmp_path / "layout.json"} "$out"')
    with pytest.raises(FloorplanError, match="garbled JSON"):
        floorplan.read_layout(database, openroad)


@pytest.mark.parametrize("section, field, value", [
    ("rows", "x0", "0"), ("instances", "status", None), ("instances", "pins", [{"name": "VDD"}]),
    ("nets", "special", 1), ("terminals", "boxes", [{"layer": "Metal3"}])])
def test_wrong_field_fails(layout, section, field, value):
    edited = copy.deepcopy(layout)
    edited[section][0][field] = value
    with pytest.raises(FloorplanError, match=rf"{section} "):
        floorplan.parse_layout(json.dumps(edited))


def test_pin_on_another_net_fails(layout):
    edited = copy.deepcopy(layout)
    pinned = next(net for net in edited["nets"] if net["terminals"])
    other = next(net for net in edited["nets"] if not net["terminals"])
    other["terminals"].append(pinned["terminals"][0])
    with pytest.raises(FloorplanError, match=f"net {other['name']} lists block pin"):
        floorplan.parse_layout(json.dumps(edited))


def test_command_line_fails_without_database(tmp_path, capsys):
    assert floorplan.main([str(tmp_path / "ncl_demo.odb")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "floorplan: FAIL (the check did not run)"
