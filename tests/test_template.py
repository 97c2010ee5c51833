# Template values against the kit
import os
import pathlib
import re

import pytest

from rugged_swing import template as tpl

HD = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def kit_lef_macro(name):
    text = (HD / "lef" / "sky130_fd_sc_hd.lef").read_text()
    match = re.search(rf"^MACRO {name}\n(.*?)^END {name}", text, re.M | re.S)
    assert match, f"no macro {name} in the kit's LEF"
    return match.group(1)


def pin_rects(macro, pin):
    block = re.search(rf"PIN {pin}\n(.*?)END {pin}", macro, re.S).group(1)
    return [tuple(float(v) for v in m) for m in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", block)]


def test_sites_match_the_kit_technology_lef():
    print("reading the kit's sites")
    text = (HD / "techlef" / "sky130_fd_sc_hd__nom.tlef").read_text()
    sizes = dict(re.findall(r"SITE (\w+)\n.*?SIZE (\S+ BY \S+) ;", text, re.S))
    assert sizes[tpl.SITE] == f"{tpl.SITE_WIDTH:.2f} BY {tpl.ROW_HEIGHT:.2f}"
    assert sizes[tpl.DOUBLE_SITE] == f"{tpl.SITE_WIDTH:.2f} BY {tpl.DOUBLE_HEIGHT:.2f}"


def test_rails_and_nwell_match_the_kit_inverter():
    print("reading the kit's inv_1 abstract")
    macro = kit_lef_macro("sky130_fd_sc_hd__inv_1")
    (vgnd,) = pin_rects(macro, "VGND")
    (vpwr,) = pin_rects(macro, "VPWR")
    (nwell,) = pin_rects(macro, "VPB")
    assert vgnd[1] == pytest.approx(-tpl.RAIL_WIDTH / 2) and vgnd[3] == pytest.approx(tpl.RAIL_WIDTH / 2)
    assert vpwr[1] == pytest.approx(tpl.ROW_HEIGHT - tpl.RAIL_WIDTH / 2)
    assert vpwr[3] == pytest.approx(tpl.ROW_HEIGHT + tpl.RAIL_WIDTH / 2)
    assert nwell[1] == pytest.approx(tpl.NWELL_BOTTOM) and nwell[3] == pytest.approx(tpl.NWELL_TOP)
    assert nwell[0] == pytest.approx(-tpl.NWELL_OVERHANG)


def test_rule_values_come_from_pdkmaster():
    print("reading rule values from PDKMaster")
    rules = tpl.rules()
    assert rules.li_space == pytest.approx(0.17)
    assert rules.licon_size == pytest.approx(0.17)
    assert rules.poly_space == pytest.approx(0.21)
    assert rules.gate_min_w == pytest.approx(tpl.UNIT_W)
    assert rules.layers["li"] == (67, 20) and rules.layers["lvtn"] == (125, 44)
