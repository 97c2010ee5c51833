# Generator invariants
import math
import pathlib

import gdstk
import pytest

from rugged_swing import lef
from rugged_swing import template as tpl
from rugged_swing.layout.draw import Canvas, track_sites

ROOT = pathlib.Path(__file__).resolve().parent.parent


def shapes(canvas, layer):
    number, datatype = canvas.layer(layer)
    return [p.bounding_box() for p in canvas.cell.polygons if (p.layer, p.datatype) == (number, datatype)]


def whole_sites(width):
    return abs(width / tpl.SITE_WIDTH - round(width / tpl.SITE_WIDTH)) < 1e-6


def test_whole_sites_rejects_a_width_just_off_the_grid():
    assert whole_sites(1.38)
    assert not whole_sites(1.385)


def test_width_is_whole_sites(drawn):
    for name, canvas in drawn.items():
        print(f"checking the width of {name}")
        assert whole_sites(canvas.width), name
        (boundary,) = shapes(canvas, "prBoundary")
        assert boundary[1][0] == pytest.approx(canvas.width)


def test_rails_are_centred_on_row_edges(drawn):
    for name, canvas in drawn.items():
        print(f"checking the rails of {name}")
        rails = sorted(shapes(canvas, "m1"), key=lambda box: box[0][1])
        rails = [box for box in rails if box[1][0] - box[0][0] == pytest.approx(canvas.width)]
        centres = [(box[0][1] + box[1][1]) / 2 for box in rails]
        edges = [0.0, tpl.ROW_HEIGHT] + [tpl.DOUBLE_HEIGHT] * (canvas.height == tpl.DOUBLE_HEIGHT)
        assert centres == pytest.approx(edges)
        for box in rails:
            assert box[1][1] - box[0][1] == pytest.approx(tpl.RAIL_WIDTH)
            assert box[0][0] == pytest.approx(0) and box[1][0] == pytest.approx(canvas.width)


def test_signal_pins_are_li1_with_an_mcon_site_on_a_track(drawn):
    for name, canvas in drawn.items():
        pins, _, _ = lef.abstract(canvas.cell)
        signals = {net: pin for net, pin in pins.items() if net not in ("VGND", "VPWR", "VPB", "VNB")}
        print(f"checking pins {sorted(signals)} of {name}")
        assert signals, name
        for net, layers in signals.items():
            # met1 joins a pin only through an mcon on its li1 (the Schmitt output's strap)
            assert "li" in layers and set(layers) <= {"li", "m1"}, (name, net)
            boxes = [p.bounding_box() for p in layers["li"]]
            sites = [site for (x0, y0), (x1, y1) in boxes for site in track_sites(x0, x1, y0, y1)]
            assert sites, f"{name} pin {net} holds no mcon site on a met1 track crossing"


def test_track_sites_needs_the_whole_square():
    # the square centred on (0.51, 1.19) spans 0.425 to 0.595 across
    assert track_sites(0.425, 0.595, 1.105, 1.275) == [(0.51, 1.19)]
    assert track_sites(0.43, 0.595, 1.105, 1.275) == []
    assert track_sites(0.425, 0.59, 1.105, 1.275) == []


def implant_keeps_off_sides(box, width, gap=tpl.IMPLANT_SIDE_GAP):
    (x0, _), (x1, _) = box
    left = math.isclose(x0, 0, abs_tol=1e-6) or x0 <= -1e-6 or x0 >= gap - 1e-6
    right = math.isclose(x1, width, abs_tol=1e-6) or x1 >= width + 1e-6 or x1 <= width - gap + 1e-6
    return left and right


def test_implant_rule_catches_a_stop_just_short_of_the_gap():
    assert implant_keeps_off_sides(((0.0, 0), (1.38, 1)), 1.38)
    assert implant_keeps_off_sides(((0.19, 0), (1.19, 1)), 1.38)
    assert not implant_keeps_off_sides(((0.185, 0), (1.38, 1)), 1.38)
    assert not implant_keeps_off_sides(((0.0, 0), (1.195, 1)), 1.38)


def test_threshold_implants_reach_the_side_or_keep_off_it(drawn):
    for name, canvas in drawn.items():
        print(f"checking lvtn and hvtp of {name}")
        for layer in ("lvtn", "hvtp"):
            for box in shapes(canvas, layer):
                assert implant_keeps_off_sides(box, canvas.width), (name, layer, box)


def test_lvt_gates_keep_off_the_sides(drawn):
    for name, canvas in drawn.items():
        print(f"checking lvt gates of {name}")
        lvtn = shapes(canvas, "lvtn")
        for (x0, y0), (x1, y1) in shapes(canvas, "poly"):
            under = any(lx0 <= x0 and x1 <= lx1 and ly0 < y1 and y0 < ly1 for (lx0, ly0), (lx1, ly1) in lvtn)
            if under:
                assert x0 >= tpl.LVT_GATE_SIDE_GAP - 1e-6 and canvas.width - x1 >= tpl.LVT_GATE_SIDE_GAP - 1e-6


def test_empty_rectangle_is_refused():
    canvas = Canvas("probe", 1)
    with pytest.raises(ValueError, match="empty li rectangle"):
        canvas.rect("li", 0.1, 0.1, 0.1, 0.3)


def test_schmitt_feedback_devices_sit_on_diffusion_of_their_own(drawn):
    canvas = drawn["rulv_stinv_1"]
    print("checking the diffusion islands of rulv_stinv_1")
    islands = shapes(canvas, "difftap")
    assert len(islands) == 4
    gates = [box for box in shapes(canvas, "poly") if box[1][1] - box[0][1] > tpl.ROW_HEIGHT]

    # a gate line crosses exactly one island in each body, and no island holds gates of both nets
    for (gx0, _), (gx1, _) in gates:
        crossed = [box for box in islands if box[0][0] < gx0 and gx1 < box[1][0]]
        assert len(crossed) == 2
    feedback = sorted(islands, key=lambda box: box[0][0])[-2:]
    main = sorted(islands, key=lambda box: box[0][0])[:2]
    assert all(box[1][0] < min(f[0][0] for f in feedback) for box in main)


def test_schmitt_inner_nets_are_labelled_but_not_pins(drawn):
    canvas = drawn["rulv_stinv_1"]
    labels = {label.text for label in canvas.cell.labels}
    pins, _, _ = lef.abstract(canvas.cell)
    print(f"labels {sorted(labels)}, pins {sorted(pins)}")
    assert {"X", "Z"} <= labels
    assert not {"X", "Z"} & set(pins)


def polygons(canvas, layer):
    number, datatype = canvas.layer(layer)
    return [p for p in canvas.cell.polygons if (p.layer, p.datatype) == (number, datatype)]


def rail_heights(canvas):
    return [0.0, tpl.ROW_HEIGHT] + [tpl.DOUBLE_HEIGHT] * (canvas.height == tpl.DOUBLE_HEIGHT)


def clear_of_rails(y0, y1, rails, gap=tpl.RAIL_IMPLANT_GAP):
    """True when the span y0..y1 keeps the gap from every rail edge."""
    return all(y1 <= rail - gap + 1e-6 or y0 >= rail + gap - 1e-6 for rail in rails)


def test_rail_rule_catches_a_span_just_inside_the_gap():
    rails = [0.0, 2.72]
    assert clear_of_rails(0.19, 0.97, rails)
    assert not clear_of_rails(0.185, 0.97, rails)
    assert clear_of_rails(1.5, 2.53, rails)
    assert not clear_of_rails(1.5, 2.535, rails)


def has_lvt_devices(name):
    """True when the cell's schematic holds a low-threshold device."""
    text = (ROOT / "cells" / name / f"{name}.spice").read_text()
    return "_lvt " in text


def test_lvtn_keeps_off_every_rail(drawn):
    for name, canvas in drawn.items():
        shapes_lvtn = polygons(canvas, "lvtn")
        print(f"checking {len(shapes_lvtn)} lvtn shapes of {name} against the rails")
        assert bool(shapes_lvtn) == has_lvt_devices(name), name
        for polygon in shapes_lvtn:
            (_, y0), (_, y1) = polygon.bounding_box()
            assert clear_of_rails(y0, y1, rail_heights(canvas)), (name, y0, y1)


def test_single_height_cells_carry_the_hvtp_strip(drawn):
    for name, canvas in drawn.items():
        if canvas.height != tpl.ROW_HEIGHT:
            continue
        print(f"checking the hvtp strip of {name}")
        strip = gdstk.rectangle((0, tpl.HVTP_STRIP[0]), (canvas.width, tpl.HVTP_STRIP[1]))
        missing = gdstk.boolean(strip, polygons(canvas, "hvtp"), "not")
        assert sum(part.area() for part in missing) < 1e-6, name


def pfet_gates(canvas):
    gates = gdstk.boolean(polygons(canvas, "poly"), polygons(canvas, "difftap"), "and")
    return [gate for gate in gates if gate.bounding_box()[0][1] > tpl.NWELL_BOTTOM]


def under_hvtp(canvas, gate):
    return not gdstk.boolean([gate], polygons(canvas, "hvtp"), "not")


def test_pfet_gates_keep_off_the_hvtp_strip(drawn):
    for name, canvas in drawn.items():
        if canvas.height != tpl.ROW_HEIGHT:
            continue
        pfet = [gate for gate in pfet_gates(canvas) if not under_hvtp(canvas, gate)]
        print(f"checking {len(pfet)} pfet_01v8 gates of {name} against the hvtp strip")
        assert pfet or name == "rulv_invhvt_1", name
        for gate in pfet:
            assert gate.bounding_box()[1][1] <= tpl.HVTP_STRIP[0] - tpl.HVTP_PFET_GATE_SPACE + 1e-6, name


def test_hvt_inverter_has_hvtp_around_every_pfet_gate_and_no_lvtn(drawn):
    canvas = drawn["rulv_invhvt_1"]
    gates = pfet_gates(canvas)
    print(f"checking {len(gates)} pfet gates of rulv_invhvt_1 for hvtp {tpl.HVTP_PFET_GATE_SPACE} um around them")
    assert len(gates) == 6
    grown = gdstk.offset(gates, tpl.HVTP_PFET_GATE_SPACE - 0.002)
    assert not gdstk.boolean(grown, polygons(canvas, "hvtp"), "not")
    assert not polygons(canvas, "lvtn")


def test_hvtp_gate_check_catches_a_band_just_short():
    # a band that stops 0.175 um below a gate leaves part of the grown gate uncovered
    gate = [gdstk.rectangle((1.0, 1.74), (1.15, 2.16))]
    grown = gdstk.offset(gate, tpl.HVTP_PFET_GATE_SPACE - 0.002)
    assert not gdstk.boolean(grown, [gdstk.rectangle((0, 1.56), (3.0, 2.72))], "not")
    assert gdstk.boolean(grown, [gdstk.rectangle((0, 1.565), (3.0, 2.72))], "not")


def test_lvtn_keeps_lvtn9_from_a_kit_neighbours_hvtp(drawn):
    for name, canvas in drawn.items():
        # the kit's hvtp band beside each side, and mirrored in the upper row of a double cell
        bands = []
        for x0, x1 in ((-1.0, 0.0), (canvas.width, canvas.width + 1.0)):
            bands.append(gdstk.rectangle((x0, tpl.KIT_HVTP_BOTTOM), (x1, tpl.ROW_HEIGHT)))
            if canvas.height == tpl.DOUBLE_HEIGHT:
                bands.append(gdstk.rectangle((x0, tpl.ROW_HEIGHT), (x1, tpl.DOUBLE_HEIGHT - tpl.KIT_HVTP_BOTTOM)))
        grown = gdstk.offset(bands, tpl.IMPLANT_SPACE - 0.002, join="round", tolerance=1e-4)
        print(f"checking the lvtn of {name} against a kit neighbour's hvtp")
        assert not gdstk.boolean(grown, polygons(canvas, "lvtn"), "and"), name


def test_kit_neighbour_check_catches_lvtn_at_the_old_height():
    # lvtn reaching a side up to 0.88 um sits 0.37 um below the kit's band
    lvtn = [gdstk.rectangle((0, 0.19), (1.38, 0.88))]
    band = gdstk.offset([gdstk.rectangle((-1.0, tpl.KIT_HVTP_BOTTOM), (0, tpl.ROW_HEIGHT))],
                        tpl.IMPLANT_SPACE - 0.002, join="round", tolerance=1e-4)
    assert gdstk.boolean(band, lvtn, "and")
    assert not gdstk.boolean(band, [gdstk.rectangle((0, 0.19), (1.38, 0.87))], "and")


def test_every_function_pin_is_a_pin_of_the_abstract(drawn):
    from rugged_swing.library import FUNCTIONS

    for name, canvas in drawn.items():
        pins, _, _ = lef.abstract(canvas.cell)
        function = FUNCTIONS[name]
        expected = set(function.inputs) | {function.output}
        signals = {net for net in pins if net not in ("VGND", "VPWR", "VPB", "VNB")}
        print(f"{name}: pins {sorted(signals)}, function pins {sorted(expected)}")
        assert signals == expected, name
