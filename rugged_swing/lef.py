# LEF abstracts from cell GDS
import argparse
import pathlib
import sys

import gdstk

from . import template as tpl

LEF_LAYERS = {"li": "li1", "m1": "met1", "nwm": "nwell", "pwell_pin": "pwell"}
SIGNAL_DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT", "X": "OUTPUT"}
SUPPLIES = {
    "VGND": ("INOUT", "GROUND", "m1"),
    "VPWR": ("INOUT", "POWER", "m1"),
    "VPB": ("INOUT", "POWER", "nwm"),
    "VNB": ("INOUT", "GROUND", "pwell_pin"),
}


class LefError(Exception):
    pass


def _key(layer):
    return tuple(tpl.rules().layers[layer])


def read_cell(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain RuntimeError on a damaged stream
        raise LefError(f"{path}: not a readable GDS file ({error})") from error
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LefError(f"{path}: no cell {name} (found {', '.join(sorted(cells)) or 'none'})")
    return cells[name]


def shapes_on(cell, layer):
    number, datatype = _key(layer)
    return [p for p in cell.get_polygons() if (p.layer, p.datatype) == (number, datatype)]


def labels_on(cell, layer):
    number, texttype = _key(layer)
    return [label for label in cell.get_labels() if (label.layer, label.texttype) == (number, texttype)]


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def is_rectangle(polygon):
    points = polygon.points
    if len(points) != 4:
        return False
    xs = sorted({round(x, 4) for x, _ in points})
    ys = sorted({round(y, 4) for _, y in points})
    return len(xs) == 2 and len(ys) == 2


def geometry_line(polygon):
    if is_rectangle(polygon):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        return f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"
    coordinates = " ".join(f"{x:.3f} {y:.3f}" for x, y in polygon.points)
    return f"POLYGON {coordinates} ;"


def net_shapes(drawn, region):
    """The drawn shapes that lie inside one merged region."""
    inside = []
    for polygon in drawn:
        # overlap by area, because a point test fails on edges that lie on the region's own boundary
        common = sum(part.area() for part in gdstk.boolean(polygon, region, "and"))
        if common > 0.5 * polygon.area():
            inside.append(polygon)
    return inside


def region_at(regions, point, what):
    found = [region for region in regions if region.contain(point)]
    if not found:
        raise LefError(f"{what}: label at {point} is on no shape of its layer")
    return found[0]


def abstract(cell):
    """Pins and obstructions of a cell: {pin: (layer, [polygons])}, obstructions by layer, size."""
    boundary = shapes_on(cell, "prBoundary")
    if len(boundary) != 1:
        raise LefError(f"{cell.name}: expected one prBoundary shape, found {len(boundary)}")
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise LefError(f"{cell.name}: prBoundary does not start at the origin")
    pins = {}
    used = {"li": [], "m1": []}

    # signal pins on li1
    li_drawn = shapes_on(cell, "li")
    li_regions = merged(li_drawn)
    # a label off the pin layer names an inner net (X and Z of a Schmitt core), not a pin
    li_pins = shapes_on(cell, "li.pin")
    for label in labels_on(cell, "li_label"):
        region = region_at(li_regions, label.origin, f"{cell.name} pin {label.text}")
        if not any(pin.contain(label.origin) for pin in li_pins):
            continue
        shapes = net_shapes(li_drawn, region)
        pins.setdefault(label.text, ("li", []))[1].extend(shapes)
        used["li"].extend(shapes)

    # supply rails on met1
    m1_drawn = shapes_on(cell, "m1")
    m1_regions = merged(m1_drawn)
    for label in labels_on(cell, "m1_label"):
        region = region_at(m1_regions, label.origin, f"{cell.name} pin {label.text}")
        shapes = net_shapes(m1_drawn, region)
        pins.setdefault(label.text, ("m1", []))[1].extend(shapes)
        used["m1"].extend(shapes)

    # body pins
    for layer, label_layer in (("nwm", "nwell_label"), ("pwell_pin", "pwell_label")):
        drawn = shapes_on(cell, layer)
        regions = merged(drawn)
        for label in labels_on(cell, label_layer):
            region = region_at(regions, label.origin, f"{cell.name} pin {label.text}")
            pins.setdefault(label.text, (layer, []))[1].extend(net_shapes(drawn, region))

    obstructions = {}
    for layer, drawn in (("li", li_drawn), ("m1", m1_drawn)):
        rest = [p for p in drawn if not any(p is q for q in used[layer])]
        if rest:
            obstructions[layer] = rest
    return pins, obstructions, (round(x1, 3), round(y1, 3))


def write_lef(cell):
    pins, obstructions, (width, height) = abstract(cell)
    site = {round(tpl.ROW_HEIGHT, 3): tpl.SITE, round(tpl.DOUBLE_HEIGHT, 3): tpl.DOUBLE_SITE}.get(round(height, 3))
    if site is None:
        raise LefError(f"{cell.name}: height {height} is no row height")
    missing = [name for name in SUPPLIES if name not in pins]
    if missing:
        raise LefError(f"{cell.name}: no label for {' '.join(missing)}")
    lines = [
        "# Generated by python -m rugged_swing.lef from the cell's GDS; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for name in sorted(pins):
        layer, shapes = pins[name]
        if name in SUPPLIES:
            direction, use, _ = SUPPLIES[name]
        elif name in SIGNAL_DIRECTIONS:
            direction, use = SIGNAL_DIRECTIONS[name], "SIGNAL"
        else:
            raise LefError(f"{cell.name}: pin {name} has no known direction")
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if name in ("VGND", "VPWR"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {LEF_LAYERS[layer]} ;"]
        lines += [f"        {geometry_line(shape)}" for shape in shapes]
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        for layer in ("li", "m1"):
            if layer in obstructions:
                lines.append(f"      LAYER {LEF_LAYERS[layer]} ;")
                lines += [f"        {geometry_line(shape)}" for shape in obstructions[layer]]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.lef")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)
    pathlib.Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        try:
            text = write_lef(read_cell(pathlib.Path(args.gds) / f"{name}.gds", name))
        except LefError as error:
            print(f"lef: {error}", file=sys.stderr)
            return 1
        path = pathlib.Path(args.out) / f"{name}.lef"
        path.write_text(text)
        print(f"lef: {name} -> {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
