# Threshold implants at shared rail corners
import argparse
import itertools
import math
import os
import pathlib
import sys
import time
from dataclasses import dataclass
from functools import lru_cache

import gdstk
import numpy

from . import template as tpl

KIT_GDS = pathlib.Path("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
KIT_NEIGHBOURS = (
    "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "sky130_fd_sc_hd__fill_1",
    "sky130_fd_sc_hd__decap_3",
    "sky130_fd_sc_hd__inv_1",
)
# The kit draws its outline on 236/0, except in its tap and fill cells, which carry areaid.sc only.
KIT_BOUNDARY = (236, 0)

RAILS = ("VGND", "VPWR")
QUADRANTS = ("UL", "UR", "LL", "LR")
ORIENTATIONS = {(False, False): "N", (False, True): "FN", (True, False): "FS", (True, True): "S"}

# Distances are measured this much short of a limit, so that a limit met exactly passes and the
# chords of the round joins and the rounding of the offsets stay inside the margin.
TOLERANCE = 0.002
ARC_POINTS = 64
PRECISION = 1e-4
# An exempt corner fillet is cut with an arc this much inside the disc that leaves it, so that it
# also covers the chords of the opening's own arc.
FILLET_MARGIN = 0.001
# residue thinner than twice this is rounding, not a fault
SLIVER = 0.0005

# Shapes diagonal to each other across a corner can only meet within one spacing of the corner
# point, so a placement is cut to this square about it, and a fault is reported only within REACH,
# well clear of the edges that the cut makes.
WINDOW = 1.5
REACH = 0.75


class CheckError(Exception):
    """A cell, a GDS file or a layer that the check needs is missing."""


@dataclass(frozen=True)
class Fault:
    rule: str
    text: str
    x: float
    y: float

    def __str__(self):
        return f"{self.rule}: {self.text} at ({self.x:.3f}, {self.y:.3f})"


@lru_cache(maxsize=1)
def limits():
    """Limits by rule name: widths and spacings from PDKMaster, lvtn.9 from the template."""
    from c4m.pdk.sky130 import pdkmaster as sky

    prims = sky.tech.primitives
    return {
        "lvtn.1a": prims["lvtn"].min_width,
        "lvtn.2": prims["lvtn"].min_space,
        "hvtp.1": prims["hvtp"].min_width,
        "hvtp.2": prims["hvtp"].min_space,
        "lvtn.9": tpl.IMPLANT_SPACE,
    }


LAYER_RULES = {"lvtn": ("lvtn.1a", "lvtn.2"), "hvtp": ("hvtp.1", "hvtp.2")}


# geometry helpers

def as_polygon(shape):
    return shape if isinstance(shape, gdstk.Polygon) else gdstk.Polygon(numpy.asarray(shape, dtype=float))


def grow(shapes, distance):
    if not shapes:
        return []
    return gdstk.offset(shapes, distance, join="round", tolerance=ARC_POINTS, precision=PRECISION, use_union=True)


def merge(shapes):
    return gdstk.boolean(shapes, [], "or", precision=PRECISION) if shapes else []


def subtract(shapes, cut):
    if not shapes or not cut:
        return list(shapes)
    return gdstk.boolean(shapes, cut, "not", precision=PRECISION)


def common(first, second):
    if not first or not second:
        return []
    return gdstk.boolean(first, second, "and", precision=PRECISION)


def solid(pieces):
    return [piece for piece in pieces if grow([piece], -SLIVER)]


def centre(shapes):
    boxes = numpy.array([shape.bounding_box() for shape in shapes])
    return (float(boxes[:, 0, 0].min() + boxes[:, 1, 0].max()) / 2,
            float(boxes[:, 0, 1].min() + boxes[:, 1, 1].max()) / 2)


def extent(shape):
    (x0, y0), (x1, y1) = shape.bounding_box()
    return f"{x1 - x0:.3f} x {y1 - y0:.3f} um"


def signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return float(numpy.dot(x, numpy.roll(y, -1)) - numpy.dot(numpy.roll(x, -1), y)) / 2


def intersection(first, second, third, fourth):
    """Point where the edge first-second, carried on, meets the edge third-fourth carried back, if ahead of both."""
    along = second - first
    back = third - fourth
    denominator = along[0] * back[1] - along[1] * back[0]
    if abs(denominator) < 1e-12:
        return None
    offset = third - second
    ahead = (offset[0] * back[1] - offset[1] * back[0]) / denominator
    behind = (offset[0] * along[1] - offset[1] * along[0]) / denominator
    return second + ahead * along if ahead >= 0 and behind >= 0 else None


def corner(vertex, to_before, to_after, radius):
    """Vertex, edge directions, tangent disc centre and tangent reach of a corner of 90 degrees or more."""
    lengths = numpy.hypot(*to_before), numpy.hypot(*to_after)
    if min(lengths) < 1e-12:
        return None
    to_before = to_before / lengths[0]
    to_after = to_after / lengths[1]
    angle = math.acos(max(-1.0, min(1.0, float(numpy.dot(to_before, to_after)))))
    # edges meeting at an acute angle are a fault of their own
    if angle < math.pi / 2 - 1e-9:
        return None
    bisector = to_before + to_after
    bisector = bisector / numpy.hypot(*bisector)
    half = angle / 2
    return vertex, to_before, to_after, vertex + bisector * radius / math.sin(half), radius / math.tan(half)


def closest(first, second):
    """Distance between two disjoint polygons and the midpoint of the closest pair of points."""
    best = (math.inf, None)
    for points, others in ((first.points, second.points), (second.points, first.points)):
        starts = others
        ends = numpy.roll(others, -1, axis=0)
        edges = ends - starts
        lengths = numpy.maximum((edges ** 2).sum(axis=1), 1e-30)
        for point in points:
            along = numpy.clip(((point - starts) * edges).sum(axis=1) / lengths, 0, 1)
            feet = starts + along[:, None] * edges
            distances = numpy.hypot(*(feet - point).T)
            index = int(distances.argmin())
            if distances[index] < best[0]:
                best = (float(distances[index]), (point + feet[index]) / 2)
    return best


# corner fillets

def with_side(points):
    """Rings of a polygon, each with the sign of the turn that keeps the shape on its inside."""
    orientation = math.copysign(1, signed_area(points))
    return [(ring, orientation) for ring in rings(points)]


def rings(points):
    """Outline and holes of a gdstk polygon, which hangs each hole on the outline by a slit."""
    keys = [tuple(numpy.rint(point / PRECISION).astype(numpy.int64)) for point in points]
    count = len(keys)
    edges = {(keys[index], keys[(index + 1) % count]) for index in range(count)}
    following = {}
    for index in range(count):
        start, end = keys[index], keys[(index + 1) % count]
        # drop both edges of a slit
        if start != end and (end, start) not in edges:
            following.setdefault(start, []).append((end, index))
    result = []
    while following:
        start = next(iter(following))
        ring = []
        key = start
        while key in following:
            end, index = following[key].pop()
            if not following[key]:
                del following[key]
            ring.append(points[index])
            key = end
        if len(ring) >= 3:
            result.append(numpy.array(ring))
    return result


def fillets(pieces, radius, convex, fits):
    """Fillets that a disc of radius leaves at corners of 90 degrees or more.

    convex picks the corners inside the shapes (opening) or outside them (closing); fits(centres)
    tells which tangent discs lie wholly on that side, because only there is the fillet no fault.
    Besides each vertex, the corner that two edges would make without the short edge between
    them is taken too, so that a small chamfer leaves no fault where the plain corner leaves none.
    """
    corners = []
    for points, orientation in [ring for piece in pieces for ring in with_side(piece.points)]:
        count = len(points)

        # mark each vertex that bends the chosen way
        bends = []
        for index in range(count):
            incoming = points[index] - points[index - 1]
            outgoing = points[(index + 1) % count] - points[index]
            turn = incoming[0] * outgoing[1] - incoming[1] * outgoing[0]
            bends.append(abs(turn) > 1e-12 and (turn * orientation > 0) == convex)

        for index in range(count):
            before, vertex, after = points[index - 1], points[index], points[(index + 1) % count]
            if not bends[index]:
                continue
            corners.append(corner(vertex, before - vertex, after - vertex, radius))

            # skip the edge from this vertex to the next when both of its ends bend the same way
            if bends[(index + 1) % count]:
                following = points[(index + 2) % count]
                crossing = intersection(before, vertex, after, following)
                if crossing is not None:
                    corners.append(corner(crossing, before - vertex, following - after, radius))
    corners = [item for item in corners if item is not None]
    if not corners:
        return []

    # keep the corners whose disc fits
    inside = fits([item[3] for item in corners])
    result = []
    for (vertex, to_before, to_after, middle, reach), keep in zip(corners, inside):
        if not keep:
            continue
        start = vertex + to_before * reach
        end = vertex + to_after * reach
        first = math.atan2(*(start - middle)[::-1])
        sweep = (math.atan2(*(end - middle)[::-1]) - first + math.pi) % (2 * math.pi) - math.pi
        steps = max(2, math.ceil(abs(sweep) / (2 * math.pi) * ARC_POINTS))
        arc = [middle + (radius - FILLET_MARGIN) * numpy.array([math.cos(first + sweep * k / steps), math.sin(first + sweep * k / steps)])
               for k in range(steps + 1)]
        result.append(gdstk.Polygon([vertex, start, *arc, end]))
    return result


# rule checks

def width_faults(shapes, rule, limit):
    """Parts of the merged shapes narrower than limit: the residue of an opening, less its corner fillets."""
    radius = (limit - TOLERANCE) / 2
    pieces = merge(shapes)

    # open, then let off the corner fillets whose disc fits
    residue = subtract(pieces, grow(grow(pieces, -radius), radius))
    if residue:
        loose = grow(pieces, -(radius - FILLET_MARGIN))
        residue = subtract(residue, fillets(pieces, radius, True, lambda points: gdstk.inside(points, loose)))
    return [Fault(rule, f"narrower than {limit:.2f} um over {extent(piece)}", *centre([piece])) for piece in solid(residue)]


def near_pairs(first, second, limit):
    """Distance and midpoint of each pair of pieces of first and second closer than limit, found by their halos."""
    radius = (limit - TOLERANCE) / 2
    same = first is second
    halos = [grow([piece], radius) for piece in first]
    others = halos if same else [grow([piece], radius) for piece in second]
    pairs = []

    # measure the pairs whose halos meet
    for i, j in itertools.product(range(len(first)), range(len(second))):
        if same and j <= i:
            continue
        if not common(halos[i], others[j]):
            continue
        overlap = common([first[i]], [second[j]])
        if overlap:
            distance, point = 0.0, centre(overlap)
        else:
            distance, point = closest(first[i], second[j])
        pairs.append((distance, float(point[0]), float(point[1])))
    return pairs


def space_faults(shapes, rule, limit, width_rule):
    """Gaps below limit: between merged pieces by their halos, inside a piece by a closing."""
    radius = (limit - TOLERANCE) / 2
    pieces = merge(shapes)
    faults = []
    for distance, x, y in near_pairs(pieces, pieces, limit):
        faults.append(Fault(rule, f"spacing {distance:.3f} um, below {limit:.2f} um", x, y))
        # the kit's deck merges pieces that touch at a point and finds the pinch too narrow as well
        if distance < 1e-6:
            faults.append(Fault(width_rule, "pinched to a point where two pieces touch", x, y))

    # notches: closing residue less its corner fillets, where it touches one piece only
    residue = subtract(grow(grow(pieces, radius), -radius), pieces)
    if residue:
        loose = grow(pieces, radius - FILLET_MARGIN)
        residue = subtract(residue, fillets(pieces, radius, False, lambda points: [not hit for hit in gdstk.inside(points, loose)]))
    for gap in solid(residue):
        rim = grow([gap], 2 * SLIVER)
        if sum(1 for piece in pieces if common(rim, [piece])) < 2:
            faults.append(Fault(rule, f"notch below {limit:.2f} um over {extent(gap)}", *centre([gap])))
    return faults


def check_shapes(lvtn, hvtp):
    """Every width, spacing and lvtn.9 fault of one arrangement of lvtn and hvtp shapes."""
    rules = limits()
    shapes = {"lvtn": [as_polygon(shape) for shape in lvtn], "hvtp": [as_polygon(shape) for shape in hvtp]}
    faults = []
    for layer, (width_rule, space_rule) in LAYER_RULES.items():
        if shapes[layer]:
            faults += width_faults(shapes[layer], width_rule, rules[width_rule])
            faults += space_faults(shapes[layer], space_rule, rules[space_rule], width_rule)
    if shapes["lvtn"] and shapes["hvtp"]:
        limit = rules["lvtn.9"]
        for distance, x, y in near_pairs(merge(shapes["lvtn"]), merge(shapes["hvtp"]), limit):
            faults.append(Fault("lvtn.9", f"lvtn to hvtp {distance:.3f} um, below {limit:.2f} um", x, y))
    return faults


# cells

@dataclass(frozen=True)
class Cell:
    """Outline and threshold implants of one cell, in its own coordinates."""

    name: str
    box: tuple
    lvtn: tuple
    hvtp: tuple
    kit: bool = False

    @property
    def rows(self):
        return round((self.box[3] - self.box[1]) / tpl.ROW_HEIGHT)

    def rail_edges(self, rail):
        """Heights of the cell edges that a row puts on a rail of this net."""
        bottom, top = self.box[1], self.box[3]
        if self.rows == 1:
            return (bottom,) if rail == "VGND" else (top,)
        # a double-height cell has VPWR in its middle, so only its outer VGND edges meet a corner
        return (bottom, top) if rail == "VGND" else ()


def cell_from_gds(cell, layers, kit=False):
    """Cell from a gdstk cell; the outline is the boundary layer's extent, or areaid.sc's."""
    def shapes(pair):
        return tuple(numpy.array(p.points) for p in cell.get_polygons(layer=pair[0], datatype=pair[1]))

    for pair in (layers["prBoundary"], KIT_BOUNDARY, layers["areaid_sc"]):
        outline = shapes(pair)
        if outline:
            break
    else:
        raise CheckError(f"{cell.name} has no boundary ({layers['prBoundary']}, {KIT_BOUNDARY} or areaid.sc)")
    points = numpy.concatenate(outline)
    box = tuple(round(float(value), 4) for value in (*points.min(axis=0), *points.max(axis=0)))
    height = box[3] - box[1]
    if min(abs(height - tpl.ROW_HEIGHT), abs(height - tpl.DOUBLE_HEIGHT)) > 1e-6:
        raise CheckError(f"{cell.name} is {height:.3f} um tall, neither one nor two rows")
    return Cell(cell.name, box, shapes(layers["lvtn"]), shapes(layers["hvtp"]), kit)


def read_library(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"GDS not found: {path}")
    try:
        return gdstk.read_gds(str(path))
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}") from error


def read_cells(path, names, layers, kit=False):
    library = read_library(path)
    found = {cell.name: cell for cell in library.cells}
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{path} holds no cell {' '.join(missing)}")
    return [cell_from_gds(found[name], layers, kit) for name in names]


def kit_gds_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit GDS cannot be found")
    return pathlib.Path(root) / KIT_GDS


def hvt_body(cell):
    """True when a single-height cell's hvtp reaches below its strip along VPWR, over hvt pull-ups."""
    if cell.rows != 1 or not cell.hvtp:
        return False
    bottom = min(float(numpy.min(points[:, 1])) for points in cell.hvtp)
    return bottom < cell.box[1] + tpl.HVTP_STRIP[0] - TOLERANCE


def required_layers(cell):
    """Problems with layers a cell must draw: lvtn in a rulv cell, unless it is a single-height cell of hvt
    pull-ups and no low-threshold device (rulv_invhvt_1), and hvtp in a single-height one and in a kit cell."""
    problems = []
    if not cell.kit and not cell.lvtn and not hvt_body(cell):
        problems.append(f"{cell.name} has no lvtn, and no hvtp below its strip along VPWR")
    if (cell.kit or cell.rows == 1) and not cell.hvtp:
        problems.append(f"{cell.name} has no hvtp")
    return problems


def rail_faults(cell):
    """Own rail rules of an rulv cell: lvtn clear of both outer rail edges, the hvtp strip along VPWR."""
    x0, y0, x1, y1 = cell.box
    gap = tpl.RAIL_IMPLANT_GAP
    faults = []

    # measure lvtn's clearance from the bottom and top edges
    if cell.lvtn:
        points = numpy.concatenate(cell.lvtn)
        low, high = points[points[:, 1].argmin()], points[points[:, 1].argmax()]
        for clearance, point, edge in ((low[1] - y0, low, y0), (y1 - high[1], high, y1)):
            rail = "VPWR" if cell.rows == 1 and edge == y1 else "VGND"
            if clearance < gap - TOLERANCE:
                faults.append(Fault("lvtn rail gap", f"lvtn {clearance:.3f} um from the {rail} edge y = {edge:.2f}, below {gap:.2f} um",
                                    float(point[0]), float(point[1])))

    # cover the strip along VPWR
    if cell.rows == 1:
        bottom, top = tpl.HVTP_STRIP
        strip = gdstk.rectangle((x0, y0 + bottom), (x1, y0 + top))
        for hole in solid(subtract([strip], merge([as_polygon(shape) for shape in cell.hvtp]))):
            faults.append(Fault("hvtp strip", f"hvtp missing from the strip y = {bottom:.2f} to {top:.2f} um over {extent(hole)}",
                                *centre([hole])))
    return faults


# placements

def canonical(points):
    """Points on a 0.1 nm grid, counter-clockwise from the lowest vertex, as a hashable tuple."""
    grid = numpy.rint(numpy.asarray(points) * 1e4).astype(numpy.int64)
    if signed_area(grid.astype(float)) < 0:
        grid = grid[::-1]
    start = numpy.lexsort((grid[:, 1], grid[:, 0]))[0]
    return tuple(map(tuple, numpy.roll(grid, -start, axis=0)))


def signature(lvtn, hvtp, mirror=False):
    scale = numpy.array([-1.0, 1.0]) if mirror else numpy.array([1.0, 1.0])
    return (tuple(sorted(canonical(points * scale) for points in lvtn)),
            tuple(sorted(canonical(points * scale) for points in hvtp)))


@dataclass(frozen=True)
class Placed:
    """One cell in one quadrant about the corner point (x = seam, y = rail)."""

    cell: Cell | None
    quadrant: str
    orientation: str
    lvtn: tuple
    hvtp: tuple
    signature: tuple
    mirrored: tuple

    def __str__(self):
        return f"{self.quadrant} {self.cell.name} {self.orientation}" if self.cell else f"{self.quadrant} (none)"


def place(cell, quadrant, edge, flip):
    """Cell in a quadrant with its edge at height edge on the rail, flipped about its vertical axis if flip."""
    x0, y0, x1, y1 = cell.box
    upper, left = quadrant[0] == "U", quadrant[1] == "L"
    scale_x = -1.0 if flip else 1.0
    shift_x = (x0 if left else x1) if flip else (-x1 if left else -x0)
    rising = (upper and edge == y0) or (not upper and edge == y1)
    scale_y = 1.0 if rising else -1.0
    shift_y = -edge if rising else edge
    scale = numpy.array([scale_x, scale_y])
    shift = numpy.array([shift_x, shift_y])
    lvtn = clip([points * scale + shift for points in cell.lvtn])
    hvtp = clip([points * scale + shift for points in cell.hvtp])
    orientation = ORIENTATIONS[(not rising, flip)]
    return Placed(cell, quadrant, orientation, lvtn, hvtp, signature(lvtn, hvtp), signature(lvtn, hvtp, mirror=True))


def clip(shapes):
    """Shapes cut to the window about the corner."""
    if not shapes:
        return ()
    window = gdstk.rectangle((-WINDOW, -WINDOW), (WINDOW, WINDOW))
    return tuple(numpy.array(piece.points) for piece in common([as_polygon(points) for points in shapes], [window]))


def variants(cell, rail, quadrant):
    return [place(cell, quadrant, edge, flip) for edge in cell.rail_edges(rail) for flip in (False, True)]


def empty(quadrant):
    return Placed(None, quadrant, "", (), (), ((), ()), ((), ()))


@dataclass(frozen=True)
class Placement:
    rail: str
    members: tuple

    def __str__(self):
        return f"{self.rail} corner: " + ", ".join(str(member) for member in self.members)

    @property
    def lvtn(self):
        return [points for member in self.members for points in member.lvtn]

    @property
    def hvtp(self):
        return [points for member in self.members for points in member.hvtp]


def geometry_key(members):
    """Key shared by placements of the same implants, including the mirror image about the seam."""
    upper_left, upper_right, lower_left, lower_right = members
    own = tuple(member.signature for member in members)
    mirror = (upper_right.mirrored, upper_left.mirrored, lower_right.mirrored, lower_left.mirrored)
    return min(own, mirror)


def placements(rulv, kit, rail, empties=0):
    """Every 2 x 2 arrangement about a corner on this rail that holds an rulv cell, with up to empties quadrants left empty."""
    options = []
    for quadrant in QUADRANTS:
        choices = [empty(quadrant)] if empties else []
        choices += [variant for cell in (*rulv, *kit) for variant in variants(cell, rail, quadrant)]
        options.append(choices)
    for members in itertools.product(*options):
        cells = [member.cell for member in members if member.cell is not None]
        if len(cells) >= 4 - empties and any(not cell.kit for cell in cells):
            yield members


def corner_faults(placement):
    """Faults of a placement within REACH of its corner."""
    faults = check_shapes(placement.lvtn, placement.hvtp)
    return [fault for fault in faults if max(abs(fault.x), abs(fault.y)) <= REACH]


@dataclass
class Finding:
    placement: Placement
    faults: list
    alike: int = 0


@dataclass
class Report:
    counts: dict
    distinct: int
    total: int
    cell_faults: dict
    findings: list

    @property
    def clean(self):
        return not self.findings and not any(self.cell_faults.values())


def check(rulv, kit, empties=0, log=None):
    """Check every rulv cell on its own and in every corner placement with the others and the kit cells."""
    log = log or (lambda text: None)
    cell_faults = {cell.name: rail_faults(cell) for cell in rulv}
    counts = {cell.name: 0 for cell in rulv}
    results = {}
    findings = {}
    total = 0
    for rail in RAILS:
        started = time.monotonic()
        named = 0
        checked = 0
        for members in placements(rulv, kit, rail, empties):
            named += 1
            for name in {member.cell.name for member in members if member.cell is not None and not member.cell.kit}:
                counts[name] += 1
            key = geometry_key(members)
            if key not in results:
                placement = Placement(rail, members)
                results[key] = corner_faults(placement)
                checked += 1
                if results[key]:
                    findings[key] = Finding(placement, results[key])
            elif key in findings:
                findings[key].alike += 1
        total += named
        log(f"{rail} corners: {named} placements, {checked} of distinct implants near the corner, checked in {time.monotonic() - started:.1f} s")
    return Report(counts, len(results), total, cell_faults, list(findings.values()))


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.rail_implants",
                                     description="Check lvtn and hvtp of rulv cells diagonally across shared rails.")
    parser.add_argument("cells", nargs="*", help="rulv cells (default: every rulv_*.gds in --gds)")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds files")
    parser.add_argument("--kit-gds", help=f"kit GDS (default: $PDK_ROOT/{KIT_GDS})")
    parser.add_argument("--kit", action="append", metavar="CELL",
                        help="a kit neighbour, given once for each (default: " + ", ".join(KIT_NEIGHBOURS) + ")")
    parser.add_argument("--empty", type=int, default=0, choices=range(4), metavar="N",
                        help="also place up to N quadrants without a cell, as at row ends (default 0)")
    args = parser.parse_args(argv)

    def say(text):
        print(f"rail_implants: {text}", flush=True)

    # find the files before loading the technology
    folder = pathlib.Path(args.gds)
    names = args.cells or sorted(path.stem for path in folder.glob("rulv_*.gds"))
    if not names:
        say(f"error: no rulv cells in {folder}")
        return 1
    problems = [f"GDS not found: {folder / f'{name}.gds'}" for name in names if not (folder / f"{name}.gds").is_file()]
    try:
        kit_path = pathlib.Path(args.kit_gds) if args.kit_gds else kit_gds_path()
        if not kit_path.is_file():
            problems.append(f"kit GDS not found: {kit_path}")
    except CheckError as error:
        problems.append(str(error))
    if problems:
        for problem in problems:
            say(f"error: {problem}")
        return 1

    # read the cells and the kit's neighbours
    layers = tpl.rules().layers
    rulv = []
    for name in names:
        try:
            rulv += read_cells(folder / f"{name}.gds", [name], layers)
        except CheckError as error:
            problems.append(str(error))
    try:
        kit = read_cells(kit_path, args.kit or KIT_NEIGHBOURS, layers, kit=True)
    except CheckError as error:
        problems.append(str(error))
        kit = []
    problems += [problem for cell in (*rulv, *kit) for problem in required_layers(cell)]
    if problems:
        for problem in problems:
            say(f"error: {problem}")
        return 1
    for cell in (*rulv, *kit):
        say(f"read {cell.name}: {cell.box[2] - cell.box[0]:.2f} x {cell.box[3] - cell.box[1]:.2f} um, "
            f"{len(cell.lvtn)} lvtn and {len(cell.hvtp)} hvtp shapes")

    # check the cells alone, then in placements
    report = check(rulv, kit, empties=args.empty, log=say)

    # print the faults
    for name, faults in report.cell_faults.items():
        say(f"{name}: {report.counts[name]} placements, {'rail rules met' if not faults else f'{len(faults)} rail faults'}")
        for fault in faults:
            say(f"  {name}: {fault}")
    for finding in report.findings:
        say(f"{finding.placement}{f' (and {finding.alike} placements alike)' if finding.alike else ''}")
        for fault in finding.faults:
            say(f"  {fault}")
    say(f"{report.total} placements, {report.distinct} of distinct implants near the corner, "
        f"{len(report.findings)} with faults, {sum(map(len, report.cell_faults.values()))} rail faults")
    return 0 if report.clean else 1


if __name__ == "__main__":
    sys.exit(main())
