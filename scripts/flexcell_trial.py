# c4m-flexcell on the hd template
import argparse
import sys
import traceback
from importlib import metadata

import gdstk

from rugged_swing import template as tpl

EPSILON = 1e-6
RAIL_LAYERS = (("li1", "li"), ("met1", "m1"))


def build_canvas():
    from c4m.flexcell import StdCellCanvas
    from c4m.pdk.sky130 import pdkmaster as sky

    primitives = sky.tech.primitives
    return StdCellCanvas(
        tech=sky.tech,
        nmos=primitives["nfet_01v8_lvt"], nmos_min_w=tpl.UNIT_W,
        pmos=primitives["pfet_01v8"], pmos_min_w=tpl.UNIT_W,
        cell_height=tpl.ROW_HEIGHT, cell_horplacement_grid=tpl.SITE_WIDTH,
        m1_vssrail_width=tpl.RAIL_WIDTH, m1_vddrail_width=tpl.RAIL_WIDTH,
        well_edge_height=tpl.NWELL_BOTTOM,
    )


def build_factory(canvas):
    from c4m.flexcell import StdCellFactory
    from c4m.pdk.sky130 import pdkmaster as sky
    from pdkmaster.design import library

    lib = library.RoutingGaugeLibrary(name="flexcell_trial", tech=sky.tech, routinggauge=canvas.routinggauge)
    return StdCellFactory(lib=lib, cktfab=sky.cktfab, layoutfab=sky.layoutfab, canvas=canvas)


def to_gds(cell):
    """Flatten a PDKMaster cell layout into a gdstk cell on the kit's GDS layers."""
    from c4m.pdk.sky130 import pdkmaster as sky

    drawn = gdstk.Cell(cell.name)
    for mask_shape in cell.layout.polygons:
        layer, datatype = sky.gds_layers[mask_shape.mask.name]
        for shape in mask_shape.shape.pointsshapes:
            points = [(point.x, point.y) for point in shape.points]
            drawn.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    return drawn


def layer_shapes(drawn, layer):
    number, datatype = tpl.rules().layers[layer]
    return [polygon for polygon in drawn.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def rail_band(polygons, width, y_edge):
    """y range over which the layer covers the full cell width, at the row edge y_edge."""
    heights = sorted({round(y, 4) for polygon in polygons for _, y in polygon.points})
    bands = []
    for low, high in zip(heights, heights[1:]):
        # keep a slice only when nothing of the full-width strip is left uncovered
        strip = gdstk.rectangle((0, low), (width, high))
        if sum(piece.area() for piece in gdstk.boolean(strip, polygons, "not")) > EPSILON:
            continue
        if bands and abs(bands[-1][1] - low) < EPSILON:
            bands[-1] = (bands[-1][0], high)
        else:
            bands.append((low, high))
    for low, high in bands:
        if low - EPSILON <= y_edge <= high + EPSILON:
            return (low, high)
    return None


def report_inverter(factory):
    print("flexcell_trial: drawing inv_x1", flush=True)
    cell = factory.inv(drive=1)
    drawn = to_gds(cell)

    # measure the rails against the cell boundary
    boundary = cell.layout.boundary
    width = round(boundary.right - boundary.left, 4)
    print(f"inv_x1: boundary x = {boundary.left:.3f} to {boundary.right:.3f} um, "
          f"y = {boundary.bottom:.3f} to {boundary.top:.3f} um")

    # find the supply rails on li1 and met1
    centres = {}
    for name, layer in RAIL_LAYERS:
        polygons = layer_shapes(drawn, layer)
        number, datatype = tpl.rules().layers[layer]
        print(f"inv_x1: {name} ({number}/{datatype}) drawn: {'yes' if polygons else 'no'} ({len(polygons)} shapes)")
        for side, y_edge in (("bottom", 0.0), ("top", tpl.ROW_HEIGHT)):
            band = rail_band(polygons, width, y_edge)
            if band is None:
                print(f"inv_x1: {name} {side} rail: none")
                continue
            low, high = band
            centres.setdefault(name, {})[side] = (low + high) / 2
            print(f"inv_x1: {name} {side} rail: y = {low:.3f} to {high:.3f} um, centre {(low + high) / 2:.3f} um")

    # look for the rail contacts and compare with the template
    mcon = layer_shapes(drawn, "mcon")
    print(f"inv_x1: mcon drawn: {'yes' if mcon else 'no'} ({len(mcon)} shapes)")

    for name, sides in centres.items():
        if len(sides) == 2:
            print(f"inv_x1: {name} rail centres {sides['top'] - sides['bottom']:.3f} um apart")
    half = tpl.RAIL_WIDTH / 2
    print(f"template: met1 rails y = {-half:.3f} to {half:.3f} um and "
          f"{tpl.ROW_HEIGHT - half:.3f} to {tpl.ROW_HEIGHT + half:.3f} um, centres {tpl.ROW_HEIGHT:.3f} um apart")
    return drawn


def report_buffer(factory):
    print("flexcell_trial: drawing buf_x2", flush=True)
    try:
        cell = factory.buf(drive=2)
    except Exception as error:
        # name the innermost frame of the failure
        frame = traceback.extract_tb(error.__traceback__)[-1]
        where = frame.filename.split("site-packages/")[-1]
        print(f"buf_x2: {type(error).__name__}: {error}")
        print(f"buf_x2: raised in {frame.name} ({where}:{frame.lineno})")
        return None
    print(f"buf_x2: drawn without error, boundary {cell.layout.boundary}")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flexcell_trial.py")
    parser.add_argument("--gds", help="also write the drawn inv_x1 to this GDS file")
    args = parser.parse_args(argv)

    print(f"flexcell_trial: c4m-flexcell {metadata.version('c4m-flexcell')}, "
          f"c4m-pdk-sky130 {metadata.version('c4m-pdk-sky130')}, PDKMaster {metadata.version('PDKMaster')}")
    print(f"flexcell_trial: canvas height {tpl.ROW_HEIGHT} um, grid {tpl.SITE_WIDTH} um, "
          f"rails {tpl.RAIL_WIDTH} um, nwell edge {tpl.NWELL_BOTTOM} um, "
          f"nfet_01v8_lvt / pfet_01v8 min W {tpl.UNIT_W} um", flush=True)
    # build canvas and factory
    try:
        canvas = build_canvas()
        factory = build_factory(canvas)
    except Exception as error:
        print(f"flexcell_trial: cannot build the canvas: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    # Name the layer that flexcell calls metal1. It is the top of the first contact,
    # which on SKY130 is licon, so the canvas rails are drawn on li1 rather than met1.
    print(f"flexcell_trial: flexcell metal1 is PDKMaster layer {canvas._metal1.name} "
          f"(top of {canvas._contact.name})")

    # draw inv_x1, then try the two-stage buffer
    try:
        drawn = report_inverter(factory)
    except Exception as error:
        print(f"flexcell_trial: cannot draw inv_x1: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    if args.gds:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(drawn)
        library.write_gds(args.gds)
        print(f"flexcell_trial: wrote {args.gds}")

    report_buffer(factory)
    return 0


if __name__ == "__main__":
    sys.exit(main())
