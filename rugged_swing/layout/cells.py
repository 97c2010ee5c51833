# Cell generators
from .. import template as tpl
from .draw import Canvas, snap

# vertical plan of a single-height body (um)
N_DIFF = (0.235, 0.235 + tpl.UNIT_W)
P_DIFF = (2.485 - tpl.UNIT_W, 2.485)
LVTN_TOP = 0.87


def row_body(canvas):
    """Rails, wells, implants and markers of a single-height cell."""
    width = canvas.width
    canvas.boundary()
    canvas.rails()
    canvas.nwell(tpl.NWELL_BOTTOM, tpl.NWELL_TOP)
    canvas.rect("nsdm", 0, tpl.NSDM_BOTTOM, width, tpl.NSDM_TOP)
    canvas.rect("psdm", 0, tpl.PSDM_BOTTOM, width, tpl.PSDM_TOP)
    # lvtn reaches both sides so that it abuts its neighbours' without a gap
    canvas.rect("lvtn", 0, 0, width, LVTN_TOP)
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
    canvas = Canvas("rulv_buf_2", sites)
    r = canvas.rules
    row_body(canvas)
    half = r.licon_size / 2
    wide = r.li_licon_enclosure[1]
    left, right, spans = columns("cgcgcgc", 0.16)
    inner, gate_a, ground, gate_2, out, gate_3, ground_2 = spans

    # diffusion and gates
    canvas.diffusion(left, N_DIFF[0], right, N_DIFF[1])
    canvas.diffusion(left, P_DIFF[0], right, P_DIFF[1])
    for gate in (gate_a, gate_2, gate_3):
        canvas.gate(centre(gate), N_DIFF[0] - r.poly_endcap, P_DIFF[1] + r.poly_endcap)
    for span in spans[0::2]:
        for diff in (N_DIFF, P_DIFF):
            contact_column(canvas, span, diff)

    # sources to the rails, with the wide li enclosure across so that they stay short
    for span in (ground, ground_2):
        canvas.li(span[0] - wide, -tpl.LI_RAIL_HALF, span[1] + wide, centre(N_DIFF) + half)
        canvas.li(span[0] - wide, centre(P_DIFF) - half, span[1] + wide, tpl.ROW_HEIGHT + tpl.LI_RAIL_HALF)

    # band heights between the two diffusions
    n_li_top = centre(N_DIFF) + half
    jog = (snap(n_li_top + r.li_space), snap(n_li_top + r.li_space + r.li_width))
    inner_band = (snap(jog[1] + r.li_space), snap(jog[1] + r.li_space + r.licon_size))
    pin_y = 1.53
    pad_y = snap(inner_band[1] + wide + r.poly_space + wide + half)
    pad_y = max(pad_y, pin_y)

    # input pad on gate A at track x = 0.51
    a_x = 0.51
    a_pad = canvas.poly_contact(a_x, pad_y, npc=False)
    canvas.rect("poly", min(a_pad[0], gate_a[0]), a_pad[1], max(a_pad[2], gate_a[1]), a_pad[3])
    a_li = canvas.pin("A", a_x - half, min(pad_y - half - wide, pin_y - half), a_x + half,
                      max(pad_y + half + wide, pin_y + half), label_at=(a_x, pin_y))

    # internal node: the output gates' contact below the input pad
    inner_pad_x = centre(gate_2)
    inner_pad = canvas.poly_contact(inner_pad_x, centre(inner_band), npc=False)
    # the same poly bar joins the two output gates
    canvas.rect("poly", gate_2[0], inner_pad[1], gate_3[1], inner_pad[3])
    canvas.li(inner[0], inner_band[0], inner_pad_x + half + wide, inner_band[1])
    # one npc box over both poly contacts, because two would sit closer than npc spacing
    grow = tpl.NPC_LICON_ENCLOSURE
    canvas.rect("npc", a_x - half - grow, inner_band[0] - grow, inner_pad_x + half + grow, pad_y + half + grow)

    # internal node's drain column, stepped towards the side beside the input pad
    step = (snap(a_li[0] - r.li_space - r.li_width), snap(a_li[0] - r.li_space))
    below = snap(a_li[1] - r.li_space)
    above = snap(a_li[3] + r.li_space)
    canvas.li(inner[0], centre(N_DIFF) - half - wide, inner[1], below)
    canvas.li(step[0], below - r.li_width, step[1], above + r.li_width)
    canvas.li(inner[0], above, inner[1], centre(P_DIFF) + half + wide)

    # output: from the nfet drain up, round the internal node's contact at the far column, to the pfet drain
    canvas.li(out[0], centre(N_DIFF) - half - wide, out[1], jog[1])
    canvas.li(out[0], jog[0], ground_2[1], jog[1])
    # the top step covers an mcon on the track crossing (1.19, 1.53)
    step_top = max(snap(inner_band[1] + r.li_space + r.li_width), snap(pin_y + half))
    canvas.li(ground_2[0], jog[0], ground_2[1], step_top)
    canvas.li(out[0], inner_band[1] + r.li_space, ground_2[1], step_top)
    canvas.pin("X", out[0], inner_band[1] + r.li_space, out[1], centre(P_DIFF) + half + wide,
               label_at=(1.19, pin_y))
    return canvas


GENERATORS = {
    "rulv_inv_1": draw_inv_1,
    "rulv_buf_2": draw_buf_2,
}
