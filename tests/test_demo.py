# ============================================================================
# test_demo.py  Demonstrator netlist and schematic from the description
# ============================================================================

import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest
import yaml

from conftest import tool
from wudrel import demo, thmn

ROOT = Path(__file__).resolve().parent.parent
TOKENS = [(0, 0), (1, 0), (0, 1), (1, 1), (1, 0), (0, 1)]


@pytest.fixture(scope="module")
def block():
    return demo.build(demo.read_description())


def written(tmp_path, data=None):
    """Verilog and CDL texts of a description."""
    if data is None:
        source = demo.DESCRIPTION
    else:
        source = tmp_path / "ncl_demo.yaml"
        source.write_text(yaml.safe_dump(data, sort_keys=False))
    assert demo.main([str(source), "--out-dir", str(tmp_path)]) == 0
    return (tmp_path / "ncl_demo.v").read_text(), (tmp_path / "ncl_demo.cdl").read_text()


def description():
    return yaml.safe_load(demo.DESCRIPTION.read_text())


# ----------------------------------------------------------------------------
# Parts and groups against hand counts
# ----------------------------------------------------------------------------
# One copy: R1 to R3 and F1 to F3 of four rails, two NORs and a C-element in
# COMP1 and COMP2, two NORs in COMP3. BASE: three TH22N ranks and the same
# completion. Every group has one reset buffer, and BASE holds the spare bank
# of seven cells and its tie. Storage nodes are the hysteresis cells.
SPARES = ["wd_th12_1", "wd_th12i_1", "wd_th22_1", "wd_th22n_1", "wd_th33n_1", "wd_inv_2", "wd_buf_4"]
HAND = {
    "A_EVEN": {"wd_th33n_1": 8, "wd_th22n_1": 4, "wd_th12i_1": 2, "wd_th22_1": 1, "wd_buf_4": 1},
    "A_ODD":  {"wd_th33n_1": 4, "wd_th22n_1": 8, "wd_th12i_1": 4, "wd_th22_1": 1, "wd_buf_4": 1},
    "BASE":   {"wd_th22n_1": 13, "wd_th12i_1": 7, "wd_th22_1": 3, "wd_buf_4": 2, "wd_tie": 1,
               "wd_th12_1": 1, "wd_th33n_1": 1, "wd_inv_2": 1},
    "B_ODD":  {"wd_th33n_1": 4, "wd_th22n_1": 8, "wd_th12i_1": 4, "wd_th22_1": 1, "wd_buf_4": 1},
    "B_EVEN": {"wd_th33n_1": 8, "wd_th22n_1": 4, "wd_th12i_1": 2, "wd_th22_1": 1, "wd_buf_4": 1},
}
STORAGE = {"A_EVEN": 13, "A_ODD": 13, "BASE": 17, "B_ODD": 13, "B_EVEN": 13}


def test_cells_per_group(block):
    found = {group: dict(Counter(i.cell for i in block.instances if i.group == group)) for group in block.groups}
    assert found == HAND


def test_storage_nodes_per_group(block):
    found = Counter(i.group for i in block.instances if i.cell in thmn.CELLS and thmn.CELLS[i.cell].hysteresis)
    assert dict(found) == STORAGE


def test_groups_in_floorplan_order(block):
    assert list(block.groups) == ["A_EVEN", "A_ODD", "BASE", "B_ODD", "B_EVEN"]
    assert [i.group for i in block.instances] == sorted((i.group for i in block.instances), key=list(block.groups).index)


def test_each_reset_from_its_own_port(block):
    for name, group in block.groups.items():
        driver = block.drivers[name]
        assert pins(block, driver) == {"A": group.reset, "X": f"{name.lower()}_reset_b"}
        assert next(i for i in block.instances if i.name == driver).cell == "wd_buf_4"
        readers = [i.name for i in block.instances if group.reset in i.pins.values()]
        assert readers == [driver]
    for instance in block.instances:
        group = block.groups[instance.group]
        assert instance.name.startswith(group.prefix)
        if instance.name not in block.spares and "RESET_B" in instance.pins:
            assert instance.pins["RESET_B"] == group.reset_net, instance.name


def test_spare_bank(block):
    spares = [i for i in block.instances if i.name in block.spares]
    assert [i.cell for i in spares] == SPARES
    assert {i.group for i in spares} == {"BASE"}
    assert pins(block, "base_spare_tie") == {"L_HI": "spare_l_hi", "L_LO": "spare_l_lo"}
    assert pins(block, "base_spare_th33n_1") == {"A": "spare_l_lo", "B": "spare_l_lo", "C": "spare_l_lo",
                                                 "RESET_B": "spare_l_hi", "X": "spare_th33n_1_x"}
    for instance in spares:
        cell = thmn.CELLS[instance.cell]
        held = {pin: "spare_l_hi" if pin == cell.reset else "spare_l_lo" for pin in cell.pins}
        assert {pin: instance.pins[pin] for pin in cell.pins} == held, instance.name
        # each output alone on its net
        output = instance.pins[cell.output]
        assert [i.name for i in block.instances if output in i.pins.values()] == [instance.name]


def test_ports(block):
    assert block.inputs[-5:] == ["RST_N_A_EVEN", "RST_N_A_ODD", "RST_N", "RST_N_B_ODD", "RST_N_B_EVEN"]
    assert len(block.inputs) == 20 and len(block.outputs) == 15
    assert {"KO_A", "KO_B", "KO", "OUT_A_T1", "OUT_B_F0", "OUT_F1"} <= set(block.outputs)


def pins(block, name):
    return next(i.pins for i in block.instances if i.name == name)


def test_hardened_register_and_filter(block):
    # R1 of copy a takes its own rail and COMP2 of both copies
    assert pins(block, "a_even_r1_t0") == {"A": "IN_A_T0", "B": "a_comp2_ko", "C": "b_comp2_ko",
                                           "X": "a_r1_t0", "RESET_B": "a_even_reset_b"}
    # F1 of copy b passes a rail that R1 of both copies holds
    assert pins(block, "b_odd_f1_f1") == {"A": "a_r1_f1", "B": "b_r1_f1", "X": "b_f1_f1", "RESET_B": "b_odd_reset_b"}
    # the outputs leave behind F3, and R3 takes Ki of both copies
    assert pins(block, "a_odd_f3_t1")["X"] == "OUT_A_T1"
    assert pins(block, "b_even_r3_f0") == {"A": "b_f2_f0", "B": "KI_A", "C": "KI_B", "X": "b_r3_f0",
                                           "RESET_B": "b_even_reset_b"}


def test_bitwise_completion_behind_f3(block):
    # COMP3 stores nothing: one NOR per bit, read by R2 of both copies
    assert pins(block, "a_odd_comp3_n1") == {"A": "OUT_A_F1", "B": "OUT_A_T1", "Y": "a_comp3_ko1"}
    readers = sorted(i.name for i in block.instances if "a_comp3_ko1" in i.pins.values() and i.pins.get("Y") != "a_comp3_ko1")
    assert readers == ["a_odd_r2_f1", "a_odd_r2_t1", "b_odd_r2_f1", "b_odd_r2_t1"]
    assert not any(name.startswith(("a_odd_comp3_join", "b_odd_comp3_join")) for name in (i.name for i in block.instances))


def test_original_pipeline(block):
    assert pins(block, "base_r2_t1") == {"A": "o_r1_t1", "B": "o_comp3_ko1", "X": "o_r2_t1", "RESET_B": "base_reset_b"}
    assert pins(block, "base_comp1_join") == {"A": "o_comp1_n0", "B": "o_comp1_n1", "X": "KO"}
    assert pins(block, "base_r3_f0")["X"] == "OUT_F0"


# ----------------------------------------------------------------------------
# The CDL against the Verilog
# ----------------------------------------------------------------------------
def verilog_instances(text):
    found = {}
    for cell, name, body in re.findall(r"^\t(wd_\w+) (\w+) \((.*)\);$", text, re.M):
        found[name] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", body)))
    return found


def cdl_instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, *nets, cell = line.split()
            ports = demo.read_subckt(ROOT / "cdl" / f"{cell}.cdl", cell)
            found[name[1:]] = (cell, dict(zip(ports, nets)))
    return found


def test_cdl_matches_verilog(block, tmp_path):
    verilog, cdl = written(tmp_path)
    from_verilog = verilog_instances(verilog)
    from_cdl = cdl_instances(cdl)
    assert len(from_verilog) == len(block.instances) == len(from_cdl)
    for name, (cell, nets) in from_cdl.items():
        group = block.group_of(name)
        assert nets.pop("VDD") == group.supply and nets.pop("VSS") == "VSS", name
        assert from_verilog[name] == (cell, nets), name
    header = re.search(r"^\.SUBCKT ncl_demo (.*)$", cdl, re.M)[1].split()
    assert header[-6:] == ["VDD_A_EVEN", "VDD_A_ODD", "VDD", "VDD_B_ODD", "VDD_B_EVEN", "VSS"]


def test_generated_header(tmp_path):
    verilog, cdl = written(tmp_path)
    assert "Generated by wudrel/demo.py from demo/ncl_demo.yaml" in verilog
    assert "Generated by wudrel/demo.py from demo/ncl_demo.yaml" in cdl


# ----------------------------------------------------------------------------
# Tokens through both pipelines in Icarus
# ----------------------------------------------------------------------------
# The environment follows the interface protocol of "Radiation Hardened NULL
# Convention Logic Asynchronous Circuit Design", section 6. Stage logic is
# wires, so every token leaves as it entered.
BENCH = """
`timescale 1ns/1ps
module bench;
	reg  [3:0] in_a, in_b, in_o;
	reg        ki, rst;
	wire [3:0] out_a, out_b, out_o;
	wire       ko_a, ko_b, ko_o;
	integer    token_h, token_o, sent_h, sent_o, got_h, got_o;
	reg  [1:0] words [0:{last}];

	ncl_demo dut (
		.IN_A_F0(in_a[0]), .IN_A_T0(in_a[1]), .IN_A_F1(in_a[2]), .IN_A_T1(in_a[3]),
		.IN_B_F0(in_b[0]), .IN_B_T0(in_b[1]), .IN_B_F1(in_b[2]), .IN_B_T1(in_b[3]),
		.IN_F0(in_o[0]), .IN_T0(in_o[1]), .IN_F1(in_o[2]), .IN_T1(in_o[3]),
		.KI_A(ki), .KI_B(ki), .KI(ki), .KO_A(ko_a), .KO_B(ko_b), .KO(ko_o),
		.OUT_A_F0(out_a[0]), .OUT_A_T0(out_a[1]), .OUT_A_F1(out_a[2]), .OUT_A_T1(out_a[3]),
		.OUT_B_F0(out_b[0]), .OUT_B_T0(out_b[1]), .OUT_B_F1(out_b[2]), .OUT_B_T1(out_b[3]),
		.OUT_F0(out_o[0]), .OUT_T0(out_o[1]), .OUT_F1(out_o[2]), .OUT_T1(out_o[3]),
		.RST_N_A_EVEN(rst), .RST_N_A_ODD(rst), .RST_N_B_EVEN(rst), .RST_N_B_ODD(rst), .RST_N(rst));

	function [3:0] rails(input [1:0] word);
		rails = {{word[1], ~word[1], word[0], ~word[0]}};
	endfunction

	function complete(input [3:0] r);
		complete = (r[0] ^ r[1]) && (r[2] ^ r[3]);
	endfunction

	function [1:0] value(input [3:0] r);
		value = {{r[3], r[1]}};
	endfunction

	initial begin
{words}
		in_a = 0; in_b = 0; in_o = 0; ki = 1; rst = 0;
		sent_h = 0; sent_o = 0; got_h = 0; got_o = 0;
		#5 rst = 1;
	end

	// sources: DATA when both copies request it, then NULL
	initial begin
		#10;
		for (token_h = 0; token_h <= {last}; token_h = token_h + 1) begin
			wait (ko_a === 1 && ko_b === 1) #1 begin in_a = rails(words[token_h]); in_b = in_a; end
			wait (ko_a === 0 && ko_b === 0) #1 begin in_a = 0; in_b = 0; end
			sent_h = sent_h + 1;
		end
	end
	initial begin
		#10;
		for (token_o = 0; token_o <= {last}; token_o = token_o + 1) begin
			wait (ko_o === 1) #1 in_o = rails(words[token_o]);
			wait (ko_o === 0) #1 in_o = 0;
			sent_o = sent_o + 1;
		end
	end

	// sink: one Ki for both pipelines, which advance in step
	initial begin
		#10;
		while (got_h <= {last}) begin
			wait (complete(out_a) && complete(out_b) && complete(out_o)) #1;
			$display("TOKEN %0d %0d %0d", value(out_a), value(out_b), value(out_o));
			got_h = got_h + 1; got_o = got_o + 1;
			ki = 0;
			wait (out_a === 0 && out_b === 0 && out_o === 0) #1 ki = 1;
		end
		$display("DONE %0d %0d", sent_h, sent_o);
		$finish;
	end

	initial #{limit} begin
		$display("DEADLOCK");
		$finish;
	end
endmodule
"""


def stand_in(name):
    """A zero-delay model of a cell whose committed model is not there yet."""
    if name in thmn.TIES:
        ports = [pin for pin, _ in thmn.TIES[name]]
        body = [*(f"\toutput {pin};" for pin in ports),
                *(f"\tassign {pin} = 1'b{level};" for pin, level in thmn.TIES[name])]
    else:
        cell = thmn.lookup(name)
        if cell.hysteresis or cell.reset or cell.m not in (1, cell.n):
            pytest.fail(f"verilog/{name}.v is missing, and {name} has no stand-in")
        ports = [*cell.pins, cell.output]
        gate = ("n" if cell.inverting else "") + ("or" if cell.m == 1 else "and")
        body = [f"\tinput {', '.join(cell.pins)};", f"\toutput {cell.output};",
                f"\t{gate} ({cell.output}, {', '.join(cell.inputs)});"]
    return "\n".join(["`timescale 1ns/1ps", f"module {name} ({', '.join(ports)});", *body, "endmodule", ""])


def models(tmp_path, cells):
    """The committed model of every cell, or a stand-in where there is none."""
    found = []
    for name in sorted(cells):
        path = ROOT / "verilog" / f"{name}.v"
        if not path.is_file():
            path = tmp_path / f"{name}_stand_in.v"
            path.write_text(stand_in(name))
        found.append(path)
    return found


def run_bench(tmp_path, verilog_text, tokens):
    netlist = tmp_path / "ncl_demo_dut.v"
    netlist.write_text(verilog_text)
    words = "\n".join(f"\t\twords[{k}] = 2'd{a + 2 * b};" for k, (a, b) in enumerate(tokens))
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(last=len(tokens) - 1, words=words, limit=100 * len(tokens) + 100))
    image = tmp_path / "bench.vvp"
    cells = set(re.findall(r"^\t(wd_\w+) ", verilog_text, re.M))
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(bench), str(netlist),
                               *map(str, models(tmp_path, cells))],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_tokens_pass_both_pipelines(tmp_path):
    verilog, _ = written(tmp_path)
    out = run_bench(tmp_path, verilog, TOKENS)
    received = [tuple(map(int, line.split()[1:])) for line in out.splitlines() if line.startswith("TOKEN")]
    expected = [(a + 2 * b,) * 3 for a, b in TOKENS]
    assert received == expected, out
    assert "DEADLOCK" not in out


def test_crossed_filter_rails_deadlock(tmp_path):
    # F1 of copy a joining the true rail of copy a with the false rail of copy b never asserts
    verilog, _ = written(tmp_path)
    broken = verilog.replace("wd_th22n_1 a_odd_f1_t0 (.A(a_r1_t0), .B(b_r1_t0)", "wd_th22n_1 a_odd_f1_t0 (.A(a_r1_t0), .B(b_r1_f0)")
    assert broken != verilog
    out = run_bench(tmp_path, broken, TOKENS)
    assert "DEADLOCK" in out


# ----------------------------------------------------------------------------
# Descriptions that must fail
# ----------------------------------------------------------------------------
def failing(tmp_path, data, message):
    source = tmp_path / "case.yaml"
    source.write_text(data if isinstance(data, str) else yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(demo.DemoError, match=message):
        demo.build(demo.read_description(source))


def test_missing_description_fails(tmp_path):
    with pytest.raises(demo.DemoError, match="cannot read the description"):
        demo.read_description(tmp_path / "none.yaml")


def test_garbled_description_fails(tmp_path):
    failing(tmp_path, "block: [ncl_demo\n", "garbled description")


def test_unknown_key_fails(tmp_path):
    data = description()
    data["hardened"]["parts"][0]["colour"] = "red"
    failing(tmp_path, data, "unknown key colour")


def test_stage_in_no_group_fails(tmp_path):
    data = description()
    data["hardened"]["parts"][0]["stage"] = 4
    failing(tmp_path, data, "stage 4 of copy a lies in 0 groups")


def test_register_without_request_fails(tmp_path):
    data = description()
    data["hardened"]["parts"] = [part for part in data["hardened"]["parts"] if part["name"] != "comp3"]
    failing(tmp_path, data, "r2: no completion drives its request")


def test_shared_reset_fails(tmp_path):
    data = description()
    data["groups"]["A_ODD"]["reset"] = "RST_N_A_EVEN"
    failing(tmp_path, data, "two groups share a reset net")


def test_two_completions_fail(tmp_path):
    data = description()
    data["original"]["parts"].append({"name": "comp4", "kind": "completion", "scope": "word", "data": "r3",
                                      "drives": "r2"})
    failing(tmp_path, data, "two completions drive r2 of copy o")


def test_two_drivers_fail(tmp_path):
    data = description()
    data["hardened"]["outputs"] = "IN"
    failing(tmp_path, data, "net IN_A_F0 is driven by its port and by a_odd_f3_f0")


def test_logic_not_built_fails(tmp_path):
    data = description()
    data["hardened"]["parts"][3]["function"] = "half_adder"
    failing(tmp_path, data, "stage logic 'half_adder' is not built")


def test_missing_cell_schematic_fails(tmp_path, block):
    with pytest.raises(demo.DemoError, match="no such CDL file"):
        demo.cdl_text(block, tmp_path)


def edited(change):
    data = description()
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("reset_driver"), "no reset_driver"),
    (lambda data: data.update(reset_driver=["wd_buf_4"]), r"reset_driver: \['wd_buf_4'\] is not a name"),
    (lambda data: data.update(reset_driver="wd_buf_9"), "reset_driver: unknown cell 'wd_buf_9'"),
    (lambda data: data.update(reset_driver="wd_inv_2"), "reset_driver: wd_inv_2 is not a buffer of one input"),
    (lambda data: data.update(reset_driver="wd_th22n_1"), "reset_driver: wd_th22n_1 is not a buffer"),
    (lambda data: data.pop("spares"), "no spares"),
    (lambda data: data.update(spares="wd_tie"), "spares: a mapping is expected"),
    (lambda data: data["spares"].pop("cells"), "spares: no cells"),
    (lambda data: data["spares"].update(colour="red"), "spares: unknown key colour"),
    (lambda data: data["spares"].update(group="CORE"), "spares: group 'CORE' is not a supply group"),
    (lambda data: data["spares"].update(group=["BASE"]), r"spares group: \['BASE'\] is not a name"),
    (lambda data: data["spares"].update(tie="wd_buf_4"), r"spares: wd_buf_4 is not a tie cell \(tie cells: wd_tie\)"),
    (lambda data: data["spares"].update(cells="wd_th12_1"), "spares: cells is 'wd_th12_1', not a list"),
    (lambda data: data["spares"].update(cells=[]), r"spares: cells is \[\], not a list"),
    (lambda data: data["spares"]["cells"].append("wd_tap"), "spares cells: unknown cell 'wd_tap'"),
    (lambda data: data["spares"]["cells"].append("wd_th22_1"), "spares: a cell is listed twice"),
])
def test_reset_driver_and_spares_fail(tmp_path, change, message):
    failing(tmp_path, edited(change), message)


def test_garbled_spares_fail(tmp_path):
    text = demo.DESCRIPTION.read_text().replace("  tie:   wd_tie", "  tie:   [wd_tie")
    assert text != demo.DESCRIPTION.read_text()
    failing(tmp_path, text, "garbled description")


def test_spares_in_another_group(tmp_path):
    data = edited(lambda data: data["spares"].update(group="A_EVEN", cells=["wd_inv_2"]))
    block = demo.build(data)
    assert pins(block, "a_even_spare_inv_2") == {"A": "spare_l_lo", "Y": "spare_inv_2_y"}
    assert block.spares == ["a_even_spare_inv_2"]
    assert block.group_of("a_even_spare_tie").name == "A_EVEN"
