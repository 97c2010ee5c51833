# Wake-up counter cell list tests
import json
import pathlib

import pytest

from rugged_swing import block
from rugged_swing.block import BlockError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "block"
RESULTS = ROOT / "build" / "block" / "wakeup" / "results" / "sky130hd" / "wakeup" / "base"
SYNTHESISED = RESULTS / "1_2_yosys.v"
FINAL = RESULTS / "6_final.v"
NAND = "sky130_fd_sc_hd__nand2_1"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
# the release 0.1 cells, which the small planted netlists hold, and the library's cells so far
RULV = ["rulv_inv_1", "rulv_buf_2", "rulv_stinv_1", "rulv_clkbuf_8"]
LIBRARY = RULV + ["rulv_inv_4", "rulv_buf_8", "rulv_invhvt_1"]
SENSE_ONLY = {block.SENSE_PORT: block.SENSE_LOAD}


def write_list(path, names):
    path.write_text("[library]\ncells = [" + ", ".join(f'"{name}"' for name in names) + "]\n")
    return path


# Block list


def test_block_kit_cells_leave_out_study_references(tmp_path):
    print("the study's three references leave the list")
    path = write_list(tmp_path / "cells.toml", [NAND, *block.STUDY_REFERENCES, FLOP, TAP])
    assert block.block_kit_cells(path) == [NAND, FLOP, TAP]


def test_project_block_list():
    print("the project's list: eight logic cells, the tie and the physical cells")
    names = block.block_kit_cells()
    assert FLOP in names and "sky130_fd_sc_hd__conb_1" in names and TAP in names
    assert not set(names) & set(block.STUDY_REFERENCES)
    assert block.library_cells() == LIBRARY


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("[library\n", "no readable"),
    ('[library]\ncells = ["a", "a"]\n', "twice"),
])
def test_bad_cell_list_fails(tmp_path, text, message):
    # the kit reader's own tests hold the other garbled lists; these check that its error comes through
    print(f"a cell list that must fail: {message}")
    path = tmp_path / "cells.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BlockError, match=message):
        block.block_kit_cells(path)
    with pytest.raises(BlockError, match=message):
        block.library_cells(path)


def test_list_without_a_study_reference_fails(tmp_path):
    print("a list that lacks clkbuf_8")
    path = write_list(tmp_path / "cells.toml", [NAND, *block.STUDY_REFERENCES[:2]])
    with pytest.raises(BlockError, match="clkbuf_8"):
        block.block_kit_cells(path)


# Dont-use list


def test_dont_use_is_every_other_macro():
    print("three macros, one usable")
    assert block.dont_use(["c", "a", "b"], ["a"]) == ["b", "c"]
    assert block.dont_use(["a", "b"], ["b", "a"]) == []


def test_dont_use_fails_on_usable_cell_outside_kit():
    print("a usable cell that the kit's LEF lacks")
    with pytest.raises(BlockError, match="nokit_nand2"):
        block.dont_use(["a"], ["a", "nokit_nand2"])


def test_project_dont_use_list():
    print("the kit's LEF against the project's list")
    names = block.dont_use(block.kit_macros(), block.block_kit_cells())
    assert set(block.STUDY_REFERENCES) <= set(names)
    assert {"sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4", "sky130_ef_sc_hd__decap_12"} <= set(names)
    assert not set(names) & set(block.block_kit_cells())
    assert len(names) == len(block.kit_macros()) - len(block.block_kit_cells())


def test_kit_macros_fail_without_kit(tmp_path, monkeypatch):
    print("no PDK_ROOT, then an empty one")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BlockError, match="PDK_ROOT"):
        block.kit_macros()
    with pytest.raises(BlockError, match="is missing"):
        block.kit_macros(tmp_path)


def test_kit_lef_without_macros_fails(tmp_path):
    print("a kit LEF with no MACRO")
    for relative in block.KIT_LEFS:
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / relative).write_text("VERSION 5.7 ;\n")
    with pytest.raises(BlockError, match="no MACRO"):
        block.kit_macros(tmp_path)


# Netlists


def test_listed_netlist_passes():
    print("the small netlist of listed cells")
    counts = block.check_netlist(CASES / "netlist_listed.v", block.block_kit_cells(), RULV, SENSE_ONLY)
    assert counts == {"rulv_clkbuf_8": 1, "rulv_stinv_1": 1, FLOP: 1, NAND: 1, "rulv_inv_1": 1, "rulv_buf_2": 1,
                      TAP: 1}


@pytest.mark.parametrize("case, message", [
    ("netlist_other_kit_cell.v", "and2_1"),
    ("netlist_study_reference.v", "inv_1"),
    ("netlist_garbled.v", "unparsed"),
    ("netlist_absent.v", "is missing"),
    ("netlist_no_inverter.v", "no instance: rulv_inv_1"),
    ("netlist_sense_buffered.v", r"reaches input1/A \(rulv_buf_2\)$"),
    ("netlist_sense_second_load.v", r"reaches u_schmitt/A \(rulv_stinv_1\), _2_/B"),
    ("netlist_sense_assigned.v", r"sense_copy \(assign\)"),
])
def test_planted_netlist_fails(case, message):
    print(f"planted netlist {case}")
    with pytest.raises(BlockError, match=message):
        block.check_netlist(CASES / case, block.block_kit_cells(), RULV, SENSE_ONLY)


def test_drives_netlist_passes():
    print("the small netlist with the release 0.2 drives and eight hvt inverters on limit")
    counts = block.check_netlist(CASES / "netlist_drives.v", block.block_kit_cells(), LIBRARY)
    assert counts["rulv_invhvt_1"] == 8 and counts["rulv_inv_4"] == 1 and counts["rulv_buf_8"] == 1


@pytest.mark.parametrize("case, message", [
    ("netlist_limit_buffered.v", r"limit\[3\] must reach only the input A of one rulv_invhvt_1, and reaches "
                                 r"input2/A \(rulv_buf_2\)$"),
    ("netlist_limit_second_load.v", r"limit\[0\] .* reaches u_limit_0/A \(rulv_invhvt_1\), _5_/A"),
    ("netlist_limit_open.v", r"limit\[5\] .* reaches nothing"),
])
def test_planted_limit_netlist_fails(case, message):
    print(f"planted netlist {case}")
    with pytest.raises(BlockError, match=message):
        block.check_netlist(CASES / case, block.block_kit_cells(), LIBRARY)


def test_drives_netlist_without_a_library_cell_fails(tmp_path):
    print("the drives' netlist with rulv_inv_4 taken out")
    text = (CASES / "netlist_drives.v").read_text()
    planted = tmp_path / "planted.v"
    planted.write_text(text.replace("rulv_inv_4 u_rst_fanout", "rulv_inv_1 u_rst_fanout"))
    with pytest.raises(BlockError, match="no instance: rulv_inv_4"):
        block.check_netlist(planted, block.block_kit_cells(), LIBRARY)


@pytest.mark.parametrize("text, message", [
    ("module a; endmodule\nmodule b; endmodule\n", "one flat module"),
    ("// nothing\n", "one flat module"),
    ("module a(x); input x; endmodule\n", "no instance"),
])
def test_netlist_shape_fails(tmp_path, text, message):
    print(f"a netlist that must fail: {message}")
    path = tmp_path / "netlist.v"
    path.write_text(text)
    with pytest.raises(BlockError, match=message):
        block.netlist_instances(path)


@pytest.mark.parametrize("netlist", [SYNTHESISED, FINAL], ids=["synthesised", "final"])
def test_block_netlist(netlist):
    print(f"the block's netlist {netlist}")
    counts = block.check_netlist(netlist, block.block_kit_cells(), LIBRARY)
    assert counts["rulv_stinv_1"] == 1 and counts["rulv_clkbuf_8"] >= 1
    assert counts["rulv_buf_2"] >= 1 and counts["rulv_inv_1"] >= 1
    assert counts["rulv_invhvt_1"] == block.LIMIT_BITS and counts["rulv_inv_4"] == 1 and counts["rulv_buf_8"] == 1
    assert set(counts) - set(LIBRARY) <= set(block.block_kit_cells())


def test_final_netlist_with_port_buffer_on_sense_fails(tmp_path):
    print("the final netlist with a port buffer between sense and rulv_stinv_1")
    text = FINAL.read_text()
    assert " (.A(sense)," in text
    planted = tmp_path / "planted.v"
    planted.write_text(text.replace(" (.A(sense),", " (.A(net_sense),", 1)
                       .replace("endmodule", " rulv_buf_2 input_sense (.A(sense), .X(net_sense));\nendmodule"))
    with pytest.raises(BlockError, match="input_sense/A"):
        block.check_netlist(planted, block.block_kit_cells(), LIBRARY)


def test_final_netlist_with_port_buffer_on_limit_fails(tmp_path):
    print("the final netlist with a port buffer between limit[6] and its hvt inverter")
    text = FINAL.read_text()
    assert " (.A(limit[6])," in text
    planted = tmp_path / "planted.v"
    planted.write_text(text.replace(" (.A(limit[6]),", " (.A(net_limit),", 1)
                       .replace("endmodule", " rulv_buf_2 input_limit (.A(limit[6]), .X(net_limit));\nendmodule"))
    with pytest.raises(BlockError, match=r"limit\[6\] .* input_limit/A"):
        block.check_netlist(planted, block.block_kit_cells(), LIBRARY)


def test_binary_netlist_fails(tmp_path):
    print("a database given as a netlist")
    path = tmp_path / "6_final.odb"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(BlockError, match="not a text netlist"):
        block.check_netlist(path, block.block_kit_cells(), RULV)


@pytest.mark.parametrize("text", [".A(sense), .Y", ".A(sense) .Y(x)", ".A({a, b})"])
def test_garbled_connection_fails(tmp_path, text):
    print(f"connections that must fail: {text}")
    path = tmp_path / "netlist.v"
    path.write_text(f"module a(sense); input sense; rulv_stinv_1 u ({text}); endmodule\n")
    with pytest.raises(BlockError, match="unparsed connection"):
        block.read_netlist(path)


def test_open_pin_reads_as_none(tmp_path):
    print("an instance with an open output")
    path = tmp_path / "netlist.v"
    path.write_text("module a(x); input x; rulv_inv_1 load (.A(x), .Y()); endmodule\n")
    assert block.read_netlist(path) == ([("rulv_inv_1", "load", {"A": "x", "Y": None})], [])


def test_synthesised_netlist_with_planted_cell_fails(tmp_path):
    print("the synthesised netlist with one nand2_1 changed to and2_1")
    text = SYNTHESISED.read_text()
    assert f"{NAND} " in text
    planted = tmp_path / "planted.v"
    planted.write_text(text.replace(f"{NAND} ", "sky130_fd_sc_hd__and2_1 ", 1))
    with pytest.raises(BlockError, match="and2_1"):
        block.check_netlist(planted, block.block_kit_cells(), LIBRARY)


def test_command_line(tmp_path, capsys):
    print("the command line writes the list and checks a netlist")
    out = tmp_path / "dont_use.txt"
    assert block.main(["dont-use", "--out", str(out)]) == 0
    assert "sky130_fd_sc_hd__inv_1" in out.read_text().split()
    assert block.main(["check", str(CASES / "netlist_drives.v")]) == 0
    assert block.main(["check", str(CASES / "netlist_other_kit_cell.v")]) == 1
    assert "and2_1" in capsys.readouterr().err


# Bench time


def write_report(path, seconds=0.245, status="pass", runs=("run/test=a", "run/test=b")):
    items = [{"name": name, "status": "pass"} for name in runs] + [{"name": "dut", "status": "pass"}]
    report = {"checks": {"bench": {"status": status, "items": items}}, "figures": {"rtl_simulation_s": seconds}}
    path.write_text(json.dumps(report))
    return path


def test_bench_time_reads_report(tmp_path):
    print("two runs in 0.245 s")
    runs, seconds, line = block.bench_time(write_report(tmp_path / "report.json"))
    assert (runs, seconds) == (2, 0.245)
    assert "2 runs" in line and "within" in line


@pytest.mark.parametrize("seconds, verdict", [(5.0, "within"), (5.001, "over")])
def test_bench_time_at_budget(tmp_path, seconds, verdict):
    print(f"{seconds} s against 5 s")
    assert verdict in block.bench_time(write_report(tmp_path / "report.json", seconds))[2]


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("{", "no bench runs"),
    ('{"checks": {}, "figures": {"rtl_simulation_s": 1}}', "no bench runs"),
    ('{"checks": {"bench": {"status": "pass", "items": []}}, "figures": {}}', "rtl_simulation_s"),
    ('{"checks": {"bench": {"status": "pass", "items": []}}, "figures": {"rtl_simulation_s": 1}}', "no run"),
    ('{"checks": {"bench": {"status": "pass", "items": [{"name": "run/a"}]}}, '
     '"figures": {"rtl_simulation_s": "fast"}}', "rtl_simulation_s"),
])
def test_bad_report_fails(tmp_path, text, message):
    print(f"a report that must fail: {message}")
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BlockError, match=message):
        block.bench_time(path)


def test_failed_bench_fails(tmp_path):
    print("a bench check that failed")
    with pytest.raises(BlockError, match="did not pass"):
        block.bench_time(write_report(tmp_path / "report.json", status="fail"))
