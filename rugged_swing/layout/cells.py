# Cell generators
import math

from .. import template as tpl
from .draw import Canvas, snap, track_sites

# vertical plan of a single-height body (um): N gates inside lvtn that keeps off VGND,
# P gates low enough for the hvtp strip along VPWR
N_DIFF = (snap(tpl.RAIL_IMPLANT_GAP + tpl.LVTN_GATE_ENCLOSURE), snap(tpl.RAIL_IMPLANT_GAP + tpl.LVTN_GATE_ENCLOSURE + tpl.UNIT_W))
P_DIFF = (snap(tpl.HVTP_STRIP[0] - tpl.HVTP_PFET_GATE_SPACE - tpl.UNIT_W), snap(tpl.HVTP_STRIP[0] - tpl.HVTP_PFET_GATE_SPACE))

# lvtn: a band that reaches both sides and keeps lvtn.9 from a kit neighbour's hvtp, raised over the
# gates in the middle. The raised part's corners are cut at 45 degrees, tangent to a circle of lvtn.9's
# radius about the corner of a neighbour's hvtp, so that gates near a side keep lvtn.4b.
# npc heights that the kit's cells draw at their sides
KIT_NPC = (0.975, 1.345)

LVTN_BAND_TOP = snap(tpl.KIT_HVTP_BOTTOM - tpl.IMPLANT_SPACE)
LVTN_TOP = snap(N_DIFF[1] + tpl.LVTN_GATE_ENCLOSURE)
LVTN_CUT = snap(math.ceil((tpl.IMPLANT_SPACE * math.sqrt(2) - (tpl.KIT_HVTP_BOTTOM - LVTN_TOP)) / 0.005) * 0.005)


def lvtn_body(canvas, mirrored=False):
    """lvtn of the N side of a body, kept clear of its VGND edge; the upper body of a double cell is mirrored."""
    width = canvas.width
    rise = LVTN_TOP - LVTN_BAND_TOP
    outline = [(0, tpl.RAIL_IMPLANT_GAP), (width, tpl.RAIL_IMPLANT_GAP), (width, LVTN_BAND_TOP),
               (width - LVTN_CUT + rise, LVTN_BAND_TOP), (width - LVTN_CUT, LVTN_TOP),
               (LVTN_CUT, LVTN_TOP), (LVTN_CUT - rise, LVTN_BAND_TOP), (0, LVTN_BAND_TOP)]
    if mirrored:
        outline = [(x, tpl.DOUBLE_HEIGHT - y) for x, y in outline]
    canvas.polygon("lvtn", outline)


def row_body(canvas):
    """Rails, wells, implants and markers of a single-height cell."""
    width = canvas.width
    canvas.boundary()
    canvas.rails()
    canvas.nwell(tpl.NWELL_BOTTOM, tpl.NWELL_TOP)
    canvas.rect("nsdm", 0, tpl.NSDM_BOTTOM, width, tpl.NSDM_TOP)
    canvas.rect("psdm", 0, tpl.PSDM_BOTTOM, width, tpl.PSDM_TOP)
    lvtn_body(canvas)

    # hvtp strip along VPWR, overhanging the edge as the nwell does
    canvas.rect("hvtp", 0, tpl.HVTP_STRIP[0], width, tpl.HVTP_STRIP[1])
    canvas.body_labels(vpb_y=tpl.ROW_HEIGHT, vnb_y=0.0)


def columns(sequence, x_start):
    """x ranges of a diffusion strip given as contacts ('c') and gates ('g') from left to right."""
    r = tpl.rules()
    narrow = r.licon_diff_enclosure[0]
    x = x_start
    diff_left = x
    x += narrow
    placed = []
    for index, kind in enumerate(sequence):
        if kind == "c":
            placed.append((snap(x), snap(x + r.licon_size)))
            x += r.licon_size
        else:
            placed.append((snap(x), snap(x + tpl.UNIT_L)))
            x += tpl.UNIT_L
        if index + 1 < len(sequence):
            x += r.licon_gate_space
    x += narrow
    return snap(diff_left), snap(x), placed


def centre(span):
    return snap((span[0] + span[1]) / 2)


def contact_column(canvas, span, diff):
    """A licon in the middle of a unit finger's diffusion."""
    canvas.licon(centre(span), centre(diff))


def li_over(span, diff, canvas, down=None, up=None):
    """li1 covering a diffusion licon, stretched to a height or a rail."""
    r = canvas.rules
    wide = r.li_licon_enclosure[1]
    y_mid = centre(diff)
    half = r.licon_size / 2
    bottom = y_mid - half - wide if down is None else down
    top = y_mid + half + wide if up is None else up
    return canvas.li(span[0], bottom, span[1], top)


def draw_inv_1(sites=3):
    canvas = Canvas("rulv_inv_1", sites)
    r = canvas.rules
    row_body(canvas)
    left, right, (source, gate, drain) = columns("cgc", 0.35)

    # diffusion and gate
    canvas.diffusion(left, N_DIFF[0], right, N_DIFF[1])
    canvas.diffusion(left, P_DIFF[0], right, P_DIFF[1])
    canvas.gate(centre(gate), N_DIFF[0] - r.poly_endcap, P_DIFF[1] + r.poly_endcap)
    for diff in (N_DIFF, P_DIFF):
        contact_column(canvas, source, diff)
        contact_column(canvas, drain, diff)

    # sources to the rails
    li_over(source, N_DIFF, canvas, down=-tpl.LI_RAIL_HALF)
    li_over(source, P_DIFF, canvas, up=tpl.ROW_HEIGHT + tpl.LI_RAIL_HALF)

    # input pad on the met1 track crossing (0.51, 1.19)
    pad_x, pad_y = 0.51, 1.19
    poly_pad = canvas.poly_contact(pad_x, pad_y)
    canvas.rect("poly", poly_pad[0], poly_pad[1], gate[1], poly_pad[3])
    half = r.licon_size / 2
    wide = r.li_licon_enclosure[1]
    canvas.pin("A", pad_x - half, pad_y - half - wide, pad_x + half, pad_y + half + wide)

    # output strap from drain to drain, wide enough for an mcon on track x = 0.85
    y_low = centre(N_DIFF) - half - wide
    y_high = centre(P_DIFF) + half + wide
    canvas.pin("Y", 0.765, y_low, drain[1], y_high, label_at=(0.85, 1.19))
    return canvas


def draw_buf_2(sites=4):
    """Buffer on one diffusion strip: input stage on the left, two output fingers, as the kit lays out its buf_2."""
    canvas = Canvas("rulv_buf_2", sites)
    r = canvas.rules
    row_body(canvas)
    half = r.licon_size / 2
    wide = r.li_licon_enclosure[1]
    narrow_poly, wide_poly = r.licon_poly_enclosure

    # columns across the strip; the rail contact between the stages leaves room for the output gates' contact
    diff_x = (0.135, 1.70)
    inner, gate_a, ground, gate_2, out, gate_3, ground_2 = (
        (0.175, 0.345), (0.40, 0.55), (0.625, 0.795), (0.855, 1.005), (1.06, 1.23), (1.285, 1.435), (1.49, 1.66))
    canvas.diffusion(diff_x[0], N_DIFF[0], diff_x[1], N_DIFF[1])
    canvas.diffusion(diff_x[0], P_DIFF[0], diff_x[1], P_DIFF[1])
    for gate in (gate_a, gate_2, gate_3):
        canvas.gate(centre(gate), N_DIFF[0] - r.poly_endcap, P_DIFF[1] + r.poly_endcap)

    # contacts: the rails' low on N and high on P, so that the inner node's li passes over them
    n_ground = (snap(N_DIFF[0] + 0.04), snap(N_DIFF[0] + 0.04 + r.licon_size))
    n_ground_2 = (snap(N_DIFF[0] + 0.06), snap(N_DIFF[0] + 0.06 + r.licon_size))
    p_ground = (snap(P_DIFF[1] - 0.04 - r.licon_size), snap(P_DIFF[1] - 0.04))
    p_ground_2 = (snap(P_DIFF[1] - 0.06 - r.licon_size), snap(P_DIFF[1] - 0.06))
    n_inner = (snap(N_DIFF[1] - 0.06 - r.licon_size), snap(N_DIFF[1] - 0.06))
    p_inner = (snap(P_DIFF[0] + 0.06), snap(P_DIFF[0] + 0.06 + r.licon_size))
    for span, heights in ((ground, (n_ground, p_ground)), (ground_2, (n_ground_2, p_ground_2)),
                          (inner, (n_inner, p_inner)), (out, (None, None))):
        for height, diff in zip(heights, (N_DIFF, P_DIFF)):
            if height is None:
                contact_column(canvas, span, diff)
            else:
                canvas.licon(centre(span), centre(height))

    # sources to the rails
    canvas.li(ground[0] - wide, -tpl.LI_RAIL_HALF, ground[1] + wide, n_ground[1])
    canvas.li(ground[0] - wide, p_ground[0], ground[1] + wide, tpl.ROW_HEIGHT + tpl.LI_RAIL_HALF)
    canvas.li(ground_2[0], -tpl.LI_RAIL_HALF, ground_2[1], n_ground_2[1] + wide)
    canvas.li(ground_2[0], p_ground_2[0] - wide, ground_2[1], tpl.ROW_HEIGHT + tpl.LI_RAIL_HALF)

    # inner node: both drains, bands over the rail contacts and a riser to the output gates' contact
    low_band = (snap(n_ground[1] + r.li_space), snap(n_ground[1] + r.li_space + r.li_width))
    high_band = (snap(p_ground[0] - r.li_space - r.li_width), snap(p_ground[0] - r.li_space))
    riser = (snap(out[0] - r.li_space - r.li_width), snap(out[0] - r.li_space))
    canvas.li(inner[0], n_inner[0] - wide, inner[1], low_band[1])
    canvas.li(inner[0], low_band[0], riser[1], low_band[1])
    canvas.li(riser[0], low_band[0], riser[1], high_band[1])
    canvas.li(inner[0], high_band[0], riser[1], high_band[1])
    canvas.li(inner[0], high_band[0], inner[1], p_inner[1] + wide)

    # contacts of A and of the output gates share one row between the bands
    pad_y = snap((low_band[1] + high_band[0]) / 2)
    a_x = snap(gate_a[0] - narrow_poly - half)
    neck = snap(gate_a[1] + r.poly_space + narrow_poly + r.licon_size + r.li_space)
    inner_x = snap(neck - r.li_space - half)
    canvas.licon(a_x, pad_y)
    canvas.rect("poly", a_x - half - narrow_poly, pad_y - half - wide_poly, gate_a[1], pad_y + half + wide_poly)
    canvas.licon(inner_x, pad_y)
    canvas.rect("poly", inner_x - half - narrow_poly, pad_y - half - wide_poly, gate_3[1], pad_y + half + wide_poly)
    canvas.li(inner_x - half, pad_y - half - wide, inner_x + half, pad_y + half + wide)
    # npc reaches the side and covers the kit's usual npc heights there (0.975 um to 1.345 um),
    # so that it merges with a kit neighbour's instead of meeting it across a gap
    grow = tpl.NPC_LICON_ENCLOSURE
    canvas.rect("npc", 0, min(KIT_NPC[0], pad_y - half - grow), inner_x + half + grow,
                max(KIT_NPC[1], pad_y + half + grow))

    # A: the pad's li, out to the mcon site on the track crossing (0.17, 1.19)
    pin_y = 1.19
    canvas.pin("A", 0.085, snap(low_band[1] + r.li_space), a_x + half + wide, snap(high_band[0] - r.li_space),
               label_at=(0.17, pin_y))

    # X: both drains, narrowed beside the inner contact; mcon site on (1.19, 1.87)
    n_out_top = low_band[1]
    p_out_bottom = high_band[0]
    canvas.li(out[0], centre(N_DIFF) - half - wide, max(out[1], neck + r.li_width), n_out_top)
    canvas.li(neck, n_out_top, neck + r.li_width, p_out_bottom)
    canvas.pin("X", out[0], p_out_bottom, max(out[1], neck + r.li_width), centre(P_DIFF) + half + wide,
               label_at=(1.19, 1.87))
    return canvas


GENERATORS = {
    "rulv_inv_1": draw_inv_1,
    "rulv_buf_2": draw_buf_2,
}


# vertical plan of the upper body of a double-height cell, mirrored about the middle rail (um)
UPPER_P_DIFF = (tpl.DOUBLE_HEIGHT - P_DIFF[1], tpl.DOUBLE_HEIGHT - P_DIFF[0])


def double_body(canvas, upper_lvtn=False):
    """Rails, wells, implants and markers of a double-height cell: VGND outside, VPWR in the middle."""
    width, top = canvas.width, tpl.DOUBLE_HEIGHT
    canvas.boundary()
    canvas.rails(y_rails_vgnd=(0.0, top), y_rails_vpwr=(tpl.ROW_HEIGHT,))

    # the upper body mirrors the lower one, so one nwell and one psdm span the middle rail
    canvas.nwell(tpl.NWELL_BOTTOM, top - tpl.NWELL_BOTTOM)
    canvas.rect("nsdm", 0, tpl.NSDM_BOTTOM, width, tpl.NSDM_TOP)
    canvas.rect("nsdm", 0, top - tpl.NSDM_TOP, width, top - tpl.NSDM_BOTTOM)
    canvas.rect("psdm", 0, tpl.PSDM_BOTTOM, width, top - tpl.PSDM_BOTTOM)

    # lvtn over the N side of each body that holds lvt gates; the middle rail needs no hvtp strip
    lvtn_body(canvas)
    if upper_lvtn:
        lvtn_body(canvas, mirrored=True)
    canvas.body_labels(vpb_y=tpl.ROW_HEIGHT, vnb_y=0.0)


def stub_mcon(canvas, span, centre_y):
    """An mcon on a contact column's li, with met1 around it; returns the met1 box."""
    r = canvas.rules
    half = r.mcon_size / 2
    narrow, wide = r.m1_mcon_enclosure
    x = centre(span)
    canvas.mcon(x, centre_y)
    return canvas.rect("m1", x - half - narrow, centre_y - half - wide, x + half + narrow, centre_y + half + wide)


def draw_stinv_1(sites=16):
    """Schmitt inverter: N devices in the lower body, P devices in the upper body, gates shared."""
    canvas = Canvas("rulv_stinv_1", sites, height=tpl.DOUBLE_HEIGHT)
    r = canvas.rules
    double_body(canvas)
    half = r.licon_size / 2
    wide = r.li_licon_enclosure[1]
    m1_narrow, m1_wide = r.m1_mcon_enclosure
    top_rail = tpl.DOUBLE_HEIGHT

    # main strips: MN1/MP1 (drain Y at the second column) and MN0/MP0, all gates on A
    left, right, main = columns("c" + "gc" * 10, 0.30)
    main_contacts, main_gates = main[0::2], main[1::2]
    # feedback strips MN2 and MP2 on diffusion of their own, gates on Y
    f_left, f_right, feedback = columns("c" + "gc" * 4, right + r.diff_space)
    f_contacts, f_gates = feedback[0::2], feedback[1::2]
    if f_right + r.diff_space / 2 > canvas.width:
        raise ValueError(f"rulv_stinv_1: {sites} sites are too narrow for {f_right} um of diffusion")

    # diffusion
    for x0, x1 in ((left, right), (f_left, f_right)):
        canvas.diffusion(x0, N_DIFF[0], x1, N_DIFF[1])
        canvas.diffusion(x0, UPPER_P_DIFF[0], x1, UPPER_P_DIFF[1])
    for span in main_contacts + f_contacts:
        for diff in (N_DIFF, UPPER_P_DIFF):
            contact_column(canvas, span, diff)

    # contact li heights on each strip
    n_low, n_high = centre(N_DIFF) - half - wide, centre(N_DIFF) + half + wide
    p_low, p_high = centre(UPPER_P_DIFF) - half - wide, centre(UPPER_P_DIFF) + half + wide
    x_strap = (snap(n_high + r.li_space), snap(n_high + r.li_space + r.li_width))
    z_strap = (snap(p_high + r.li_space), snap(p_high + r.li_space + r.li_width))

    # hub of Y on each body: a poly contact on the feedback gates, above the X and Z straps
    hub_x = 4.93
    low_hub_y = snap(x_strap[1] + r.li_space + half + wide)
    high_hub_y = snap(z_strap[1] + r.li_space + half + wide)
    pin_y = 1.53

    # gates: A from the lower N strip to the upper P strip, Y up to the upper hub
    narrow_poly, wide_poly = r.licon_poly_enclosure
    for gate in main_gates:
        canvas.gate(centre(gate), N_DIFF[0] - r.poly_endcap, UPPER_P_DIFF[1] + r.poly_endcap)
    for gate in f_gates:
        canvas.gate(centre(gate), N_DIFF[0] - r.poly_endcap, high_hub_y + half + wide_poly)

    # rails: VGND to the N sources of MN0, VPWR to the P sources of MP0
    for span in main_contacts[3:10:2]:
        canvas.li(span[0], -tpl.LI_RAIL_HALF, span[1], n_high)
        canvas.li(span[0], tpl.ROW_HEIGHT, span[1], p_high)

    # X strap: drains of MN0 and source of MN1, labelled
    x_columns = [main_contacts[index] for index in (0, 2, 4, 6, 8, 10)]
    for span in x_columns:
        canvas.li(span[0], n_low, span[1], x_strap[1])
    canvas.li(x_columns[0][0], x_strap[0], x_columns[-1][1], x_strap[1])
    canvas.label("li_label", "X", centre(main_contacts[4]), centre(x_strap))

    # feedback strap: the only wire from the source of MN2 to X
    for span in f_contacts[0::2]:
        canvas.li(span[0], n_low, span[1], x_strap[1])
    canvas.li(x_columns[-1][0], x_strap[0], f_contacts[-1][1], x_strap[1])

    # Z strap: drains of MP0 and source of MP1, labelled
    for span in x_columns:
        canvas.li(span[0], p_low, span[1], z_strap[1])
    canvas.li(x_columns[0][0], z_strap[0], x_columns[-1][1], z_strap[1])
    canvas.label("li_label", "Z", centre(main_contacts[4]), centre(z_strap))

    # feedback strap: the only wire from the source of MP2 to Z
    for span in f_contacts[0::2]:
        canvas.li(span[0], p_low, span[1], z_strap[1])
    canvas.li(x_columns[-1][0], z_strap[0], f_contacts[-1][1], z_strap[1])

    # drains of MN2 up to VPWR and of MP2 up to the top VGND, in met1 over the straps
    stub_n = snap(n_high - half)
    stub_p = snap(p_high - half)
    for span in f_contacts[1::2]:
        canvas.li(span[0], n_low, span[1], n_high)
        box = stub_mcon(canvas, span, stub_n)
        canvas.rect("m1", box[0], box[1], box[2], tpl.ROW_HEIGHT)
        canvas.li(span[0], p_low, span[1], p_high)
        box = stub_mcon(canvas, span, stub_p)
        canvas.rect("m1", box[0], box[1], box[2], top_rail)

    # Y hubs: poly contact on a bar across the feedback gates, with li and an mcon
    for hub_y in (low_hub_y, high_hub_y):
        canvas.poly_contact(hub_x, hub_y)
        canvas.rect("poly", hub_x, hub_y - half - wide_poly, f_gates[-1][1], hub_y + half + wide_poly)
        canvas.mcon(hub_x, hub_y)
        canvas.rect("m1", hub_x - half - m1_narrow, hub_y - half - m1_wide, hub_x + half + m1_narrow, hub_y + half + m1_wide)

    # Y drains of MN1 and MP1 in met1 over the straps to the hubs
    y_column = main_contacts[1]
    for low, high, stub_y, hub_y in ((n_low, n_high, stub_n, low_hub_y), (p_low, p_high, stub_p, high_hub_y)):
        canvas.li(y_column[0], low, y_column[1], high)
        box = stub_mcon(canvas, y_column, stub_y)
        canvas.rect("m1", box[0], box[1], box[2], hub_y + half + m1_wide)
        canvas.rect("m1", box[0], hub_y - half - m1_wide, hub_x, hub_y + half + m1_wide)

    # output pin: the lower hub's li, stretched over the mcon site at (4.93, 1.53)
    canvas.pin("Y", hub_x - half, low_hub_y - half - wide, hub_x + half, pin_y + half + wide,
               label_at=(hub_x, pin_y))
    canvas.li(hub_x - half, high_hub_y - half - wide, hub_x + half, high_hub_y + half + wide)

    # input: a poly bar across the A gates at the pin's height, contact on track (2.55, 1.87)
    # the contact fills the space between two gates, because a pad beside a gate would sit too close
    a_x, a_y = 2.89, 1.87
    canvas.rect("poly", centre(main_gates[0]) - tpl.UNIT_L / 2, a_y - half - wide_poly + 0.09,
                centre(main_gates[-1]) + tpl.UNIT_L / 2, a_y + half + wide_poly - 0.09)
    canvas.poly_contact(a_x, a_y)
    canvas.rect("poly", main_gates[5][0], a_y - half - wide_poly, main_gates[6][1], a_y + half + wide_poly)
    canvas.pin("A", a_x - half, a_y - half - wide, a_x + half, a_y + half + wide)
    return canvas


GENERATORS["rulv_stinv_1"] = draw_stinv_1


def draw_clkbuf_8(sites=8, first_fingers=3, output_p=8):
    """Clock buffer on unithddbl: input stage on the left, output columns through both bodies.

    The output gates run the full height, so each column holds an N and a P finger in each body.
    The input stage has two gates in the lower body, and one or both of them run the full height
    for three or four fingers a side. The output's drains in the two bodies meet through a poly
    jumper at the right end, under the middle VPWR rail, because li1 and met1 cannot cross that rail.
    """
    if first_fingers not in (2, 3, 4) or output_p not in (7, 8):
        raise ValueError(f"rulv_clkbuf_8: no layout for {first_fingers} input fingers and {output_p} output P fingers")
    first_full, upper_out_p = first_fingers - 2, output_p - 4
    canvas = Canvas("rulv_clkbuf_8", sites, height=tpl.DOUBLE_HEIGHT)
    r = canvas.rules
    double_body(canvas, upper_lvtn=True)
    half = r.licon_size / 2
    wide = r.li_licon_enclosure[1]
    narrow_poly, wide_poly = r.licon_poly_enclosure
    top = tpl.DOUBLE_HEIGHT
    space = r.licon_gate_space

    # columns: rail, A, mid, A, rail | out, X, out, rail, out, X, out, rail
    x = 0.135 + 0.04
    spans = []
    gaps = [space, space, space, 0.075, 0.06, space, space, space, space, space,
            snap(0.04 + r.poly_diff_space), space]
    for index in range(13):
        width = r.licon_size if index % 2 == 0 else tpl.UNIT_L
        spans.append((snap(x), snap(x + width)))
        if index < len(gaps):
            x += width + gaps[index]
    rail_0, gate_a1, mid, gate_a2, rail_1, gate_o1, out_1, gate_o2, rail_2, gate_o3, out_2, gate_o4, rail_3 = spans
    out_gates = (gate_o1, gate_o2, gate_o3, gate_o4)
    diff_end = snap(rail_3[1] + 0.04)
    upper_start = snap((rail_0, mid, rail_1)[2 - first_full][0] - 0.04)
    upper_p_end = diff_end if upper_out_p == 4 else snap(out_2[1] + 0.04)
    upper_n, upper_p = (snap(top - N_DIFF[1]), snap(top - N_DIFF[0])), (snap(top - P_DIFF[1]), snap(top - P_DIFF[0]))

    # diffusion: both stages in the lower body, the output and the full-height input gates' in the upper
    canvas.diffusion(0.135, N_DIFF[0], diff_end, N_DIFF[1])
    canvas.diffusion(0.135, P_DIFF[0], diff_end, P_DIFF[1])
    canvas.diffusion(upper_start, upper_n[0], diff_end, upper_n[1])
    canvas.diffusion(upper_start, upper_p[0], upper_p_end, upper_p[1])
    for index, gate in enumerate((gate_a2, gate_a1)):
        high = upper_n[1] if index < first_full else P_DIFF[1]
        canvas.gate(centre(gate), N_DIFF[0] - r.poly_endcap, high + r.poly_endcap)
    for gate in out_gates:
        canvas.gate(centre(gate), N_DIFF[0] - r.poly_endcap, upper_n[1] + r.poly_endcap)

    def body(y0, y1, mirrored):
        return (snap(top - y1), snap(top - y0)) if mirrored else (snap(y0), snap(y1))

    # rail contacts at the strips' outer edges, with the wide li enclosure across where the diffusion allows
    def rail_column(span, mirrored, across):
        gap = 0.04 if across else 0.06
        rail_n = top if mirrored else 0.0
        n_licon = body(N_DIFF[0] + gap, N_DIFF[0] + gap + r.licon_size, mirrored)
        p_licon = body(P_DIFF[1] - gap - r.licon_size, P_DIFF[1] - gap, mirrored)
        for licon, rail in ((n_licon, rail_n), (p_licon, tpl.ROW_HEIGHT)):
            canvas.licon(centre(span), centre(licon))
            grow_x = wide if across else 0
            grow_y = 0 if across else wide
            low = min(licon[0] - grow_y, rail - tpl.LI_RAIL_HALF)
            high = max(licon[1] + grow_y, rail + tpl.LI_RAIL_HALF)
            canvas.li(span[0] - grow_x, low, span[1] + grow_x, high)

    for mirrored in (False, True):
        if not mirrored or first_full == 2:
            rail_column(rail_0, mirrored, across=False)
        rail_column(rail_1, mirrored, across=not mirrored or first_full > 0)
        rail_column(rail_2, mirrored, across=False)
        rail_column(rail_3, mirrored, across=False)

    # one row of poly contacts between the strips in each body, kept 0.17 um of li from the rail contacts
    band = (snap(N_DIFF[0] + 0.04 + r.licon_size + 2 * r.li_space + r.li_width),
            snap(P_DIFF[1] - 0.04 - r.licon_size - 2 * r.li_space - r.li_width))
    pad_y = snap((band[0] + band[1]) / 2)
    neck = snap(gate_a2[1] + r.poly_space + narrow_poly + r.licon_size + r.li_space)
    mid_x = snap(neck - r.li_space - half)
    jumper_x = snap(diff_end + 0.19 + half)

    for mirrored in (False, True):
        y_pad = top - pad_y if mirrored else pad_y
        n_drain = body(centre(N_DIFF) - half - wide, centre(N_DIFF) + half + wide, mirrored)
        p_drain = body(centre(P_DIFF) - half - wide, centre(P_DIFF) + half + wide, mirrored)
        drains = (min(n_drain[0], p_drain[0]), max(n_drain[1], p_drain[1]))
        pad_band = body(band[0], band[1], mirrored)
        has_mid = not mirrored or first_full > 0
        n_diff, p_diff = (upper_n, upper_p) if mirrored else (N_DIFF, P_DIFF)

        # drain contacts in the middle of their diffusion
        for span in (mid,) * has_mid + (out_1, out_2):
            contact_column(canvas, span, n_diff)
            contact_column(canvas, span, p_diff)

        # mid: the input stage's drains up their column, across to a contact on the output gates
        if has_mid:
            canvas.li(mid[0], drains[0], mid[1], drains[1])
            canvas.li(mid[0], y_pad - half, mid_x + half, y_pad + half)
            canvas.licon(mid_x, y_pad)
            canvas.li(mid_x - half, y_pad - half - wide, mid_x + half, y_pad + half + wide)
            canvas.rect("poly", mid_x - half - narrow_poly, y_pad - half - wide_poly, gate_o4[1],
                        y_pad + half + wide_poly)

        # X: the first drain column narrowed beside the mid contact, and a band to the jumper
        if has_mid:
            below = body(band[0] - r.li_space, band[0] - r.li_space, mirrored)[0]
            above = body(band[1] + r.li_space, band[1] + r.li_space, mirrored)[0]
            canvas.li(out_1[0], drains[0], neck + r.li_width, min(below, above))
            canvas.li(out_1[0], max(below, above), neck + r.li_width, drains[1])
            canvas.li(neck, drains[0], neck + r.li_width, drains[1])
            band_left = neck
        else:
            canvas.li(out_1[0], drains[0], out_1[1], drains[1])
            band_left = out_1[0]
        canvas.li(out_2[0], drains[0], out_2[1], drains[1])
        if mirrored:
            canvas.li(band_left, pad_band[0], jumper_x + half, pad_band[1])
        else:
            canvas.pin("X", band_left, pad_band[0], jumper_x + half, pad_band[1], label_at=(2.55, 1.19))

        # jumper contact
        canvas.licon(jumper_x, y_pad)
        canvas.li(jumper_x - half, y_pad - half - wide, jumper_x + half, y_pad + half + wide)

    # A: pad left of the first gate, a bar across the mid column to the second
    a_x = snap(gate_a1[0] - narrow_poly - half)
    canvas.licon(a_x, pad_y)
    canvas.rect("poly", a_x - half - narrow_poly, pad_y - half - wide_poly, gate_a1[1], pad_y + half + wide_poly)
    canvas.rect("poly", gate_a1[1], pad_y - r.poly_width / 2, gate_a2[0], pad_y + r.poly_width / 2)
    canvas.pin("A", 0.085, band[0], a_x + half + wide, band[1], label_at=(0.17, 1.19))

    # jumper: a poly strip between the two contacts, clear of every diffusion
    canvas.rect("poly", jumper_x - half - narrow_poly, pad_y - half - wide_poly,
                jumper_x + half + narrow_poly, top - pad_y + half + wide_poly)

    # npc across the cell at both contact rows, covering the kit's own npc heights at the sides
    grow = tpl.NPC_LICON_ENCLOSURE
    low_npc = (min(KIT_NPC[0], pad_y - half - grow), max(KIT_NPC[1], pad_y + half + grow))
    canvas.rect("npc", 0, low_npc[0], canvas.width, low_npc[1])
    canvas.rect("npc", 0, top - low_npc[1], canvas.width, top - low_npc[0])
    return canvas


GENERATORS["rulv_clkbuf_8"] = draw_clkbuf_8


# Rows of the middle of a single-height body (um). Rail contacts sit low in the N strip and high in the
# P strip, so that three li rows cross between them: a low and a high band, and a pad row whose contacts
# sit on the met1 track at y = 1.19 um. The high row holds the track at y = 1.53 um.
RAIL_LICON_GAP = 0.04
END_LICON_GAP = 0.06
ROW_PAD = (1.105, 1.275)
ROW_HIGH = (1.445, 1.615)
ROW_LOW = (snap(N_DIFF[0] + RAIL_LICON_GAP + 0.17 + 0.17), snap(N_DIFF[0] + RAIL_LICON_GAP + 0.17 + 0.34))
PAD_Y = 1.19


def single_body(canvas, lvtn=True, hvtp_bottom=tpl.HVTP_STRIP[0]):
    """Rails, wells, implants and markers of a single-height cell, with lvtn or without it.

    A cell of hvt pull-ups draws hvtp from hvtp_bottom up to its VPWR edge, which covers the strip.
    """
    width = canvas.width
    canvas.boundary()
    canvas.rails()
    canvas.nwell(tpl.NWELL_BOTTOM, tpl.NWELL_TOP)
    canvas.rect("nsdm", 0, tpl.NSDM_BOTTOM, width, tpl.NSDM_TOP)
    canvas.rect("psdm", 0, tpl.PSDM_BOTTOM, width, tpl.PSDM_TOP)
    if lvtn:
        lvtn_body(canvas)
    canvas.rect("hvtp", 0, hvtp_bottom, width, tpl.HVTP_STRIP[1])
    canvas.body_labels(vpb_y=tpl.ROW_HEIGHT, vnb_y=0.0)


def rail_contact(canvas, span, diff, rail, end=False):
    """A licon at the rail's edge of a strip, with li 0.08 wider on each side and down or up to the rail."""
    r = canvas.rules
    wide = r.li_licon_enclosure[1]
    gap = END_LICON_GAP if end else RAIL_LICON_GAP
    if rail == "VGND":
        low = snap(diff[0] + gap)
        licon = canvas.licon(centre(span), low + r.licon_size / 2)
        canvas.li(span[0] - wide, -tpl.LI_RAIL_HALF, span[1] + wide, licon[3])
    else:
        high = snap(diff[1] - gap)
        licon = canvas.licon(centre(span), high - r.licon_size / 2)
        canvas.li(span[0] - wide, licon[1], span[1] + wide, tpl.ROW_HEIGHT + tpl.LI_RAIL_HALF)
    return licon


def drain_li(canvas, span, diff):
    """The li of a licon in the middle of a unit finger: its column's height range (y0, y1)."""
    wide = canvas.rules.li_licon_enclosure[1]
    half = canvas.rules.licon_size / 2
    contact_column(canvas, span, diff)
    return snap(centre(diff) - half - wide), snap(centre(diff) + half + wide)


def gate_pad(canvas, x, gates):
    """A poly contact on the pad row at x, with a poly bar across the gates it drives."""
    r = canvas.rules
    half = r.licon_size / 2
    narrow, wide = r.licon_poly_enclosure
    canvas.poly_contact(x, PAD_Y, npc=False)
    canvas.rect("poly", min(gates[0][0], x - half - narrow), PAD_Y - half - wide,
                max(gates[-1][1], x + half + narrow), PAD_Y + half + wide)
    return npc_box(x)


def npc_box(x):
    grow = tpl.NPC_LICON_ENCLOSURE
    half = 0.085
    return (snap(x - half - grow), snap(PAD_Y - half - grow), snap(x + half + grow), snap(PAD_Y + half + grow))


def draw_npc(canvas, boxes):
    """npc around the poly contacts; a box within npc spacing of a side is stretched to the side over the
    kit's own npc heights, so that it merges with a kit neighbour's."""
    space = 0.27
    for x0, y0, x1, y1 in boxes:
        if x0 < space:
            x0, y0, y1 = 0, min(y0, KIT_NPC[0]), max(y1, KIT_NPC[1])
        if canvas.width - x1 < space:
            x1, y0, y1 = canvas.width, min(y0, KIT_NPC[0]), max(y1, KIT_NPC[1])
        canvas.rect("npc", x0, y0, x1, y1)


def input_pad(canvas, x, gates):
    """Pin A: a poly contact at x on the pad row, its bar across the gates, npc and the pin's li1 pad."""
    half, wide = canvas.rules.licon_size / 2, canvas.rules.li_licon_enclosure[1]
    draw_npc(canvas, [gate_pad(canvas, x, gates)])
    return pin_label(canvas, "A", (x - half - wide, ROW_PAD[0], x + half + wide, ROW_PAD[1]))


def pin_label(canvas, net, box):
    """Draw box as the pin of net, labelled on its first met1 track crossing."""
    sites = track_sites(box[0], box[2], box[1], box[3])
    if not sites:
        raise ValueError(f"{canvas.name}: pin {net} at {box} holds no mcon site on a met1 track crossing")
    return canvas.pin(net, *box, label_at=sites[0])


def draw_inv_4(sites=5):
    """Inverter of four unit fingers a side; A's contact sits between the middle gates, Y joins its two
    drain columns in the high row."""
    canvas = Canvas("rulv_inv_4", sites)
    r = canvas.rules
    single_body(canvas)
    left, right, placed = columns("cgcgcgcgc", 0.165)
    contacts, gates = placed[0::2], placed[1::2]

    # diffusion and gates
    canvas.diffusion(left, N_DIFF[0], right, N_DIFF[1])
    canvas.diffusion(left, P_DIFF[0], right, P_DIFF[1])
    for gate in gates:
        canvas.gate(centre(gate), N_DIFF[0] - r.poly_endcap, P_DIFF[1] + r.poly_endcap)

    # sources to the rails
    for index in (0, 2, 4):
        end = index in (0, 4)
        rail_contact(canvas, contacts[index], N_DIFF, "VGND", end)
        rail_contact(canvas, contacts[index], P_DIFF, "VPWR", end)

    # Y: both drain columns full height, joined in the high row
    for index in (1, 3):
        low, _ = drain_li(canvas, contacts[index], N_DIFF)
        _, high = drain_li(canvas, contacts[index], P_DIFF)
        canvas.li(contacts[index][0], low, contacts[index][1], high)
    pin_label(canvas, "Y", (contacts[1][0], ROW_HIGH[0], contacts[3][1], ROW_HIGH[1]))

    # A: one contact between the middle gates, a poly bar across all four
    input_pad(canvas, centre(contacts[2]), gates)
    return canvas


GENERATORS["rulv_inv_4"] = draw_inv_4


# the hvt inverter's pull-up: fingers of pfet_01v8_hvt for its one nfet_01v8 finger
HVT_P_FINGERS = 6


def draw_invhvt_1(sites=7, p_fingers=HVT_P_FINGERS):
    """Inverter of one nfet_01v8 finger and six pfet_01v8_hvt fingers, without lvtn.

    hvtp covers the P side from the kit's band height up to VPWR, as the kit's own cells draw it.
    The N finger shares the gate of the fourth P finger, and its drain sits under a P drain column.
    """
    if p_fingers != HVT_P_FINGERS:
        raise ValueError(f"rulv_invhvt_1: no layout for {p_fingers} P fingers")
    canvas = Canvas("rulv_invhvt_1", sites)
    r = canvas.rules
    single_body(canvas, lvtn=False, hvtp_bottom=tpl.KIT_HVTP_BOTTOM)
    half = r.licon_size / 2
    left, right, placed = columns("c" + "gc" * p_fingers, 0.195)
    contacts, gates = placed[0::2], placed[1::2]

    # P strip across the cell, N strip of one finger under the fourth gate
    shared = 3
    n_left, n_right = snap(contacts[shared][0] - r.licon_diff_enclosure[0]), snap(contacts[shared + 1][1] + r.licon_diff_enclosure[0])
    canvas.diffusion(left, P_DIFF[0], right, P_DIFF[1])
    canvas.diffusion(n_left, N_DIFF[0], n_right, N_DIFF[1])
    bar_low = PAD_Y - half - r.licon_poly_enclosure[1]
    for index, gate in enumerate(gates):
        bottom = N_DIFF[0] - r.poly_endcap if index == shared else bar_low
        canvas.gate(centre(gate), bottom, P_DIFF[1] + r.poly_endcap)

    # sources: P to VPWR, N to VGND
    for index in range(0, len(contacts), 2):
        rail_contact(canvas, contacts[index], P_DIFF, "VPWR", end=index in (0, len(contacts) - 1))
    rail_contact(canvas, contacts[shared + 1], N_DIFF, "VGND", end=True)

    # Y: P drains down to the high row, the shared column on to the N drain
    drains = contacts[1::2]
    for span in drains:
        _, high = drain_li(canvas, span, P_DIFF)
        low = ROW_HIGH[0]
        if span == contacts[shared]:
            low, _ = drain_li(canvas, span, N_DIFF)
        canvas.li(span[0], low, span[1], high)
    pin_label(canvas, "Y", (drains[0][0], ROW_HIGH[0], drains[-1][1], ROW_HIGH[1]))

    # A: one contact between the second and third gates, a poly bar across all of them
    input_pad(canvas, centre(contacts[2]), gates)
    return canvas


GENERATORS["rulv_invhvt_1"] = draw_invhvt_1


# the buffer's output stage, and the input stages that its generator can draw in 12 sites
BUF_8_OUTPUT = 8
BUF_8_FIRST = (1, 2, 3)
BUF_8_CHOSEN = 3
SIDE_MARGIN = 0.165


def buf_8_plan(first):
    """Kinds of the contact columns from left to right: input stage, shared rail, output stage."""
    if first not in BUF_8_FIRST:
        raise ValueError(f"rulv_buf_8: no layout for {first} input fingers")
    lead = ["inner", "rail"] if first % 2 else ["rail", "inner"]
    return [lead[index % 2] for index in range(first)] + ["rail"] + ["out", "rail"] * (BUF_8_OUTPUT // 2)


def draw_buf_8(sites=None, first=BUF_8_CHOSEN):
    """Buffer of an input stage of one to three fingers a side and an output stage of eight, on one strip.

    The stages share a rail column. A's contact sits on the input stage's first rail column, or left of
    the strip for one finger. The inner node runs in the pad row to a contact between the second and third
    output gates, so the first output column is split there and X joins its columns in the low and high rows.
    """
    plan = buf_8_plan(first)
    r = tpl.rules()
    half, wide = r.licon_size / 2, r.li_licon_enclosure[1]

    # horizontal plan: A beside the strip for one finger, else a rail column near a met1 track
    if first == 1:
        a_x = snap(0.085 + half + wide)
        left = snap(a_x + half + wide + r.li_space - r.licon_diff_enclosure[0])
    elif first == 2:
        left = SIDE_MARGIN
    else:
        left = snap(0.85 - (r.licon_diff_enclosure[0] + r.licon_size + 2 * r.licon_gate_space + tpl.UNIT_L + half))
    diff_left, diff_right, placed = columns("c" + "gc" * (len(plan) - 1), left)
    contacts, gates = placed[0::2], placed[1::2]
    minimum = math.ceil((diff_right + SIDE_MARGIN) / tpl.SITE_WIDTH - 1e-9)
    sites = sites or minimum
    if sites < minimum:
        raise ValueError(f"rulv_buf_8: {first} input fingers need {minimum} sites, not {sites}")
    canvas = Canvas("rulv_buf_8", sites)
    single_body(canvas)

    # diffusion and gates
    canvas.diffusion(diff_left, N_DIFF[0], diff_right, N_DIFF[1])
    canvas.diffusion(diff_left, P_DIFF[0], diff_right, P_DIFF[1])
    for gate in gates:
        canvas.gate(centre(gate), N_DIFF[0] - r.poly_endcap, P_DIFF[1] + r.poly_endcap)
    input_gates, output_gates = gates[:first], gates[first:]

    # rail columns of both stages
    last = len(contacts) - 1
    for index, kind in enumerate(plan):
        if kind == "rail":
            end = index in (0, last)
            rail_contact(canvas, contacts[index], N_DIFF, "VGND", end)
            rail_contact(canvas, contacts[index], P_DIFF, "VPWR", end)

    # inner node: its columns full height, joined in the low row, and on in the pad row to the output gates
    inner = [index for index, kind in enumerate(plan) if kind == "inner"]
    for index in inner:
        low, _ = drain_li(canvas, contacts[index], N_DIFF)
        _, high = drain_li(canvas, contacts[index], P_DIFF)
        canvas.li(contacts[index][0], low, contacts[index][1], high)
    if len(inner) > 1:
        canvas.li(contacts[inner[0]][0], ROW_LOW[0], contacts[inner[-1]][1], ROW_LOW[1])
    out_x = centre(contacts[first + 2])
    canvas.li(contacts[inner[-1]][0], ROW_PAD[0], out_x + half + wide, ROW_PAD[1])
    npc = [gate_pad(canvas, out_x, output_gates)]

    # X: the first output column split around the pad row, the others full height, both rows across
    outputs = [index for index, kind in enumerate(plan) if kind == "out"]
    for index in outputs:
        low, _ = drain_li(canvas, contacts[index], N_DIFF)
        _, high = drain_li(canvas, contacts[index], P_DIFF)
        if index == outputs[0]:
            canvas.li(contacts[index][0], low, contacts[index][1], ROW_LOW[1])
            canvas.li(contacts[index][0], ROW_HIGH[0], contacts[index][1], high)
        else:
            canvas.li(contacts[index][0], low, contacts[index][1], high)
    x_span = (contacts[outputs[0]][0], contacts[outputs[-1]][1])
    canvas.li(x_span[0], ROW_LOW[0], x_span[1], ROW_LOW[1])
    pin_label(canvas, "X", (x_span[0], ROW_HIGH[0], x_span[1], ROW_HIGH[1]))

    # A: its contact and a poly bar across the input gates
    if first == 1:
        pad = (0.085, a_x + half + wide)
    else:
        rail = plan.index("rail")
        a_x = centre(contacts[rail])
        pad = (0.085 if rail == 0 else a_x - half - wide, a_x + half + wide)
    npc.append(gate_pad(canvas, a_x, input_gates))
    draw_npc(canvas, npc)
    pin_label(canvas, "A", (pad[0], ROW_PAD[0], pad[1], ROW_PAD[1]))
    return canvas


GENERATORS["rulv_buf_8"] = draw_buf_8
