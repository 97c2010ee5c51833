# LEF abstracts from cell GDS
import argparse
import pathlib
import sys

import gdstk

from . import template as tpl

LEF_LAYERS = {"li": "li1", "m1": "met1", "nwm": "nwell", "pwell_pin": "pwell"}
SIGNAL_DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT", "X": "OUTPUT"}
# kit order of the antenna lines inside a pin
ANTENNA_KEYWORDS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")
# shapes on two layers connect only when they share more than this area (um^2), far below one
# database unit squared (1e-6), so that shapes which merely abut stay apart
OVERLAP_MIN = 1e-8
# spacing of the mcon centres tried on a pin (um), the kit's manufacturing grid
ACCESS_STEP = 0.005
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


def metal_group(cell, li_regions, m1_regions, start):
    """Indices of the li1 and met1 regions joined to li1 region start through mcon."""
    cuts = shapes_on(cell, "mcon")
    li_seen, m1_seen = {start}, set()
    frontier = [("li", start)]
    while frontier:
        layer, index = frontier.pop()
        region = (li_regions if layer == "li" else m1_regions)[index]
        others, seen, other = (m1_regions, m1_seen, "m1") if layer == "li" else (li_regions, li_seen, "li")
        for cut in cuts:
            if not _overlap(cut, region):
                continue
            for found, candidate in enumerate(others):
                if found not in seen and _overlap(cut, candidate):
                    seen.add(found)
                    frontier.append((other, found))
    return sorted(li_seen), sorted(m1_seen)


def abstract(cell):
    """Pins and obstructions of a cell: {pin: {layer: [polygons]}}, obstructions by layer, size."""
    boundary = shapes_on(cell, "prBoundary")
    if len(boundary) != 1:
        raise LefError(f"{cell.name}: expected one prBoundary shape, found {len(boundary)}")
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise LefError(f"{cell.name}: prBoundary does not start at the origin")
    pins = {}
    used = {"li": [], "m1": []}
    li_drawn = shapes_on(cell, "li")
    li_regions = merged(li_drawn)
    m1_drawn = shapes_on(cell, "m1")
    m1_regions = merged(m1_drawn)

    # supply rails on met1
    supply_regions = {}
    for label in labels_on(cell, "m1_label"):
        region = region_at(m1_regions, label.origin, f"{cell.name} pin {label.text}")
        supply_regions[m1_regions.index(region)] = label.text
        shapes = net_shapes(m1_drawn, region)
        pins.setdefault(label.text, {}).setdefault("m1", []).extend(shapes)
        used["m1"].extend(shapes)

    # Take a signal pin's whole metal net, the met1 over its li1 too: left as an obstruction, a met1
    # strap over the pin (the Schmitt core's feedback on Y) hid every access point from the router.
    li_pins = shapes_on(cell, "li.pin")
    for label in labels_on(cell, "li_label"):
        region = region_at(li_regions, label.origin, f"{cell.name} pin {label.text}")
        # a label off the pin layer names an inner net (X and Z of a Schmitt core), not a pin
        if not any(pin.contain(label.origin) for pin in li_pins):
            continue
        li_group, m1_group = metal_group(cell, li_regions, m1_regions, li_regions.index(region))
        shorted = sorted({supply_regions[index] for index in m1_group if index in supply_regions})
        if shorted:
            raise LefError(f"{cell.name}: pin {label.text} is joined in metal to {', '.join(shorted)}")
        for layer, drawn, regions, group in (("li", li_drawn, li_regions, li_group),
                                             ("m1", m1_drawn, m1_regions, m1_group)):
            for index in group:
                shapes = [shape for shape in net_shapes(drawn, regions[index])
                          if not any(shape is other for other in used[layer])]
                pins.setdefault(label.text, {}).setdefault(layer, []).extend(shapes)
                used[layer].extend(shapes)

    # body pins
    for layer, label_layer in (("nwm", "nwell_label"), ("pwell_pin", "pwell_label")):
        drawn = shapes_on(cell, layer)
        regions = merged(drawn)
        for label in labels_on(cell, label_layer):
            region = region_at(regions, label.origin, f"{cell.name} pin {label.text}")
            pins.setdefault(label.text, {}).setdefault(layer, []).extend(net_shapes(drawn, region))

    obstructions = {}
    for layer, drawn in (("li", li_drawn), ("m1", m1_drawn)):
        rest = [p for p in drawn if not any(p is q for q in used[layer])]
        if rest:
            obstructions[layer] = rest
    return pins, obstructions, (round(x1, 3), round(y1, 3))


def _overlap(first, second):
    (ax0, ay0), (ax1, ay1) = first.bounding_box()
    (bx0, by0), (bx1, by1) = second.bounding_box()
    if ax1 <= bx0 or bx1 <= ax0 or ay1 <= by0 or by1 <= ay0:
        return False
    return sum(part.area() for part in gdstk.boolean(first, second, "and")) > OVERLAP_MIN


class Nets:
    """Conductors of a cell (poly, source/drain, li1, met1) joined through licon and mcon."""

    CUTS = {"licon": ("poly", "sd", "li"), "mcon": ("li", "m1")}

    def __init__(self, cell):
        poly = merged(shapes_on(cell, "poly"))
        diffusion = merged(shapes_on(cell, "difftap"))

        # split diffusion at the gates; each source/drain region is a conductor of its own
        source_drain = gdstk.boolean(diffusion, poly, "not") if diffusion else []
        self.conductors = {
            "poly": poly,
            "sd": source_drain,
            "li": merged(shapes_on(cell, "li")),
            "m1": merged(shapes_on(cell, "m1")),
        }
        self.gate_areas = [
            sum(part.area() for part in gdstk.boolean(region, diffusion, "and")) if diffusion else 0.0
            for region in poly
        ]
        self.parent = {(layer, index): (layer, index)
                       for layer, regions in self.conductors.items() for index in range(len(regions))}

        # join the conductors that each cut touches
        for cut, layers in self.CUTS.items():
            for shape in shapes_on(cell, cut):
                touched = [(layer, index) for layer in layers
                           for index, region in enumerate(self.conductors[layer]) if _overlap(shape, region)]
                for node in touched[1:]:
                    self.parent[self.root(node)] = self.root(touched[0])

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def net_at(self, layer, point, what):
        for index, region in enumerate(self.conductors[layer]):
            if region.contain(point):
                return self.root((layer, index))
        raise LefError(f"{what}: label at {point} is on no shape of its layer")

    def members(self, net, layer):
        return [index for index in range(len(self.conductors[layer])) if self.root((layer, index)) == net]

    def gate_area(self, net):
        """Area of poly over diffusion on the net."""
        return sum(self.gate_areas[index] for index in self.members(net, "poly"))

    def diff_area(self, net):
        """Area of the source/drain regions on the net."""
        return sum(self.conductors["sd"][index].area() for index in self.members(net, "sd"))


def antenna_areas(cell, names):
    """Gate and diffusion area on the net of each signal pin: {pin: {keyword: um^2}}."""
    nets = Nets(cell)

    # find the net under each pin label
    li_pins = shapes_on(cell, "li.pin")
    reached = {name: set() for name in names}
    for label in labels_on(cell, "li_label"):
        if label.text in reached and any(pin.contain(label.origin) for pin in li_pins):
            reached[label.text].add(nets.net_at("li", label.origin, f"{cell.name} pin {label.text}"))

    # sum the devices on each pin's net
    areas = {}
    for name in names:
        if not reached[name]:
            raise LefError(f"{cell.name}: pin {name} has no label on an li1 pin shape")
        gate = sum(nets.gate_area(net) for net in reached[name])
        diff = sum(nets.diff_area(net) for net in reached[name])
        direction = SIGNAL_DIRECTIONS.get(name)
        if direction == "INPUT" and gate <= OVERLAP_MIN:
            raise LefError(f"{cell.name}: input {name} reaches no gate")
        if direction == "OUTPUT" and diff <= OVERLAP_MIN:
            raise LefError(f"{cell.name}: output {name} reaches no diffusion")

        # write every area the net carries, as the kit does (an output that also drives a gate has both)
        figures = {"ANTENNAGATEAREA": gate, "ANTENNADIFFAREA": diff}
        areas[name] = {key: round(value, 6) for key, value in figures.items() if value > OVERLAP_MIN}
    return areas


def access_points(layers, blockers, step=ACCESS_STEP):
    """Yield the centres on li1 where an mcon fits inside the pin and its met1 pad keeps met1 spacing to blockers."""
    rules = tpl.rules()
    half_cut = rules.mcon_size / 2
    reach = half_cut + rules.m1_mcon_enclosure[0] + rules.m1_space
    pin = merged(layers.get("li", []))
    for shape in pin:
        (x0, y0), (x1, y1) = shape.bounding_box()
        columns = int(round((x1 - x0 - 2 * half_cut) / step))
        rows = int(round((y1 - y0 - 2 * half_cut) / step))
        for column in range(columns + 1):
            for row in range(rows + 1):
                x, y = x0 + half_cut + column * step, y0 + half_cut + row * step
                cut = gdstk.rectangle((x - half_cut, y - half_cut), (x + half_cut, y + half_cut))
                if sum(part.area() for part in gdstk.boolean(cut, pin, "not")) > OVERLAP_MIN:
                    continue
                keep_out = gdstk.rectangle((x - reach, y - reach), (x + reach, y + reach))
                if blockers and any(_overlap(keep_out, blocker) for blocker in blockers):
                    continue
                yield round(x, 3), round(y, 3)


def unreachable_pins(pins, obstructions):
    """Signal pins on li1 alone that no router can reach: every mcon on them meets other met1."""
    blockers = list(obstructions.get("m1", []))
    for name in SUPPLIES:
        blockers += pins.get(name, {}).get("m1", [])
    return sorted(name for name, layers in pins.items()
                  if name not in SUPPLIES and "m1" not in layers and next(access_points(layers, blockers), None) is None)


def write_lef(cell):
    pins, obstructions, (width, height) = abstract(cell)
    site = {round(tpl.ROW_HEIGHT, 3): tpl.SITE, round(tpl.DOUBLE_HEIGHT, 3): tpl.DOUBLE_SITE}.get(round(height, 3))
    if site is None:
        raise LefError(f"{cell.name}: height {height} is no row height")
    missing = [name for name in SUPPLIES if name not in pins]
    if missing:
        raise LefError(f"{cell.name}: no label for {' '.join(missing)}")
    signals = [name for name in sorted(pins) if name not in SUPPLIES]
    antenna = antenna_areas(cell, signals)
    unreachable = unreachable_pins(pins, obstructions)
    if unreachable:
        raise LefError(f"{cell.name}: no access point on pin {', '.join(unreachable)}: met1 covers every mcon place")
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
        layers = pins[name]
        if name in SUPPLIES:
            direction, use, _ = SUPPLIES[name]
        elif name in SIGNAL_DIRECTIONS:
            direction, use = SIGNAL_DIRECTIONS[name], "SIGNAL"
        else:
            raise LefError(f"{cell.name}: pin {name} has no known direction")
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        figures = antenna.get(name, {})
        lines += [f"    {key} {figures[key]:.6f} ;" for key in ANTENNA_KEYWORDS if key in figures]
        if name in ("VGND", "VPWR"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in (layer for layer in LEF_LAYERS if layer in layers):
            lines.append(f"      LAYER {LEF_LAYERS[layer]} ;")
            lines += [f"        {geometry_line(shape)}" for shape in layers[layer]]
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
