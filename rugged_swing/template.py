# Cell template for sky130_fd_sc_hd rows
from dataclasses import dataclass
from functools import lru_cache

# row geometry of sky130_fd_sc_hd (site unithd and unithddbl)
SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72
DOUBLE_HEIGHT = 5.44
RAIL_WIDTH = 0.48
LI_RAIL_HALF = 0.085
SITE = "unithd"
DOUBLE_SITE = "unithddbl"

# well and implant heights of a single-height cell, as in the kit's cells
NWELL_BOTTOM = 1.305
NWELL_TOP = 2.91
NWELL_OVERHANG = 0.19
NSDM_BOTTOM = -0.19
NSDM_TOP = 1.015
PSDM_BOTTOM = 1.355
PSDM_TOP = 2.91

# routing grid of the sky130hd platform
MET1_PITCH = 0.34
MET1_OFFSET = 0.17
LI_PITCH_X = 0.46
LI_OFFSET_X = 0.23

# threshold implants keep this far from a side they do not reach (half of lvtn.2)
IMPLANT_SIDE_GAP = 0.19
# an lvt gate keeps this far from the cell side
LVT_GATE_SIDE_GAP = 0.16

# Implants at the rails. A cell diagonal across a shared rail touches this one at a corner, so lvtn
# keeps half of lvtn.2 clear of every rail edge. The kit's cells and fill draw hvtp from y = 1.25 um
# up to their VPWR edge, and a single-height cell carries an hvtp strip along VPWR that joins it.
# The strip ends at the VPWR edge and is one hvtp.1 width tall, so that it overlaps a kit
# neighbour's band by that width; a strip from 2.53 um to 2.91 um met the band over 0.19 um only,
# and the abutment check found that neck beside the kit's tap cell (hvtp.1).
RAIL_IMPLANT_GAP = 0.19
IMPLANT_SPACE = 0.38  # lvtn.2, hvtp.1, hvtp.2 and lvtn.9 (lvtn to hvtp)
KIT_HVTP_BOTTOM = 1.25
HVTP_STRIP = (ROW_HEIGHT - IMPLANT_SPACE, ROW_HEIGHT)
# the kit's deck asks 0.18 um of lvtn around a gate (lvtn.4b), where PDKMaster gives 0.07 um
LVTN_GATE_ENCLOSURE = 0.18
# hvtp.4: the strip keeps this far from the pfet gates on either side of the rail
HVTP_PFET_GATE_SPACE = 0.18

# unit finger of a logic device
UNIT_W = 0.42
UNIT_L = 0.15
LVT_PFET_MIN_L = 0.35

GDS_EXTRA = {
    # layers that PDKMaster's SKY130 technology does not model
    "npc": (95, 20),
    "nwell_label": (64, 5),
    "nwell_pin": (64, 16),
    "pwell_label": (64, 59),
    "pwell_pin": (122, 16),
    "li_label": (67, 5),
    "m1_label": (68, 5),
}
# npc around a poly contact; PDKMaster has no npc layer, so the kit's licon.15 value stands here
NPC_LICON_ENCLOSURE = 0.10


@dataclass(frozen=True)
class Rules:
    grid: float
    nwell_min_width: float
    diff_min_width: float
    diff_space: float
    diff_implant_enclosure: float
    diff_nwell_enclosure: float
    diff_nwell_space: float
    poly_width: float
    poly_space: float
    poly_diff_space: float
    poly_endcap: float
    gate_sd_width: float
    gate_min_w: float
    licon_size: float
    licon_space: float
    licon_gate_space: float
    licon_diff_enclosure: tuple
    licon_poly_enclosure: tuple
    li_licon_enclosure: tuple
    li_width: float
    li_space: float
    mcon_size: float
    mcon_space: float
    m1_mcon_enclosure: tuple
    m1_width: float
    m1_space: float
    implant_min_width: float
    implant_space: float
    implant_gate_enclosure: float
    layers: dict


def _pair(enclosure):
    # return an Enclosure as (narrow, wide)
    spec = enclosure.spec
    if isinstance(spec, float):
        return (spec, spec)
    return tuple(sorted(spec))


@lru_cache(maxsize=1)
def rules() -> Rules:
    """Read SKY130 rule values from PDKMaster's technology (c4m-pdk-sky130)."""
    from c4m.pdk.sky130 import pdkmaster as sky

    prims = sky.tech.primitives
    difftap, poly, li, m1 = prims["difftap"], prims["poly"], prims["li"], prims["m1"]
    licon, mcon, gate = prims["licon"], prims["mcon"], prims["mosgate"]
    nsdm, lvtn = prims["nsdm"], prims["lvtn"]
    poly_diff = [p for p in prims if type(p).__name__ == "Spacing"
                 and {getattr(q, "name", None) for q in (*p.primitives1, *(p.primitives2 or ()))} == {"difftap", "poly"}]
    layers = {name: tuple(spec) for name, spec in sky.gds_layers.items()}
    layers.update(GDS_EXTRA)
    return Rules(
        grid=sky.tech.grid,
        nwell_min_width=prims["nwm"].min_width,
        diff_min_width=difftap.min_width,
        diff_space=difftap.min_space,
        diff_implant_enclosure=difftap.min_implant_enclosure[0].max(),
        diff_nwell_enclosure=difftap.min_well_enclosure[0].max(),
        diff_nwell_space=difftap.min_substrate_enclosure.max(),
        poly_width=poly.min_width,
        poly_space=poly.min_space,
        poly_diff_space=poly_diff[0].min_space,
        poly_endcap=gate.min_polyactive_extension,
        gate_sd_width=gate.min_sd_width,
        gate_min_w=gate.min_w,
        licon_size=licon.width,
        licon_space=licon.min_space,
        licon_gate_space=gate.min_contactgate_space,
        licon_diff_enclosure=_pair(licon.min_bottom_enclosure[0]),
        licon_poly_enclosure=_pair(licon.min_bottom_enclosure[1]),
        li_licon_enclosure=_pair(licon.min_top_enclosure[0]),
        li_width=li.min_width,
        li_space=li.min_space,
        mcon_size=mcon.width,
        mcon_space=mcon.min_space,
        m1_mcon_enclosure=_pair(mcon.min_top_enclosure[0]),
        m1_width=m1.min_width,
        m1_space=m1.min_space,
        implant_min_width=nsdm.min_width,
        implant_space=nsdm.min_space,
        implant_gate_enclosure=prims["nfet_01v8_lvt"].min_gateimplant_enclosure[1].max(),
        layers=layers,
    )
