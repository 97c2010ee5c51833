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


# vertical plan of the upper body of a double-height cell, mirrored about the middle rail (um)
UPPER_P_DIFF = (tpl.DOUBLE_HEIGHT - P_DIFF[1], tpl.DOUBLE_HEIGHT - P_DIFF[0])


def double_body(canvas):
    """Rails, wells, implants and markers of a double-height cell: VGND outside, VPWR in the middle."""
    width, top = canvas.width, tpl.DOUBLE_HEIGHT
    canvas.boundary()
    canvas.rails(y_rails_vgnd=(0.0, top), y_rails_vpwr=(tpl.ROW_HEIGHT,))

    # the upper body mirrors the lower one, so one nwell and one psdm span the middle rail
    canvas.nwell(tpl.NWELL_BOTTOM, top - tpl.NWELL_BOTTOM)
    canvas.rect("nsdm", 0, tpl.NSDM_BOTTOM, width, tpl.NSDM_TOP)
    canvas.rect("nsdm", 0, top - tpl.NSDM_TOP, width, top - tpl.NSDM_BOTTOM)
    canvas.rect("psdm", 0, tpl.PSDM_BOTTOM, width, top - tpl.PSDM_BOTTOM)

    # lvtn at the single-height cell's heights in both bodies, so that it meets every neighbour's
    canvas.rect("lvtn", 0, 0, width, LVTN_TOP)
    canvas.rect("lvtn", 0, top - LVTN_TOP, width, top)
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
