# Generator invariants
import math

import pytest

from rugged_swing import lef
from rugged_swing import template as tpl
from rugged_swing.layout.draw import Canvas, track_sites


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
        for net, (layer, polygons) in signals.items():
            assert layer == "li", (name, net)
            boxes = [p.bounding_box() for p in polygons]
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
