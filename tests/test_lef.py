# LEF writer
import os
import pathlib
import re

import gdstk
import pytest

from rugged_swing import lef
from rugged_swing.layout import cells


def gds_of(canvas, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell.copy(canvas.name))
    path = folder / f"{canvas.name}.gds"
    library.write_gds(str(path))
    return path


def test_lef_of_inverter_has_its_pins_and_site(drawn, tmp_path):
    print("writing the LEF of rulv_inv_1")
    text = lef.write_lef(lef.read_cell(gds_of(drawn["rulv_inv_1"], tmp_path), "rulv_inv_1"))
    for pin in ("A", "Y", "VGND", "VPWR", "VPB", "VNB"):
        assert f"  PIN {pin}\n" in text
    assert "SIZE 1.380 BY 2.720 ;" in text and "SITE unithd ;" in text
    assert "RECT 0.000 -0.240 1.380 0.240 ;" in text


def test_output_pin_takes_its_whole_net(drawn, tmp_path):
    print("writing the LEF of rulv_buf_2")
    pins, _, _ = lef.abstract(lef.read_cell(gds_of(drawn["rulv_buf_2"], tmp_path), "rulv_buf_2"))
    assert list(pins["X"]) == ["li"] and len(pins["X"]["li"]) > 1


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such GDS file"):
        lef.read_cell(tmp_path / "absent.gds", "rulv_inv_1")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "rulv_inv_1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 10)
    with pytest.raises(lef.LefError, match="not a readable GDS file|no cell"):
        lef.read_cell(path, "rulv_inv_1")


def test_gds_without_the_cell_fails(drawn, tmp_path):
    path = gds_of(drawn["rulv_buf_2"], tmp_path)
    with pytest.raises(lef.LefError, match="no cell rulv_inv_1"):
        lef.read_cell(path, "rulv_inv_1")


def test_label_off_its_metal_fails(drawn, tmp_path):
    canvas = drawn["rulv_inv_1"]
    cell = canvas.cell.copy("rulv_inv_1")
    number, texttype = canvas.layer("li_label")
    cell.add(gdstk.Label("A", (1.30, 1.90), layer=number, texttype=texttype))
    with pytest.raises(lef.LefError, match="on no shape"):
        lef.abstract(cell)


def test_main_reports_a_missing_gds(tmp_path, capsys):
    assert lef.main(["rulv_inv_1", "--gds", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no such GDS file" in capsys.readouterr().err


def test_inner_label_is_no_pin_but_must_sit_on_li(drawn):
    canvas = drawn["rulv_stinv_1"]
    pins, obstructions, _ = lef.abstract(canvas.cell)
    print(f"pins of rulv_stinv_1: {sorted(pins)}")
    assert "X" not in pins and "li" in obstructions
    cell = canvas.cell.copy("rulv_stinv_1")
    number, texttype = canvas.layer("li_label")
    cell.add(gdstk.Label("X", (0.05, 4.4), layer=number, texttype=texttype))
    with pytest.raises(lef.LefError, match="on no shape"):
        lef.abstract(cell)


# antenna areas

HD = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"

# one nfet of W = 0.42 um, L = 0.15 um drawn by hand: gate at x = 0.40 to 0.55 across diffusion
# from x = 0 to 1.00, a poly contact above it and a drain contact at x = 0.70 to 0.87
DEVICE_GATE = 0.15 * 0.42
DEVICE_DRAIN = (1.00 - 0.55) * 0.42


def device_cell(labels, input_overlap=0.08, output_overlap=0.08):
    """A one-device cell; labels maps a pin name to the contact ("gate" or "drain") whose li it sits on."""
    layers = lef.tpl.rules().layers
    cell = gdstk.Cell("device")

    def rect(layer, x0, y0, x1, y1):
        number, datatype = layers[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    # draw the device and its two contacts
    rect("difftap", 0.00, 0.00, 1.00, 0.42)
    rect("poly", 0.40, -0.13, 0.55, 0.80)
    rect("poly", 0.34, 0.80, 0.61, 1.13)
    rect("licon", 0.39, 0.88, 0.56, 1.05)
    rect("licon", 0.70, 0.125, 0.87, 0.295)

    # draw li over each contact, overlapping it by the given amount
    wires = {"gate": ((0.39, 1.05 - input_overlap, 0.56, 1.40), (0.475, 1.30)),
             "drain": ((0.87 - output_overlap, 0.05, 1.20, 0.37), (1.10, 0.21))}
    for name, contact in labels.items():
        (x0, y0, x1, y1), origin = wires[contact]
        rect("li", x0, y0, x1, y1)
        rect("li.pin", x0, y0, x1, y1)
        number, texttype = layers["li_label"]
        cell.add(gdstk.Label(name, origin, layer=number, texttype=texttype))
    return cell


def test_single_device_areas_match_its_drawn_sizes():
    print("antenna areas of a hand-drawn nfet")
    areas = lef.antenna_areas(device_cell({"A": "gate", "Y": "drain"}), ["A", "Y"])
    print(f"areas: {areas}")
    assert areas["A"] == {"ANTENNAGATEAREA": pytest.approx(DEVICE_GATE)}
    assert areas["Y"] == {"ANTENNADIFFAREA": pytest.approx(DEVICE_DRAIN)}


def test_input_without_a_gate_fails():
    print("input A on the drain contact")
    with pytest.raises(lef.LefError, match="input A reaches no gate"):
        lef.antenna_areas(device_cell({"A": "drain"}), ["A"])


def test_output_without_diffusion_fails():
    print("output Y on the poly contact")
    with pytest.raises(lef.LefError, match="output Y reaches no diffusion"):
        lef.antenna_areas(device_cell({"Y": "gate"}), ["Y"])


@pytest.mark.parametrize("overlap, joined", [(0.0, False), (0.001, True)])
def test_li_joins_a_contact_only_by_overlap(overlap, joined):
    print(f"li over the contacts by {overlap} um")
    cell = device_cell({"A": "gate", "Y": "drain"}, input_overlap=overlap, output_overlap=overlap)
    if not joined:
        # check each pin alone, because the first failure would hide the second
        with pytest.raises(lef.LefError, match="input A reaches no gate"):
            lef.antenna_areas(cell, ["A"])
        with pytest.raises(lef.LefError, match="output Y reaches no diffusion"):
            lef.antenna_areas(cell, ["Y"])
        return
    areas = lef.antenna_areas(cell, ["A", "Y"])
    assert areas["A"]["ANTENNAGATEAREA"] == pytest.approx(DEVICE_GATE)
    assert areas["Y"]["ANTENNADIFFAREA"] == pytest.approx(DEVICE_DRAIN)


def test_inverter_antenna_lines_from_its_device_sizes(drawn, tmp_path):
    print("antenna areas of rulv_inv_1")
    r = lef.tpl.rules()
    text = lef.write_lef(lef.read_cell(gds_of(drawn["rulv_inv_1"], tmp_path), "rulv_inv_1"))

    # A drives one nfet and one pfet of 0.42 x 0.15 um: 2 x 0.42 x 0.15 = 0.126 um^2
    gate = 2 * lef.tpl.UNIT_W * lef.tpl.UNIT_L

    # Y is the drain strip right of the gate on both diffusions, from the gate edge to the diffusion
    # edge: licon-gate space + licon + licon enclosure = 0.055 + 0.17 + 0.04 = 0.265 um, times the
    # two diffusion heights (0.42 um each): 0.265 x 0.84 = 0.2226 um^2
    strip = r.licon_gate_space + r.licon_size + r.licon_diff_enclosure[0]
    diff = strip * ((cells.N_DIFF[1] - cells.N_DIFF[0]) + (cells.P_DIFF[1] - cells.P_DIFF[0]))
    print(f"expected A {gate:.6f}, Y {diff:.6f} um^2")

    assert f"  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA {gate:.6f} ;\n    PORT\n" in text
    assert f"  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA {diff:.6f} ;\n    PORT\n" in text
    assert "ANTENNA" not in text.split("  PIN VGND")[1].split("  PIN Y")[0]


def unit_figures():
    """Gate area of one unit finger, and the area of a drain between two gates on both diffusions."""
    r = lef.tpl.rules()
    height = (cells.N_DIFF[1] - cells.N_DIFF[0]) + (cells.P_DIFF[1] - cells.P_DIFF[0])
    return lef.tpl.UNIT_W * lef.tpl.UNIT_L, (2 * r.licon_gate_space + r.licon_size) * height


def check_areas(cell, expected):
    areas = lef.antenna_areas(cell, sorted(expected))
    print(f"{cell.name}: {areas}")
    for pin, keywords in expected.items():
        assert areas[pin] == {key: pytest.approx(value) for key, value in keywords.items()}, f"{cell.name} {pin}"


def test_buffer_areas_from_its_device_counts(drawn):
    unit_gate, inner_drain = unit_figures()
    # A drives one nfet and one pfet; X is the drain column between the second and third gates
    check_areas(drawn["rulv_buf_2"].cell, {"A": {"ANTENNAGATEAREA": 2 * unit_gate},
                                           "X": {"ANTENNADIFFAREA": inner_drain}})


def test_drive_areas_from_their_device_counts(drawn):
    unit_gate, inner_drain = unit_figures()
    # rulv_inv_4: A drives four fingers a side; Y holds two drain columns between gates
    check_areas(drawn["rulv_inv_4"].cell, {"A": {"ANTENNAGATEAREA": 8 * unit_gate},
                                           "Y": {"ANTENNADIFFAREA": 2 * inner_drain}})
    # rulv_buf_8: A drives three fingers a side; X holds four drain columns between output gates
    check_areas(drawn["rulv_buf_8"].cell, {"A": {"ANTENNAGATEAREA": 6 * unit_gate},
                                           "X": {"ANTENNADIFFAREA": 4 * inner_drain}})


def test_hvt_inverter_areas_from_its_device_counts(drawn):
    unit_gate, _ = unit_figures()
    r = lef.tpl.rules()
    column = 2 * r.licon_gate_space + r.licon_size
    end = r.licon_diff_enclosure[0] + r.licon_size + r.licon_gate_space
    # A drives one nfet and six pfet fingers; Y holds three P drain columns between gates and the N drain
    # at the end of its one-finger strip
    diff = column * 3 * (cells.P_DIFF[1] - cells.P_DIFF[0]) + end * (cells.N_DIFF[1] - cells.N_DIFF[0])
    check_areas(drawn["rulv_invhvt_1"].cell, {"A": {"ANTENNAGATEAREA": 7 * unit_gate},
                                              "Y": {"ANTENNADIFFAREA": diff}})


def test_schmitt_areas_follow_poly_and_met1(drawn):
    unit_gate, inner_drain = unit_figures()
    # A drives ten fingers in each body; Y holds the drains of MN1 and MP1, which reach its pin only
    # through poly and met1, and the gates of the four feedback fingers in each body
    check_areas(drawn["rulv_stinv_1"].cell, {"A": {"ANTENNAGATEAREA": 20 * unit_gate},
                                             "Y": {"ANTENNAGATEAREA": 8 * unit_gate,
                                                   "ANTENNADIFFAREA": inner_drain}})


def test_kit_inverter_areas_match_the_kit_lef():
    print("antenna areas of the kit's inv_1 from its GDS")
    name = "sky130_fd_sc_hd__inv_1"
    areas = lef.antenna_areas(lef.read_cell(HD / "gds" / "sky130_fd_sc_hd.gds", name), ["A", "Y"])
    macro = re.search(rf"^MACRO {name}\n(.*?)^END {name}", (HD / "lef" / "sky130_fd_sc_hd.lef").read_text(),
                      re.M | re.S).group(1)
    kit = {pin: dict((key, float(value)) for key, value in re.findall(r"(ANTENNA\w+AREA) (\S+) ;", block))
           for pin, block in re.findall(r"PIN (\w+)\n(.*?)END \1", macro, re.S) if pin in ("A", "Y")}
    print(f"ours {areas}, kit {kit}")
    assert kit == {"A": {"ANTENNAGATEAREA": 0.2475}, "Y": {"ANTENNADIFFAREA": 0.429}}
    assert areas == kit


def test_main_fails_on_an_input_without_its_contact(drawn, tmp_path, capsys):
    print("rulv_inv_1 without the licon under pin A")
    canvas = drawn["rulv_inv_1"]
    cell = canvas.cell.copy("rulv_inv_1")

    # remove the licon under the li pin that carries label A
    pin_shapes = lef.shapes_on(cell, "li.pin")
    (a_label,) = [label for label in lef.labels_on(cell, "li_label") if label.text == "A"]
    (a_pin,) = [shape for shape in pin_shapes if shape.contain(a_label.origin)]
    number, datatype = canvas.layer("licon")
    contacts = [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype) and lef._overlap(p, a_pin)]
    assert len(contacts) == 1
    cell.remove(*contacts)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(tmp_path / "rulv_inv_1.gds"))
    assert lef.main(["rulv_inv_1", "--gds", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "input A reaches no gate" in capsys.readouterr().err
    assert not (tmp_path / "out" / "rulv_inv_1.lef").exists()


# pin access


def test_schmitt_output_takes_its_met1_strap(drawn):
    print("Y of rulv_stinv_1 with the met1 of its feedback strap")
    pins, obstructions, _ = lef.abstract(drawn["rulv_stinv_1"].cell)
    assert set(pins["Y"]) == {"li", "m1"}
    for strap in pins["Y"]["m1"]:
        assert not any(strap is other for other in obstructions["m1"])
    assert list(pins["A"]) == ["li"]


@pytest.mark.parametrize("name", ["rulv_inv_1", "rulv_buf_2", "rulv_stinv_1", "rulv_clkbuf_8", "rulv_inv_4",
                                  "rulv_buf_8", "rulv_invhvt_1"])
def test_every_signal_pin_has_an_access_point(drawn, name):
    print(f"access points on the pins of {name}")
    pins, obstructions, _ = lef.abstract(drawn[name].cell)
    assert lef.unreachable_pins(pins, obstructions) == []


def test_schmitt_output_under_its_strap_is_unreachable(drawn):
    # the view as first written, with Y's met1 strap among the obstructions
    print("Y of rulv_stinv_1 with its met1 left as an obstruction")
    pins, obstructions, _ = lef.abstract(drawn["rulv_stinv_1"].cell)
    obstructions["m1"] = obstructions["m1"] + pins["Y"].pop("m1")
    assert lef.unreachable_pins(pins, obstructions) == ["Y"]


def square_pin(blocker_x):
    """A 0.17 um li1 pin at the origin, which takes one mcon, and a met1 blocker from blocker_x to the right."""
    pins = {"A": {"li": [gdstk.rectangle((0, 0), (0.17, 0.17))]}}
    return pins, {"m1": [gdstk.rectangle((blocker_x, -1), (blocker_x + 0.5, 1))]}


@pytest.mark.parametrize("blocker_x, unreachable", [(0.34, []), (0.335, ["A"])])
def test_access_at_the_met1_spacing(blocker_x, unreachable):
    # mcon at x = 0 to 0.17, its pad 0.03 wider on each side, then 0.14 of met1 spacing to the blocker
    print(f"a blocker at x = {blocker_x} um")
    assert lef.unreachable_pins(*square_pin(blocker_x)) == unreachable


def test_pin_too_narrow_for_an_mcon_is_unreachable():
    print("a 0.165 um li1 pin")
    pins = {"A": {"li": [gdstk.rectangle((0, 0), (0.165, 0.5))]}}
    assert lef.unreachable_pins(pins, {}) == ["A"]


def test_pin_without_shapes_is_unreachable():
    print("a pin with no li1")
    assert lef.unreachable_pins({"A": {}}, {}) == ["A"]


def test_write_fails_on_an_inverter_input_under_met1(drawn):
    print("rulv_inv_1 with a loose met1 plate over A")
    canvas = drawn["rulv_inv_1"]
    cell = canvas.cell.copy("rulv_inv_1")
    pins, _, _ = lef.abstract(cell)
    (x0, y0), (x1, y1) = pins["A"]["li"][0].bounding_box()
    number, datatype = canvas.layer("m1")
    cell.add(gdstk.rectangle((x0 - 0.2, y0 - 0.2), (x1 + 0.2, y1 + 0.2), layer=number, datatype=datatype))
    with pytest.raises(lef.LefError, match="no access point on pin A"):
        lef.write_lef(cell)


def test_pin_joined_to_a_rail_in_metal_fails(drawn):
    print("rulv_inv_1 with met1 and an mcon from A down to the VGND rail")
    canvas = drawn["rulv_inv_1"]
    cell = canvas.cell.copy("rulv_inv_1")
    pins, _, _ = lef.abstract(cell)
    (x0, y0), (x1, _) = pins["A"]["li"][0].bounding_box()
    number, datatype = canvas.layer("m1")
    cell.add(gdstk.rectangle((x0, 0.0), (x1, y0 + 0.17), layer=number, datatype=datatype))
    number, datatype = canvas.layer("mcon")
    cell.add(gdstk.rectangle((x0, y0), (x0 + 0.17, y0 + 0.17), layer=number, datatype=datatype))
    with pytest.raises(lef.LefError, match="pin A is joined in metal to VGND"):
        lef.abstract(cell)
