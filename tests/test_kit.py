# Kit cell reader tests
import pathlib

import pytest
from liberty.parser import ExceptionWithLineNum, parse_liberty

from rugged_swing import characterize, kit, sequential
from rugged_swing.characterize import CharError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "kit"
EXTRACTED = CASES / "extracted"
LIBERTY = CASES / "kit.lib"
LEF = CASES / "kit.lef"
NAND = "sky130_fd_sc_hd__nand2_1"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_1"
SET_FLOP = "sky130_fd_sc_hd__dfstp_1"
TIE = "sky130_fd_sc_hd__conb_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
DECAP = "sky130_fd_sc_hd__decap_3"


@pytest.fixture(scope="module")
def groups():
    names = [NAND, RESET_FLOP, SET_FLOP, TIE, DECAP, "planted_dfbbp_1", "planted_dfrth_1", "planted_nand2_nodir"]
    return kit.liberty_groups(names, LIBERTY)


# Cell list


def test_listed_cells(tmp_path):
    print("a list of two cells")
    path = tmp_path / "cells.toml"
    path.write_text('[library]\ncells = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__conb_1"]\n')
    assert kit.listed_cells(path) == [NAND, TIE]


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("", "no readable"),
    ('[block]\ncells = ["a"]\n', "no readable"),
    ('[library]\nnames = ["a"]\n', "no readable"),
    ("library = 3\n", "no readable"),
    ("[library]\ncells = [\n", "no readable"),
    ("[library]\ncells = []\n", "not a list of cell names"),
    ('[library]\ncells = ["a", 2]\n', "not a list of cell names"),
])
def test_listed_cells_missing_or_garbled_fails(tmp_path, text, message):
    print(f"a cell list of {text!r}")
    path = tmp_path / "cells.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharError, match=message):
        kit.listed_cells(path)


@pytest.mark.parametrize("value", ['"sky130_fd_sc_hd__inv_1"', "5"])
def test_listed_cells_must_be_a_list(tmp_path, value):
    print(f"a cells value of {value} instead of a list")
    path = tmp_path / "cells.toml"
    path.write_text(f"[library]\ncells = {value}\n")
    with pytest.raises(CharError):
        kit.listed_cells(path)


# Liberty groups

LIBERTY_TEXT = """library (planted) {
  cell ("x_inv_16") {
    pin (A) { direction : input; }
  }
  cell (x_inv_1) {
    area : 1.25;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (t) { values ("0.1, 0.2"); }
      }
    }
  }
  cell (x_other) {
    pin (B) { direction : input; }
  }
}
"""


def test_cut_keeps_nested_groups_whole():
    print("cutting x_inv_1 with its pin and timing groups, next to x_inv_16")
    cut = kit.cut_cell_groups(LIBERTY_TEXT, ["x_inv_1"])
    library = parse_liberty(cut)
    cell, = library.get_groups("cell")
    assert kit.plain(cell.args[0]) == "x_inv_1"
    pins = {kit.plain(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert set(pins) == {"A", "Y"}
    timing, = pins["Y"].get_groups("timing")
    assert len(timing.get_groups("cell_rise")) == 1
    assert "x_other" not in cut and "x_inv_16" not in cut


def test_cut_follows_the_list():
    print("cutting three cells, one of them absent, in the list's order")
    cut = kit.cut_cell_groups(LIBERTY_TEXT, ["x_other", "x_absent", "x_inv_16"])
    names = [kit.plain(cell.args[0]) for cell in parse_liberty(cut).get_groups("cell")]
    assert names == ["x_other", "x_inv_16"]


def test_unclosed_group_fails():
    print("a listed group that is never closed")
    text = ("library (planted) {\n  cell (x_a) {\n    pin (A) { direction : input; }\n  }\n"
            "  cell (x_b) {\n    area : 1;\n")
    with pytest.raises(CharError, match="x_b is not closed"):
        kit.cut_cell_groups(text, ["x_a", "x_b"])
    assert "x_a" in kit.cut_cell_groups(text, ["x_a"])


def test_unclosed_group_before_others_fails():
    print("a listed group left open ahead of another cell")
    text = ("library (planted) {\n  cell (x_a) {\n    pin (A) { direction : input; }\n"
            "  cell (x_b) {\n    area : 1;\n  }\n}\n")
    with pytest.raises(CharError, match="not closed"):
        kit.cut_cell_groups(text, ["x_a"])


def test_brace_in_a_comment():
    print("a group with a closing brace inside a comment")
    text = "library (planted) {\n  cell (x_a) {\n    /* pins } */\n    pin (A) { direction : input; }\n  }\n}\n"
    cell, = parse_liberty(kit.cut_cell_groups(text, ["x_a"])).get_groups("cell")
    assert [kit.plain(pin.args[0]) for pin in cell.get_groups("pin")] == ["A"]


def test_liberty_groups_by_name(groups):
    print("reading the planted kit's groups by name")
    assert NAND in groups and TIE in groups and TAP not in groups
    assert kit.plain(groups[RESET_FLOP].args[0]) == RESET_FLOP


# LEF areas


def test_lef_areas():
    print("areas of three macros, two of them sharing a name's start")
    areas = kit.lef_areas(["sky130_fd_sc_hd__inv_16", NAND, "sky130_fd_sc_hd__inv_1"], LEF)
    assert areas == {"sky130_fd_sc_hd__inv_16": pytest.approx(7.36 * 2.72), NAND: pytest.approx(1.38 * 2.72),
                     "sky130_fd_sc_hd__inv_1": pytest.approx(1.38 * 2.72)}
    assert areas["sky130_fd_sc_hd__inv_16"] == 20.0192


def test_lef_macro_without_size_fails():
    print("a listed macro without SIZE, and the same macro left off the list")
    with pytest.raises(CharError, match="planted_nosize_1 has no SIZE"):
        kit.lef_areas([NAND, "planted_nosize_1"], LEF)
    assert set(kit.lef_areas([NAND], LEF)) == {NAND}


def test_lef_missing_macro_fails(tmp_path):
    print("a listed cell without a macro, and a missing LEF")
    with pytest.raises(CharError, match="has no macro of sky130_fd_sc_hd__inv_2"):
        kit.lef_areas([NAND, "sky130_fd_sc_hd__inv_2"], LEF)

    # reject a macro whose END names another cell, and a missing file
    path = tmp_path / "cut.lef"
    path.write_text(f"MACRO {NAND}\n  SIZE 1.38 BY 2.72 ;\nEND sky130_fd_sc_hd__nand2_2\n")
    with pytest.raises(CharError, match="has no macro"):
        kit.lef_areas([NAND], path)
    with pytest.raises(CharError, match="missing"):
        kit.lef_areas([NAND], tmp_path / "absent.lef")


def test_lef_garbled_size_fails(tmp_path):
    print("a macro with SIZE 1..38 BY 2.72")
    path = tmp_path / "garbled.lef"
    path.write_text(f"MACRO {NAND}\n  SIZE 1..38 BY 2.72 ;\nEND {NAND}\n")
    with pytest.raises(CharError):
        kit.lef_areas([NAND], path)


# Cell kinds


def test_nand_is_a_combinational_cell(groups):
    print("describing a NAND")
    cell = kit.describe(NAND, groups[NAND], 3.7536, EXTRACTED)
    assert cell == characterize.Cell(NAND, EXTRACTED / f"{NAND}.spice", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
                                     ("A", "B"), "Y", "(!A) | (!B)", 3.7536)


@pytest.mark.parametrize("name, control, kind", [(RESET_FLOP, "RESET_B", "clear"), (SET_FLOP, "SET_B", "preset")])
def test_flop_is_a_flop(groups, name, control, kind):
    print(f"describing a flop with {kind} !{control}")
    flop = kit.describe(name, groups[name], 25.024, EXTRACTED)
    ports = ("CLK", "D", control, "VGND", "VNB", "VPB", "VPWR", "Q")
    assert flop == sequential.Flop(name, EXTRACTED / f"{name}.spice", ports, "CLK", "D", control, kind, "Q",
                                   ("IQ", "IQ_N"), 25.024)


def test_cell_without_group_is_physical():
    print("describing a tap cell, which has no Liberty group")
    cell = kit.describe(TAP, None, 1.2512, EXTRACTED)
    assert cell == kit.Physical(TAP, EXTRACTED / f"{TAP}.spice", ("VGND", "VPWR"), {}, 1.2512)


def test_group_without_pins_is_physical(groups):
    print("describing a decap cell, whose group has no pins")
    cell = kit.describe(DECAP, groups[DECAP], 3.7536, EXTRACTED)
    assert cell == kit.Physical(DECAP, EXTRACTED / f"{DECAP}.spice", ("VGND", "VNB", "VPB", "VPWR"), {}, 3.7536)


def test_tie_is_physical_with_outputs(groups):
    print("describing a tie cell")
    cell = kit.describe(TIE, groups[TIE], 3.7536, EXTRACTED)
    assert cell == kit.Physical(TIE, EXTRACTED / f"{TIE}.spice", ("VGND", "VNB", "VPB", "VPWR", "HI", "LO"),
                                {"HI": "1", "LO": "0"}, 3.7536)


def test_signal_ports_without_group_fail():
    print("a NAND netlist without a Liberty group")
    with pytest.raises(CharError, match="signal ports A, B, Y but no group"):
        kit.describe(NAND, None, 3.7536, EXTRACTED)


@pytest.mark.parametrize("ports", ["A C VGND VNB VPB VPWR Y", "A VGND VNB VPB VPWR Y", "A B C VGND VNB VPB VPWR Y"])
def test_ports_must_match_pins(groups, tmp_path, ports):
    print(f"a NAND netlist with ports {ports}")
    (tmp_path / f"{NAND}.spice").write_text(f".subckt {NAND} {ports}\n.ends\n")
    with pytest.raises(CharError, match="differ from the kit's pins A B Y"):
        kit.describe(NAND, groups[NAND], 3.7536, tmp_path)


def test_missing_netlist_fails(groups, tmp_path):
    print("a NAND without its extracted netlist")
    with pytest.raises(CharError, match=rf"{NAND}\.spice is missing \(run make kit-extract first\)"):
        kit.describe(NAND, groups[NAND], 3.7536, tmp_path)


def test_flop_with_clear_and_preset_fails(groups):
    print("a flop with both a clear and a preset")
    with pytest.raises(CharError, match=r"one clear or one preset, the kit gives \['clear', 'preset'\]"):
        kit.describe("planted_dfbbp_1", groups["planted_dfbbp_1"], 30.0, EXTRACTED)


def test_flop_with_active_high_clear_fails(groups):
    print("a flop whose clear is RESET_B, active high")
    with pytest.raises(CharError, match="clear RESET_B is not an active-low pin"):
        kit.describe("planted_dfrth_1", groups["planted_dfrth_1"], 25.024, EXTRACTED)


@pytest.mark.parametrize("clear, message", [("!RESET_B & !D", "not an active-low pin"),
                                            ("!!RESET_B", "not an active-low pin"),
                                            ("!SET_B", "not a clock, data, clear and one output")])
def test_flop_with_other_clears_fails(tmp_path, clear, message):
    print(f"a flop with clear {clear}")
    text = LIBERTY.read_text().replace('clear : "!RESET_B";', f'clear : "{clear}";', 1)
    (tmp_path / "kit.lib").write_text(text)
    group = kit.liberty_groups([RESET_FLOP], tmp_path / "kit.lib")[RESET_FLOP]
    with pytest.raises(CharError, match=message):
        kit.describe(RESET_FLOP, group, 25.024, EXTRACTED)


@pytest.mark.parametrize("name, old, new, message", [
    (TIE, 'function : "1";', "", "no inputs but outputs"),
    (TIE, 'function : "1";', 'function : "!LO";', "no inputs but outputs"),
    (NAND, 'function : "(!A) | (!B)";', "", "one output with a function"),
])
def test_cell_with_unusable_outputs_fails(tmp_path, name, old, new, message):
    print(f"{name} with {old!r} replaced by {new!r}")
    (tmp_path / "kit.lib").write_text(LIBERTY.read_text().replace(old, new, 1))
    group = kit.liberty_groups([name], tmp_path / "kit.lib")[name]
    with pytest.raises(CharError, match=message):
        kit.describe(name, group, 3.7536, EXTRACTED)


def test_pin_without_direction_fails(groups):
    print("a NAND whose pin B has no direction")
    with pytest.raises(CharError):
        kit.describe("planted_nand2_nodir", groups["planted_nand2_nodir"], 3.7536, EXTRACTED)


def test_kit_cells_reads_every_kind():
    print("reading a NAND, a flop, a tie and a tap from the planted kit")
    cells = kit.kit_cells([NAND, RESET_FLOP, TIE, TAP], EXTRACTED, LIBERTY, LEF)
    assert [type(cell) for cell in cells] == [characterize.Cell, sequential.Flop, kit.Physical, kit.Physical]
    assert [cell.area_um2 for cell in cells] == [3.7536, 25.024, 3.7536, 1.2512]
    assert cells[2].outputs == {"HI": "1", "LO": "0"} and cells[3].outputs == {}
