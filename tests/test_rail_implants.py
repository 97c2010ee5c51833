# Threshold implants at shared rail corners
import dataclasses
import math
import os
import pathlib

import gdstk
import numpy
import pytest

from rugged_swing import rail_implants
from rugged_swing import template as tpl
from rugged_swing.rail_implants import Cell, Placement, check_shapes, corner_faults, place

KIT_GDS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / rail_implants.KIT_GDS
KIT_INV = "sky130_fd_sc_hd__inv_1"
KIT_FILL = "sky130_fd_sc_hd__fill_1"
needs_kit = pytest.mark.skipif(not KIT_GDS.is_file(), reason="kit GDS not found under $PDK_ROOT")

# lvtn of a single-height rulv cell 1.38 um wide, as the generator draws it
LVTN_BODY = numpy.array([(0.0, 0.19), (1.38, 0.19), (1.38, 0.87), (1.22, 0.87), (1.12, 0.97),
                         (0.26, 0.97), (0.16, 0.87), (0.0, 0.87)])


def box(x0, y0, x1, y1):
    return numpy.array([(x0, y0), (x1, y0), (x1, y1), (x0, y1)])


def report(label, faults):
    print(f"{label}: {'; '.join(map(str, faults)) or 'clean'}")
    return {fault.rule for fault in faults}


@pytest.fixture(scope="module")
def kit_cells():
    assert KIT_GDS.is_file(), f"the kit's GDS {KIT_GDS} is missing, so no kit neighbour can be placed"
    print(f"reading {len(rail_implants.KIT_NEIGHBOURS)} kit cells from {KIT_GDS}")
    return rail_implants.read_cells(KIT_GDS, rail_implants.KIT_NEIGHBOURS, tpl.rules().layers, kit=True)


# limits

@pytest.mark.parametrize("layer, rule", [("lvtn", "lvtn.1a"), ("hvtp", "hvtp.1")])
def test_width_fails_just_below_the_limit_and_passes_at_it(layer, rule):
    for width, expected in ((0.375, {rule}), (0.38, set())):
        shapes = {"lvtn": [], "hvtp": [], layer: [box(0, 0, width, 2.0)]}
        assert report(f"{layer} {width} um wide", check_shapes(**shapes)) == expected


@pytest.mark.parametrize("layer, rule", [("lvtn", "lvtn.2"), ("hvtp", "hvtp.2")])
def test_spacing_fails_just_below_the_limit_and_passes_at_it(layer, rule):
    for gap, expected in ((0.375, {rule}), (0.38, set())):
        # side by side, then corner to corner along the diagonal
        step = gap / math.sqrt(2)
        for label, second in (("beside", box(1 + gap, 0, 2 + gap, 1)), ("diagonal", box(1 + step, 1 + step, 2, 2))):
            shapes = {"lvtn": [], "hvtp": [], layer: [box(0, 0, 1, 1), second]}
            assert report(f"{layer} {gap} um apart {label}", check_shapes(**shapes)) == expected


def test_notch_fails_just_below_the_limit_and_passes_at_it():
    for gap, expected in ((0.375, {"lvtn.2"}), (0.38, set())):
        left, right = 1 - gap / 2, 1 + gap / 2
        notched = numpy.array([(0, 0), (2, 0), (2, 2), (right, 2), (right, 1), (left, 1), (left, 2), (0, 2)])
        assert report(f"notch {gap} um wide", check_shapes([notched], [])) == expected


def test_lvtn_to_hvtp_fails_just_below_the_limit_and_passes_at_it():
    for gap, expected in ((0.375, {"lvtn.9"}), (0.38, set())):
        assert report(f"lvtn {gap} um below hvtp", check_shapes([box(0, 0, 1, 1)], [box(0, 1 + gap, 1, 2)])) == expected
    assert report("lvtn over hvtp", check_shapes([box(0, 0, 1, 1)], [box(0, 0.9, 1, 2)])) == {"lvtn.9"}


@pytest.mark.parametrize("layer, width_rule, space_rule", [("lvtn", "lvtn.1a", "lvtn.2"), ("hvtp", "hvtp.1", "hvtp.2")])
def test_rectangles_touching_at_a_corner_fail(layer, width_rule, space_rule):
    # the kit's deck reports the touch as a spacing and as a width
    shapes = {"lvtn": [], "hvtp": [], layer: [box(0, 0, 1, 1), box(1, 1, 2, 2)]}
    faults = check_shapes(**shapes)
    assert report(f"{layer} touching at a corner", faults) == {width_rule, space_rule}
    assert all(abs(fault.x - 1) < 0.01 and abs(fault.y - 1) < 0.01 for fault in faults)

    # overlapping by 1 nm, they pinch to a neck
    shapes[layer] = [box(0, 0, 1.001, 1.001), box(1, 1, 2, 2)]
    assert report(f"{layer} overlapping at a corner", check_shapes(**shapes)) == {width_rule}


def test_corners_of_clean_shapes_raise_no_fault():
    # an opening alone leaves residue at every corner, so these guard the corner allowance
    shapes = {
        "the generator's lvtn": [LVTN_BODY],
        "an L": [numpy.array([(0, 0), (2, 0), (2, 1), (1, 1), (1, 2), (0, 2)])],
        "a 0.1 um chamfer": [numpy.array([(0, 0), (2, 0), (2, 0.9), (1.9, 1), (0, 1)])],
        "a 0.38 um square": [box(0, 0, 0.38, 0.38)],
        "a 0.4 um hole": gdstk.boolean(gdstk.rectangle((0, 0), (2, 2)), gdstk.rectangle((0.8, 0.8), (1.2, 1.2)), "not"),
    }
    for label, lvtn in shapes.items():
        assert report(label, check_shapes(lvtn, [])) == set()


# rail rules of one cell

def test_rail_rules_of_one_cell():
    strip = box(0, 2.34, 1.38, 2.72)
    cases = [
        ("clean", Cell("probe", (0, 0, 1.38, 2.72), (LVTN_BODY,), (strip,)), set()),
        ("lvtn 0.185 um off VGND", Cell("probe", (0, 0, 1.38, 2.72), (box(0, 0.185, 1.38, 0.87),), (strip,)), {"lvtn rail gap"}),
        ("lvtn up to VPWR", Cell("probe", (0, 0, 1.38, 2.72), (box(0, 0.19, 1.38, 2.72),), (strip,)), {"lvtn rail gap"}),
        ("strip short of the side", Cell("probe", (0, 0, 1.38, 2.72), (LVTN_BODY,), (box(0, 2.34, 1.0, 2.72),)), {"hvtp strip"}),
        ("double height, lvtn 0.1 um off the top", Cell("probe", (0, 0, 1.38, 5.44), (box(0, 0.19, 1.38, 5.34),), ()), {"lvtn rail gap"}),
    ]
    for label, cell, expected in cases:
        assert report(label, rail_implants.rail_faults(cell)) == expected


# command line

def write_gds(path, name, lvtn=True, hvtp=True, kit=False):
    layers = tpl.rules().layers
    cell = gdstk.Cell(name)
    width = 0.46 if kit else 1.38

    def add(layer, points):
        number, datatype = layers[layer]
        cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))

    # draw the outline and the implants that were asked for
    add("areaid_sc" if kit else "prBoundary", box(0, 0, width, 2.72))
    if lvtn:
        add("lvtn", LVTN_BODY)
    if hvtp:
        add("hvtp", box(0, 1.25, width, 2.72) if kit or hvtp == "band" else box(0, 2.34, width, 2.72))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


@pytest.fixture
def folder(tmp_path):
    write_gds(tmp_path / "kit.gds", "kit_fill", lvtn=False, kit=True)
    write_gds(tmp_path / "rulv_good.gds", "rulv_good")
    return tmp_path


def run(folder, *arguments):
    return rail_implants.main(["--gds", str(folder), "--kit-gds", str(folder / "kit.gds"), "--kit", "kit_fill", *arguments])


def test_command_passes_a_clean_cell(folder, capsys):
    assert run(folder, "rulv_good") == 0
    output = capsys.readouterr().out
    print(output)
    # two cells in two flips in each quadrant, less the kit-only arrangements, at both rails
    assert f"rulv_good: {2 * (4 ** 4 - 2 ** 4)} placements, rail rules met" in output


def test_hvt_cell_without_lvtn_passes_and_a_strip_alone_fails(folder, capsys):
    # hvtp from the kit's band height marks a cell of hvt pull-ups, which needs no lvtn; a band that
    # stops 0.005 um short of the strip's bottom edge still counts, one at the strip's bottom does not
    write_gds(folder / "rulv_hvt.gds", "rulv_hvt", lvtn=False, hvtp="band")
    assert run(folder, "rulv_hvt") == 0
    for bottom, passes in ((2.335, True), (2.34, False)):
        cell = rail_implants.Cell("rulv_probe", (0, 0, 1.38, 2.72), (), (box(0, bottom, 1.38, 2.72),))
        print(f"hvtp from y = {bottom} um: {rail_implants.required_layers(cell)}")
        assert (rail_implants.required_layers(cell) == []) == passes


@pytest.mark.parametrize("setup, expected", [
    ("missing", "GDS not found"),
    ("no lvtn", "rulv_bare has no lvtn"),
    ("renamed", "holds no cell rulv_renamed"),
    ("no kit", "kit GDS not found"),
])
def test_command_fails_cleanly(folder, capsys, setup, expected):
    if setup == "no lvtn":
        write_gds(folder / "rulv_bare.gds", "rulv_bare", lvtn=False)
        arguments = ["rulv_bare"]
    elif setup == "renamed":
        write_gds(folder / "rulv_renamed.gds", "rulv_other")
        arguments = ["rulv_renamed"]
    elif setup == "no kit":
        (folder / "kit.gds").unlink()
        arguments = ["rulv_good"]
    else:
        arguments = ["rulv_absent"]
    assert run(folder, *arguments) == 1
    output = capsys.readouterr().out
    print(output)
    assert expected in output and "Traceback" not in output


# generated cells and the kit's

@needs_kit
def test_generated_cells_pass_beside_the_kit_cells(drawn, kit_cells):
    layers = tpl.rules().layers
    rulv = [rail_implants.cell_from_gds(canvas.cell, layers) for canvas in drawn.values()]
    result = rail_implants.check(rulv, kit_cells, log=print)
    for name, count in result.counts.items():
        print(f"{name}: {count} placements, {len(result.cell_faults[name])} rail faults")
        assert count > 0
    for finding in result.findings:
        print(finding.placement, *map(str, finding.faults), sep="\n  ")
    assert result.clean


@needs_kit
def test_trial_block_lvtn_fault_is_found(kit_cells):
    kit = {cell.name: cell for cell in kit_cells}
    # lvtn from the VGND edge up across the whole width, as the trial block's cells drew it
    old = Cell("rulv_old", (0, 0, 1.38, 2.72), (box(0, 0, 1.38, 0.87),), (box(0, 2.34, 1.38, 2.72),))
    members = (place(old, "UL", 0.0, False), place(kit[KIT_INV], "UR", 0.0, False),
               place(kit[KIT_INV], "LL", 0.0, False), place(old, "LR", 0.0, False))
    placement = Placement("VGND", members)
    faults = corner_faults(placement)
    assert report(str(placement), faults) & {"lvtn.1a", "lvtn.2"}
    assert any(max(abs(fault.x), abs(fault.y)) < 0.01 for fault in faults)

    # the enumeration finds it too
    result = rail_implants.check([old], kit_cells)
    print(f"{len(result.findings)} placements of rulv_old with faults")
    assert any(finding.placement.rail == "VGND" and {fault.rule for fault in finding.faults} & {"lvtn.1a", "lvtn.2"}
               for finding in result.findings)


@needs_kit
def test_trial_block_hvtp_fault_is_found(drawn, kit_cells):
    kit = {cell.name: cell for cell in kit_cells}
    inverter = rail_implants.cell_from_gds(drawn["rulv_inv_1"].cell, tpl.rules().layers)
    top = inverter.box[3]
    for cell, expected in ((dataclasses.replace(inverter, hvtp=()), True), (inverter, False)):
        # a kit cell and a fill cell diagonal across VPWR, the cell under test beside each
        members = (place(cell, "UL", top, False), place(kit[KIT_FILL], "UR", top, False),
                   place(kit[KIT_INV], "LL", top, False), place(cell, "LR", top, False))
        placement = Placement("VPWR", members)
        found = report(f"{placement}{'' if cell.hvtp else ' without the strip'}", corner_faults(placement))
        assert bool(found & {"hvtp.1", "hvtp.2"}) == expected
