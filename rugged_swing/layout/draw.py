# Shared drawing primitives
import math

import gdstk

from .. import template as tpl


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Canvas:
    """One cell being drawn: rectangles, labels and the usual row furniture."""

    def __init__(self, name, sites, height=tpl.ROW_HEIGHT):
        self.rules = tpl.rules()
        self.name = name
        self.sites = sites
        self.width = snap(sites * tpl.SITE_WIDTH)
        self.height = height
        self.cell = gdstk.Cell(name)
        self.pins = {}

    def layer(self, name):
        return self.rules.layers[name]

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = self.layer(layer)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def polygon(self, layer, points):
        number, datatype = self.layer(layer)
        points = [(snap(x), snap(y)) for x, y in points]
        self.cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))
        return points

    def label(self, layer, text, x, y):
        number, datatype = self.layer(layer)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    # contacts
    def licon(self, x, y):
        """A licon whose centre is (x, y)."""
        half = self.rules.licon_size / 2
        return self.rect("licon", x - half, y - half, x + half, y + half)

    def mcon(self, x, y):
        half = self.rules.mcon_size / 2
        return self.rect("mcon", x - half, y - half, x + half, y + half)

    def poly_contact(self, x, y, npc=True):
        """A poly pad with its licon at (x, y), wide enclosure across and npc around."""
        r = self.rules
        half = r.licon_size / 2
        narrow, wide = r.licon_poly_enclosure
        self.licon(x, y)
        pad = self.rect("poly", x - half - narrow, y - half - wide, x + half + narrow, y + half + wide)
        if npc:
            grow = tpl.NPC_LICON_ENCLOSURE
            self.rect("npc", x - half - grow, y - half - grow, x + half + grow, y + half + grow)
        return pad

    # row furniture
    def rails(self, y_rails_vgnd=(0.0,), y_rails_vpwr=(tpl.ROW_HEIGHT,)):
        """met1 rails with li1 underneath and mcon between, centred on the row edges."""
        r = self.rules
        half_m1 = tpl.RAIL_WIDTH / 2
        for net, heights in (("VGND", y_rails_vgnd), ("VPWR", y_rails_vpwr)):
            for y in heights:
                self.rect("li", 0, y - tpl.LI_RAIL_HALF, self.width, y + tpl.LI_RAIL_HALF)
                shape = self.rect("m1", 0, y - half_m1, self.width, y + half_m1)
                self.rect("m1.pin", *shape)
                self.pins.setdefault(net, []).append(("m1", shape))
                for site in range(self.sites):
                    self.mcon(tpl.LI_OFFSET_X + site * tpl.SITE_WIDTH, y)
                self.label("m1_label", net, tpl.LI_OFFSET_X, y)

    def boundary(self):
        self.rect("prBoundary", 0, 0, self.width, self.height)
        self.rect("areaid_sc", 0, 0, self.width, self.height)

    def nwell(self, bottom, top):
        shape = self.rect("nwm", -tpl.NWELL_OVERHANG, bottom, self.width + tpl.NWELL_OVERHANG, top)
        return shape

    def body_labels(self, vpb_y, vnb_y):
        """VPB on the nwell and VNB on the substrate, as small pin squares on the rails."""
        half = self.rules.licon_size / 2
        x = tpl.LI_OFFSET_X
        for layer_pin, layer_text, net, y in (("nwell_pin", "nwell_label", "VPB", vpb_y),
                                              ("pwell_pin", "pwell_label", "VNB", vnb_y)):
            shape = self.rect(layer_pin, x - half, y - half, x + half, y + half)
            self.label(layer_text, net, x, y)
            self.pins.setdefault(net, []).append((layer_pin, shape))

    # devices and wires
    def diffusion(self, x0, y0, x1, y1):
        return self.rect("difftap", x0, y0, x1, y1)

    def gate(self, x_centre, y_bottom, y_top, length=tpl.UNIT_L):
        half = length / 2
        return self.rect("poly", x_centre - half, y_bottom, x_centre + half, y_top)

    def li(self, x0, y0, x1, y1):
        return self.rect("li", x0, y0, x1, y1)

    def pin(self, net, x0, y0, x1, y1, label_at=None):
        """An li1 signal pin: the wire, its pin shape and a label inside it."""
        shape = self.li(x0, y0, x1, y1)
        self.rect("li.pin", *shape)
        lx, ly = label_at or ((shape[0] + shape[2]) / 2, (shape[1] + shape[3]) / 2)
        self.label("li_label", net, lx, ly)
        self.pins.setdefault(net, []).append(("li", shape))
        return shape


def track_sites(x0, x1, y0, y1, size=0.17):
    """Centres of mcon squares inside a rectangle that sit on met1 track crossings."""
    sites = []
    half = size / 2
    first_i = math.ceil((x0 + half - tpl.MET1_OFFSET) / tpl.MET1_PITCH - 1e-9)
    first_j = math.ceil((y0 + half - tpl.MET1_OFFSET) / tpl.MET1_PITCH - 1e-9)
    i = first_i
    while tpl.MET1_OFFSET + i * tpl.MET1_PITCH + half <= x1 + 1e-9:
        j = first_j
        while tpl.MET1_OFFSET + j * tpl.MET1_PITCH + half <= y1 + 1e-9:
            sites.append((snap(tpl.MET1_OFFSET + i * tpl.MET1_PITCH), snap(tpl.MET1_OFFSET + j * tpl.MET1_PITCH)))
            j += 1
        i += 1
    return sites
