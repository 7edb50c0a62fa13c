# ============================================================================
# test_spice.py  ngspice session, kit set-up and log reader
# ============================================================================

import resource

import pytest

from wudrel import liberty, spice

# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
LOG = """\
Reference value :  3.47600e-09
d3                  =  3.838999e-10 targ=  2.033900e-09 trig=  1.650000e-09
l3                  =  1.923677e-09
cq3                 =  -1.23276e-13 from=  9.00000e-10 to=  6.00000e-09
g0gap = 1.625E-10
"""


def test_output_values():
    values = spice.parse_output(LOG, {"d3", "l3", "cq3", "g0gap"})
    assert values == {"d3": 3.838999e-10, "l3": 1.923677e-09, "cq3": -1.23276e-13, "g0gap": 1.625e-10}


def test_missing_measurement_fails():
    with pytest.raises(spice.SpiceError, match="no measurement u3"):
        spice.parse_output(LOG, {"d3", "u3"})


@pytest.mark.parametrize("line", [
    "Error: measure  u3  trig(TARG) : out of interval",
    " meas tran u3 when v(x)=2.64 td=1e-9 rise=1 failed!",
])
def test_failed_measurement_fails(line):
    with pytest.raises(spice.SpiceError, match="measurement u3 failed"):
        spice.parse_output(LOG + line + "\nu3 = 1e-9\n", {"d3", "u3"})


@pytest.mark.parametrize("value", ["3.8389e-1x0", "nan", "inf", "--"])
def test_garbled_number_fails(value):
    with pytest.raises(spice.SpiceError, match="measurement u3 is"):
        spice.parse_output(LOG + f"u3 = {value}\n", {"u3"})


def test_value_printed_twice_fails():
    with pytest.raises(spice.SpiceError, match="printed 2 times"):
        spice.parse_output(LOG + "d3 = 1e-10\n", {"d3"})


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", "doAnalyses: TRAN:  Timestep too small"])
def test_ngspice_error_fails(line):
    with pytest.raises(spice.SpiceError, match=line.split(":")[-1].strip()):
        spice.parse_output(LOG + line + "\n", {"d3"})


# ----------------------------------------------------------------------------
# Configuration and kit
# ----------------------------------------------------------------------------
def config(tmp_path, text):
    path = tmp_path / "char.toml"
    path.write_text(text)
    return path


CORNER = '[[corner]]\nname = "typ_3p30V_25C"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n'


def test_project_configuration_has_both_corners():
    setup = spice.read_config()
    assert setup.kit == "ihp-sg13g2"
    assert setup.corners["typ_3p30V_25C"] == liberty.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
    assert setup.corners["slow_3p00V_125C"] == liberty.Corner("slow_3p00V_125C", "ss", 3.0, 125.0)


def test_kit_without_corner_models_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="kit 'nokit' has no thick-oxide corner models"):
        spice.find_kit("nokit")


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.find_kit("ihp-sg13g2")


def test_corner_without_models_section_fails(tmp_path):
    setup = spice.read_config(config(tmp_path, 'kit = "ihp-sg13g2"\n' + CORNER.replace('"tt"', '"nokit"')))
    kit = spice.find_kit(setup.kit)
    with pytest.raises(spice.SpiceError, match="has no section mos_nokit"):
        spice.section(kit, setup.corners["typ_3p30V_25C"])


@pytest.mark.parametrize("text, message", [
    ('kit = "ihp-sg13g2"\n[[corner]\n', "garbled configuration"),
    (CORNER, "names 0 kits"),
    ('kit = "ihp-sg13g2"\n' + CORNER.replace("vdd = 3.3\n", ""), "has no vdd"),
    ('kit = "ihp-sg13g2"\n' + CORNER.replace("vdd = 3.3", 'vdd = "high"'), "not a number"),
    ('kit = "ihp-sg13g2"\n', "defines no corner"),
])
def test_garbled_configuration_fails(tmp_path, text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_config(config(tmp_path, text))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read the configuration"):
        spice.read_config(tmp_path / "nokit.toml")


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
RC = ["* rc step", "v1 in 0 pwl(0 0 1n 0 1.1n 1)", "r1 in out 1k", "c1 out 0 1p", ".control",
      "tran 10p 5n", "meas tran t50 when v(out)=0.5 rise=1"]


def test_session_runs_a_deck_and_counts_its_transients(tmp_path):
    run = spice.Session(tmp_path / "rc", init=["set num_threads=1"]).run("rc", RC)
    assert run.transients == 1
    assert run.cpu > 0 and run.wall > 0
    assert (tmp_path / "rc" / ".spiceinit").read_text() == "set num_threads=1\n"
    # 50 % of a step through 1 kohm into 1 pF: RC ln 2 after the step's middle
    found = spice.parse_output(run.text, {"t50"})["t50"]
    assert found == pytest.approx(1.05e-9 + 1e-9 * 0.6931, abs=5e-12)


def test_failed_measurement_in_a_session_fails(tmp_path):
    run = spice.Session(tmp_path).run("rc", RC + ["meas tran t90 when v(out)=2 rise=1"])
    with pytest.raises(spice.SpiceError, match="measurement t90 failed|no measurement t90"):
        spice.parse_output(run.text, {"t50", "t90"})


def test_session_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="bad.log: ngspice ended with code 1"):
        spice.Session(tmp_path).run("bad", ["* unknown subcircuit", "x1 a b nokit_cell", ".control", "tran 1p 1n"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice: it is not installed"):
        spice.Session(tmp_path).run("rc", RC)


def test_transients_counted_apart_from_operating_points():
    text = "No. of Data Rows : 1\nNo. of Data Rows : 275\nNo. of Data Rows : 3\n"
    assert spice.transient_count(text) == 2


# The session's CPU time is that of the ngspice process alone. A second
# measurement, the CPU time of all the test's finished children, must agree
# with it, and a single thread cannot spend more CPU time than wall time.
def test_session_cpu_time_against_a_second_measurement(tmp_path):
    deck = ["* cpu time", "v1 in 0 sin(0 1 1meg)", "r1 in out 1k", "c1 out 0 1n", ".control", "tran 1n 150u 0 1n"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = spice.Session(tmp_path).run("cpu", deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert run.cpu > 0.2
    assert run.cpu == pytest.approx(children, rel=0.01)
    assert run.cpu <= run.wall * 1.02 + 0.02
