# ============================================================================
# test_char.py  Characteriser: picks, bends, set-up, figures, sessions
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import synthetic_figures
from wudrel import char, deck, liberty, plan, screen, spice, thmn

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
CELL = "wd_th22n_1"


# ----------------------------------------------------------------------------
# Table entries
# ----------------------------------------------------------------------------
def test_tables_take_the_slowest_side_state_in_both_orders():
    figures = synthetic_figures(CELL)
    arc, = [arc for arc in plan.arcs(CELL) if (arc.related, arc.edge) == ("RESET_B", "fall")]
    assert len(arc.cases) == 4
    first, second = (char.SLEWS[2], char.LOADS[3]), (char.SLEWS[4], char.LOADS[1])
    for (slew, load), slow in ((first, 0), (second, 3)):
        for at in range(4):
            point = figures["points"]["arc", "RESET_B", "fall", at, slew, load]
            point["delay"] = 500e-12 if at == slow else 300e-12 + at * 1e-12
            point["slew"] = 90e-12 if at == slow else 100e-12
            point["energy"] = (50 + at) * 1e-15
    result, = [entry for entry in char.tables(figures)["arcs"] if (entry["related"], entry["edge"]) == ("RESET_B", "fall")]
    for (i, j), slow in (((2, 3), 0), ((4, 1), 3)):
        assert result["delay"][i][j] == 500e-12
        assert result["side"][i][j] == slow
        assert result["energy"][i][j] == pytest.approx((50 + slow) * 1e-15)
        assert result["slew"][i][j] == 90e-12       # from the run whose delay was taken


# ----------------------------------------------------------------------------
# Sharp bends
# ----------------------------------------------------------------------------
AXES = ((0.1e-9, 0.2e-9, 0.3e-9), (1e-15, 2e-15, 3e-15))


def bent(share):
    """A table whose middle entry on the slew axis leaves the chord by share of the limit."""
    floor = char.BEND_FLOOR + AXES[0][1] / 4
    chord = 400e-12
    # |y - chord| = share * BEND * (y + floor), solved for y above the chord
    y = (chord + share * char.BEND * floor) / (1 - share * char.BEND)
    return [[300e-12] * 3, [y, 400e-12, 400e-12], [500e-12] * 3]


def test_bend_just_past_the_limit_is_found():
    assert char.bends(bent(1.001), AXES) == {(0, 1)}


def test_bend_just_inside_the_limit_is_not_found():
    assert char.bends(bent(0.999), AXES) == set()


def test_straight_table_has_no_bend():
    table = [[(100 + 30 * i + 7 * j) * 1e-12 for j in range(3)] for i in range(3)]
    assert char.bends(table, AXES) == set()


def test_bend_on_the_load_axis():
    table = [[300e-12, 300e-12, 300e-12], [300e-12, 600e-12, 300e-12], [300e-12, 300e-12, 300e-12]]
    assert char.bends(table, AXES) == {(0, 1), (1, 1)}


def test_table_that_misfits_its_index_fails():
    with pytest.raises(char.CharError, match="does not fit"):
        char.bends([[1e-12] * 3] * 2, AXES)


def test_refined_axes_get_midpoints():
    slews, loads = char.refined(AXES, {(0, 1)})
    assert slews == pytest.approx((0.1e-9, 0.15e-9, 0.2e-9, 0.25e-9, 0.3e-9))
    assert loads == AXES[1]


# ----------------------------------------------------------------------------
# Configuration, kit and netlist
# ----------------------------------------------------------------------------
def config(tmp_path, text):
    path = tmp_path / "char.toml"
    path.write_text(text)
    return path


CORNER = '[[corner]]\nname = "typ_3p30V_25C"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n'


def run_char(*words):
    return subprocess.run([sys.executable, "-m", "wudrel.char", *map(str, words)],
                          cwd=ROOT, capture_output=True, text=True)


def test_kit_not_on_the_machine_fails(tmp_path):
    path = config(tmp_path, 'kit = "nokit"\n' + CORNER)
    result = run_char("--config", path, "--run-dir", tmp_path / "run", "--out-dir", tmp_path / "lib", CELL)
    assert result.returncode == 1
    assert "kit 'nokit' is not on this machine" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_undefined_corner_fails(tmp_path):
    result = run_char("--corner", "fast_3p60V_m40C", "--run-dir", tmp_path / "run", "--out-dir", tmp_path / "lib", CELL)
    assert result.returncode == 1
    assert "corner 'fast_3p60V_m40C' is not defined in signoff/wudrel.toml" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_char("--netlist-dir", tmp_path, "--lef-dir", ROOT / "lef", "--run-dir", tmp_path / "run",
                      "--out-dir", tmp_path / "lib", CELL)
    assert result.returncode == 1
    assert f"there is no extracted netlist of {CELL}" in result.stderr


def test_netlist_with_other_ports_fails(tmp_path):
    (tmp_path / f"{CELL}.spice").write_text(f".subckt {CELL} A B RST X VDD VSS\n.ends\n")
    with pytest.raises(char.CharError, match="are not A B RESET_B VDD VSS X"):
        char.netlist(CELL, tmp_path)


def test_netlist_without_storage_node_fails(tmp_path):
    (tmp_path / f"{CELL}.spice").write_text(
        f".subckt {CELL} A B RESET_B X VDD VSS\nX0 X A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    with pytest.raises(char.CharError, match="no storage node Z"):
        char.netlist(CELL, tmp_path)


def test_storage_node_as_first_device_node_is_found(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(f".subckt {CELL} A B RESET_B X VDD VSS\nX0 z A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    assert char.ports(CELL, path) == ("A", "B", "RESET_B", "X", "VDD", "VSS")


def test_storage_node_on_a_capacitor_only_fails(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(f".subckt {CELL} A B RESET_B X VDD VSS\nX0 X A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                    "Cw0 z VSS 1e-16\n.ends\nX9 z A VSS VSS sg13_hv_nmos w=1u l=0.45u\n")
    with pytest.raises(char.CharError, match="no storage node Z"):
        char.ports(CELL, path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(char.CharError, match="cannot read the LEF of wd_tap"):
        char.area("wd_tap", tmp_path)


def test_unknown_cell_fails(tmp_path):
    result = run_char("--run-dir", tmp_path / "run", "nokit_th99")
    assert result.returncode == 1
    assert "unknown cell 'nokit_th99'" in result.stderr


# ----------------------------------------------------------------------------
# Checks on measured figures
# ----------------------------------------------------------------------------
def test_limit_of_a_race_is_the_high_end_of_its_bracket():
    race = plan.races(CELL)[0]
    names = screen.bisection_names("g0")
    key = (0, char.CONSTRAINT_SLEWS[0], char.CONSTRAINT_SLEWS[1])
    good = {"g0elo": 0.0, "g0ehi": 1.0, "g0lo": 1.59e-10, "g0hi": 1.6e-10, "g0wide": 0.0}
    assert char.constraint_figures(thmn.lookup(CELL), [race], {key: names}, good, "log") == {
        f"0 {key[1]:.6g} {key[2]:.6g}": 1.6e-10}
    for low, high in ((1.0, 1.0), (0.0, 0.0), (1.0, 0.0)):
        with pytest.raises(screen.ScreenError, match="log: recovery of RESET_B against A at slews 0.05 and 0.4 ns"):
            char.constraint_figures(thmn.lookup(CELL), [race], {key: names},
                                    dict(good, g0elo=low, g0ehi=high), "log")


def test_run_that_has_not_settled_fails():
    cell = thmn.lookup(CELL)
    arc = plan.arcs(cell)[0]
    case = arc.cases[0]
    names = {key: key for key in ("final", "charge", "charge_end", "input", "input_end", "delay", "upper", "lower")}
    values = dict.fromkeys(names, 1e-12)
    corner = liberty.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
    level = 3.3 * case.after.output
    for final, ok in ((level + 0.049 * 3.3 * (1 if level == 0 else -1), True),
                      (level + 0.051 * 3.3 * (1 if level == 0 else -1), False)):
        values["final"] = final
        if ok:
            char.point_figures(cell, corner, case, names, 1e-9, values, ("arc",), False)
        else:
            with pytest.raises(char.CharError, match="has not settled|not within"):
                char.point_figures(cell, corner, case, names, 1e-9, values, ("arc",), False)


def leakage_check(values, name=CELL):
    cell = thmn.lookup(name)
    states = plan.leakage_states(cell)[:1]
    corner = liberty.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
    names = [("p0", "h0", "z0" if cell.hysteresis else None)]
    return char.leakage_figures(cell, corner, states, names, {"p0": 1e-12, **values}, "log")


def test_state_lost_at_the_operating_point_fails():
    # the first state of wd_th22n_1 holds X at 0, so Z must stay high
    assert leakage_check({"h0": 0.0, "z0": 3.3 * (1 - char.SETTLED) + 0.01})
    with pytest.raises(char.CharError, match="lost its storage level"):
        leakage_check({"h0": 0.0, "z0": 3.3 * (1 - char.SETTLED) - 0.01})


def test_output_fighting_the_holding_source_fails():
    assert leakage_check({"h0": 0.99 * char.MOST_HELD, "z0": 3.3})
    with pytest.raises(char.CharError, match="drives its output away"):
        leakage_check({"h0": 1.01 * char.MOST_HELD, "z0": 3.3})
    with pytest.raises(char.CharError, match="drives its output away"):
        leakage_check({"h0": 1.01 * char.MOST_HELD}, "wd_th12i_1")


# ----------------------------------------------------------------------------
# A switch-level NOR2 against a hand calculation
# ----------------------------------------------------------------------------
# tests/cases/char/wd_th12i_1.spice stands in for the extracted wd_th12i_1: a
# pull-up of 20 kohm and a pull-down of 10 kohm that switch when an input
# crosses mid-rail, 2 fF on Y, 5 fF on A, 3 fF on B and 1 Gohm from VDD to
# VSS. Delay to 50 % is R C ln 2, slew from 20 % to 80 % is R C ln 4, the
# supply gives (C_load + 2 fF) VDD^2 for a rise and nothing for a fall.
def test_switch_nor2_against_hand_calculation(tmp_path):
    setup = spice.read_config()
    corner = setup.corners["typ_3p30V_25C"]
    kit = spice.find_kit(setup.kit)
    load = 20e-15
    grid = ((deck.QUICK, 0.1e-9), (char.LOADS[0], load))
    figures = char.measure("wd_th12i_1", corner, kit, CASES, tmp_path, grid, second=None)
    result = char.tables(figures)
    arcs = {(arc["related"], arc["edge"]): arc for arc in result["arcs"]}
    assert sorted(arcs) == [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise")]
    assert {arc["sense"] for arc in arcs.values()} == {"negative_unate"}
    vdd, inner = corner.vdd, 2e-15
    for (pin, edge), arc in arcs.items():
        ohms = 20e3 if edge == "rise" else 10e3
        tau = ohms * (load + inner)
        assert arc["delay"][1][1] == pytest.approx(tau * math.log(2), rel=0.02), (pin, edge)
        assert arc["slew"][1][1] == pytest.approx(tau * math.log(4), rel=0.02), (pin, edge)
        # The internal energy is 2 fF x VDD^2 = 21.8 fJ on a rise, after the load's
        # 218 fJ is taken off, and nothing on a fall. The ideal switch jumps
        # between time steps, which costs about 1 % of the supply's 240 fJ, so
        # the bound is 2.5 fJ: a swapped edge, a load taken off twice or half
        # of it would each miss by 20 fJ or more.
        internal = inner * vdd ** 2 if edge == "rise" else 0.0
        assert arc["energy"][1][1] == pytest.approx(internal, abs=2.5e-15), (pin, edge)
    assert result["capacitance"]["A"] == pytest.approx(5e-15, rel=0.02)
    assert result["capacitance"]["B"] == pytest.approx(3e-15, rel=0.02)
    for state in result["leakage"]:
        assert state["watts"] == pytest.approx(vdd ** 2 / 1e9, rel=0.01), state["when"]
    assert result["constraints"] == []


def test_extra_session_runs_only_the_new_points(tmp_path):
    setup = spice.read_config()
    corner = setup.corners["typ_3p30V_25C"]
    kit = spice.find_kit(setup.kit)
    grid = ((deck.QUICK, 0.2e-9), (char.LOADS[0], 20e-15))
    first = char.measure("wd_th12i_1", corner, kit, CASES, tmp_path, grid, second=None)
    # a 2 x 2 grid is all screening points, so the arcs take one session and the races one
    assert [session["stem"] for session in first["sessions"]] == ["screen", "races"]
    before = dict(first["points"])
    wider = char.refined(((deck.QUICK, 0.1e-9, 0.2e-9), grid[1]), {(0, 1)})
    assert wider[0] == pytest.approx((deck.QUICK, 0.075e-9, 0.1e-9, 0.15e-9, 0.2e-9))
    second = char.measure_extra("wd_th12i_1", corner, kit, CASES, tmp_path, wider, first)
    assert (tmp_path / "typ_3p30V_25C" / "wd_th12i_1" / "arcs" / "extra.sp").is_file()
    assert [session["stem"] for session in second["sessions"]] == ["screen", "races", "extra"]
    # the kept cases of the four arcs at three new slews and both loads, and the quiet cases at the new slews
    kept = sum(len(cases) for cases in first["kept"].values())
    assert kept == sum(len(arc.cases) for arc in plan.arcs("wd_th12i_1"))
    quiet_runs = sum(len(cases) for cases in plan.quiet("wd_th12i_1").values()) * 3
    assert second["sessions"][2]["transients"] == kept * 3 * len(grid[1]) + quiet_runs
    for key, point in before.items():
        assert second["points"][key] == point
    result = char.tables(second)
    fall, = [arc for arc in result["arcs"] if (arc["related"], arc["edge"]) == ("A", "fall")]
    assert len(fall["delay"]) == 5
    # the switch-level delay does not depend on the input slew
    assert [row[1] for row in fall["delay"]] == pytest.approx([10e3 * 22e-15 * math.log(2)] * 5, rel=0.02)


# ----------------------------------------------------------------------------
# Tie cell
# ----------------------------------------------------------------------------
# tests/cases/char/wd_tie.spice holds each output through 10 kohm at its rail
# and leaks 1 Gohm between the rails, so the leakage is VDD^2 / 1 Gohm.
def test_tie_leakage_against_hand_calculation(tmp_path):
    setup = spice.read_config()
    kit = spice.find_kit(setup.kit)
    for corner in setup.corners.values():
        found = char.tie_job("wd_tie", corner, kit, CASES, tmp_path)
        assert found["leakage"] == pytest.approx(corner.vdd ** 2 / 1e9, rel=0.01), corner.name
        assert found["sessions"][0]["transients"] == 0


@pytest.mark.parametrize("share, ok", [(0.049, True), (0.051, False)])
def test_tie_output_off_its_rail_fails(share, ok, tmp_path):
    # A divider takes L_LO up by the share of VDD, just inside or just past the 5 % bound
    setup = spice.read_config()
    corner = setup.corners["typ_3p30V_25C"]
    netlist = tmp_path / "netlists"
    netlist.mkdir()
    low = 10e3 * share / (1 - share)
    (netlist / "wd_tie.spice").write_text(
        ".subckt wd_tie L_HI L_LO VDD VSS\nrhi VDD L_HI 10k\n"
        f"rlo L_LO VSS {low:.6g}\nrup VDD L_LO 10k\n.ends wd_tie\n")
    kit = spice.find_kit(setup.kit)
    if ok:
        char.tie_job("wd_tie", corner, kit, netlist, tmp_path / "run")
    else:
        with pytest.raises(char.CharError, match="L_LO of wd_tie is at 0.168 V, not within 5% of 0 V"):
            char.tie_job("wd_tie", corner, kit, netlist, tmp_path / "run")


def test_tie_with_other_ports_fails(tmp_path):
    (tmp_path / "wd_tie.spice").write_text(".subckt wd_tie HI LO VDD VSS\n.ends\n")
    with pytest.raises(char.CharError, match="are not L_HI L_LO VDD VSS"):
        char.netlist("wd_tie", tmp_path)


def test_tie_without_netlist_fails(tmp_path):
    with pytest.raises(char.CharError, match="there is no extracted netlist of wd_tie"):
        char.netlist("wd_tie", tmp_path)
