# LEF writer
import gdstk
import pytest

from rugged_swing import lef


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
    layer, shapes = pins["X"]
    assert layer == "li" and len(shapes) > 1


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
