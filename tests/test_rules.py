# ============================================================================
# test_rules.py  Rule table, its readers and the template's values
# ============================================================================

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from wudrel import liberty
from wudrel.rules import ROOT, TABLE, RuleError, Rules

TEMPLATE = ROOT / "layout" / "template.rb"


def run_ruby(tmp_path, body, error="Wudrel::RuleError"):
    """Run Ruby lines on the template; the error named exits 3 with its message."""
    script = tmp_path / "probe.rb"
    lines = [f"require '{TEMPLATE}'", "begin", *[f"  {line}" for line in body],
             f"rescue {error} => e", "  STDERR.puts e.message", "  exit 3", "end"]
    script.write_text("\n".join(lines) + "\n")
    return subprocess.run(["klayout", "-zz", "-r", str(script)],
                          capture_output=True, text=True, timeout=60)


def ruby_rules(tmp_path, table, call):
    return run_ruby(tmp_path, [f"r = Wudrel::Rules.new('{table}')", f"puts r.{call}"])


# ----------------------------------------------------------------------------
# Python reader
# ----------------------------------------------------------------------------
def test_table_reads():
    rules = Rules()
    assert rules.kit("M1.b") == 0.18
    assert rules.layer("Metal1.pin") == (8, 2)
    assert rules.section("pSD.i1") == "5.10"


def test_missing_key_fails():
    with pytest.raises(RuleError, match="no rule 'Gat.z9'"):
        Rules().kit("Gat.z9")


def test_missing_layer_fails():
    with pytest.raises(RuleError, match="no layer 'Metal9'"):
        Rules().layer("Metal9")


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text("kit: {M1.a: [0.16\n  template: ::\n")
    with pytest.raises(RuleError, match="garbled"):
        Rules(bad)


def test_table_without_section_fails(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text("layers: {}\nkit: {}\ntemplate: {}\n")
    with pytest.raises(RuleError, match="no 'hardening' section"):
        Rules(bad)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuleError, match="cannot read"):
        Rules(tmp_path / "none.yaml")


def test_value_that_is_not_a_number_fails(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text(TABLE.read_text().replace("M1.b:    {value: 0.18",
                                             "M1.b:    {value: wide"))
    with pytest.raises(RuleError, match="not a number"):
        Rules(bad).kit("M1.b")


def without_storage_node(tmp_path):
    text = TABLE.read_text()
    lines = [line for line in text.splitlines(keepends=True) if line.startswith("  storage_node:")]
    assert len(lines) == 1
    table = tmp_path / "no_storage.yaml"
    table.write_text(text.replace(lines[0], ""))
    return table


def storage_node_of(tmp_path, value):
    text = TABLE.read_text()
    table = tmp_path / "storage.yaml"
    table.write_text(re.sub(r"(?m)^(  storage_node: +\{value: )Z,", rf"\g<1>{value},", text))
    assert table.read_text() != text
    return table


def test_storage_node_reads():
    assert Rules().storage_node() == Rules().template("storage_node") == "Z"
    assert liberty.STORAGE_NODE == Rules().storage_node()


def test_table_without_storage_node_fails(tmp_path):
    with pytest.raises(RuleError, match="no rule 'storage_node' in section 'template'"):
        Rules(without_storage_node(tmp_path)).storage_node()


@pytest.mark.parametrize("value", ["7", "'Z 1'", "'x.z'"])
def test_storage_node_that_is_no_net_name_fails(tmp_path, value):
    with pytest.raises(RuleError, match="template storage_node .* is not a net name"):
        Rules(storage_node_of(tmp_path, value)).storage_node()


# ----------------------------------------------------------------------------
# Ruby reader of the template
# ----------------------------------------------------------------------------
def test_ruby_reads_table(tmp_path):
    run = ruby_rules(tmp_path, TABLE, "template('row_height')")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "5.46"


def test_ruby_missing_key_fails(tmp_path):
    run = ruby_rules(tmp_path, TABLE, "kit('Gat.z9')")
    assert run.returncode != 0
    assert "no rule 'Gat.z9'" in run.stderr


def test_ruby_garbled_table_fails(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text("kit: {M1.a: [0.16\n  template: ::\n")
    run = ruby_rules(tmp_path, bad, "kit('M1.a')")
    assert run.returncode != 0
    assert "garbled" in run.stderr


def test_ruby_missing_table_fails(tmp_path):
    run = ruby_rules(tmp_path, tmp_path / "none.yaml", "kit('M1.a')")
    assert run.returncode != 0
    assert "cannot read" in run.stderr


def test_ruby_reads_storage_node(tmp_path):
    run = ruby_rules(tmp_path, TABLE, "storage_node")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == Rules().storage_node()


def test_ruby_table_without_storage_node_fails(tmp_path):
    run = ruby_rules(tmp_path, without_storage_node(tmp_path), "storage_node")
    assert run.returncode == 3
    assert "no rule 'storage_node' in section 'template'" in run.stderr


def test_ruby_storage_node_that_is_no_net_name_fails(tmp_path):
    run = ruby_rules(tmp_path, storage_node_of(tmp_path, "7"), "storage_node")
    assert run.returncode == 3
    assert "template storage_node 7 is not a net name" in run.stderr


def test_cell_without_storage_node_in_table_fails(tmp_path):
    run = run_ruby(tmp_path, [
        f"cell = Wudrel::Cell.new('probe', 1, Wudrel::Rules.new('{without_storage_node(tmp_path)}'))",
        "cell.frame",
        f"cell.finish('{tmp_path}')",
    ])
    assert run.returncode == 3
    assert "no rule 'storage_node' in section 'template'" in run.stderr
    assert not (tmp_path / "probe.gds").exists()


# ----------------------------------------------------------------------------
# Every template value comes from the table
# ----------------------------------------------------------------------------
def test_template_has_no_numbers_of_its_own():
    code = []
    for line in TEMPLATE.read_text().splitlines():
        line = re.sub(r"'[^']*'|\"[^\"]*\"", "''", line)
        code.append(line.split("#", 1)[0])
    numbers = re.findall(r"(?<![\w.])\d+(?:\.\d+)?(?:e-?\d+)?(?![\w])", "\n".join(code))
    assert set(numbers) <= {"0", "1", "2", "2.0"}, sorted(set(numbers))


def test_template_keys_exist():
    rules = Rules()
    text = TEMPLATE.read_text()
    for name in set(re.findall(r"template\('([^']+)'\)", text)):
        rules.template(name)
    for name in set(re.findall(r"kit\('([^']+)'\)", text)):
        rules.kit(name)
    for name in set(re.findall(r"(?:rect|layer)\('([A-Za-z0-9.]+)'", text)):
        if name[0].isupper() or name in ("pSD", "nSD", "prBoundary"):
            rules.layer(name)


# ----------------------------------------------------------------------------
# The template follows from the kit rules and the hardening rules
# ----------------------------------------------------------------------------
def close(a, b):
    return abs(a - b) < 1e-9


def test_template_follows_kit_rules():
    r = Rules()
    t = r.template
    k = r.kit
    h = r.hardening
    tap = t("tap_half_height")
    row = t("row_height")

    assert close(row, 13 * t("track_pitch"))
    assert close(t("nfet_bottom"), t("psd_tap_half_height") + k("pSD.j1"))
    assert close(t("psd_top"), row - tap - k("pSD.d1"))
    assert close(t("pfet_top"), t("psd_top") - k("pSD.i1"))
    assert close(t("nwell_bottom"), t("nfet_top") + k("NW.d1"))
    assert close(t("nwell_top"), row + tap + k("NW.e1"))
    assert close(t("tgo_bottom"), -(tap + k("TGO.a")))
    assert close(t("tgo_top"), row + tap + k("TGO.a"))
    assert close(t("psd_tap_half_height"), tap + k("pSD.c1"))
    assert t("pfet_bottom") >= t("nwell_bottom") + k("NW.c1") - 1e-9
    assert t("nwell_bottom") >= tap + k("NW.f1") - 1e-9
    assert t("activ_edge_space") >= k("pSD.c") - 1e-9
    assert t("pin_width") >= k("V1.a") + 2 * k("V1.c") - 1e-9
    assert close(t("gate_length"), max(k("Gat.a3"), k("Gat.a4")))

    assert t("pfet_bottom") - t("nfet_top") >= h("HR.NP") - 1e-9
    assert t("nfet_top") - tap <= h("HR.TAP") + 1e-9
    assert (row - tap) - t("pfet_bottom") <= h("HR.TAP") + 1e-9


# ----------------------------------------------------------------------------
# Gate contact tracks
# ----------------------------------------------------------------------------
def test_gate_contact_tracks_follow_kit_rules():
    r = Rules()
    t = r.template
    half = r.kit("Cnt.a") / 2
    spacing = r.kit("Cnt.e")
    tracks = range(t("signal_track_min"), t("signal_track_max") + 1)
    clear = [k for k in tracks
             if k * t("track_pitch") - half - t("nfet_top") >= spacing - 1e-9
             and t("pfet_bottom") - (k * t("track_pitch") + half) >= spacing - 1e-9]
    assert (t("gate_contact_track_min"), t("gate_contact_track_max")) == (min(clear), max(clear))


def gate_contact_probe(tmp_path, track):
    return run_ruby(tmp_path, [
        "cell = Wudrel::Cell.new('probe', 2)",
        "strip = cell.columns(cell.template('activ_edge_space'), %w[A], [true, true])",
        f"cell.gate_contact(strip, 0, {track})",
    ], error="ArgumentError")


@pytest.mark.parametrize("track", [5, 7])
def test_template_takes_gate_contact_inside_the_tracks(tmp_path, track):
    run = gate_contact_probe(tmp_path, track)
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("track", [4, 8])
def test_template_refuses_gate_contact_past_the_tracks(tmp_path, track):
    run = gate_contact_probe(tmp_path, track)
    assert run.returncode == 3
    assert f"on track {track}, outside tracks 5 to 7" in run.stderr


# ----------------------------------------------------------------------------
# Tap implant of a one-site cell
# ----------------------------------------------------------------------------
def tap_implant_area(tmp_path, table):
    """Area in um2 of the pSD piece over the substrate tap of a one-site frame."""
    run = run_ruby(tmp_path, [
        f"cell = Wudrel::Cell.new('one_site', 1, Wudrel::Rules.new('{table}'))",
        "cell.frame",
        f"cell.finish('{tmp_path}')",
    ])
    assert run.returncode == 0, run.stderr

    layout = db.Layout()
    layout.read(str(tmp_path / "one_site.gds"))
    top = layout.top_cell()
    implant = db.Region(top.begin_shapes_rec(layout.layer(*Rules().layer("pSD")))).merged()
    rail = db.Region(db.Box(0, -1, 1, 1))
    pieces = [polygon for polygon in implant.each() if not db.Region(polygon).interacting(rail).is_empty()]
    assert len(pieces) == 1, f"{len(pieces)} pSD pieces over the substrate tap"
    return pieces[0].area() * layout.dbu ** 2


def test_one_site_tap_psd_meets_psd_k(tmp_path):
    area = tap_implant_area(tmp_path, TABLE)
    assert area == pytest.approx(0.252)
    assert area >= Rules().kit("pSD.k")


def test_tap_psd_5nm_short_fails_psd_k(tmp_path):
    short = tmp_path / "short.yaml"
    text = TABLE.read_text()
    assert "psd_tap_ext_x:    {value: 0.11," in text
    short.write_text(text.replace("psd_tap_ext_x:    {value: 0.11,", "psd_tap_ext_x:    {value: 0.105,"))
    area = tap_implant_area(tmp_path, short)
    assert area == pytest.approx(0.6900 * 0.36)
    assert area < Rules().kit("pSD.k")


def test_tap_implant_without_psd_fails(tmp_path):
    # the frame draws its implant on a layer the measurement does not read
    bare = tmp_path / "bare.yaml"
    bare.write_text(TABLE.read_text().replace("  pSD:          [14, 0]", "  pSD:          [250, 0]"))
    with pytest.raises(AssertionError, match="0 pSD pieces"):
        tap_implant_area(tmp_path, bare)
