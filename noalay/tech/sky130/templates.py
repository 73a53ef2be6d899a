"""SKY130 device templates"""
from laygo2.object.template import UserDefinedTemplate

from . import rules as r
from .devices import DEVICES, check_mos
from .drawing import Drawing, contact_stack, snap
from .resistor import res_template

GATE_START = r.DIFF_ENC_LICON_END + r.LICON + r.LICON_GATE_SP  # diffusion end to the first gate
GATE_BAR_GAP = 250     # diffusion top to gate bar: poly.4 asks 75; room for licon.14 and npc
GATE_BAR_H = 2 * r.POLY_ENC_LICON + r.LICON
SOURCE_STRAP_TOP = -200  # below the gate end caps (poly.8) and clear of the drain columns
STRAP_H = r.MCON + 2 * r.M1_ENC_MCON_END
COL_M1_W = r.VIA + 2 * r.M1_ENC_VIA  # contact-column met1, wide enough for the drain via
LI_EXT = 85            # li past the contact stack: li.5 asks 80; 85 keeps li.6's area at W = 0.42


def contact_column(d, xc, w_nm):
    """licon, li and mcon stacks of one contact column of a diffusion w_nm high, centred on xc.

    Returns the bottom and top of met1 that covers the mcons with m1.5's end enclosure.
    """
    h = r.LICON // 2
    n_ct, y_ct = contact_stack(w_nm, r.LICON, r.LICON_SP, r.DIFF_ENC_LICON_END)
    stack = n_ct * (r.LICON + r.LICON_SP) - r.LICON_SP
    n_mc, y_mc = contact_stack(stack, r.MCON, r.MCON_SP, 0)
    mstack = n_mc * (r.MCON + r.MCON_SP) - r.MCON_SP
    for k in range(n_ct):
        y = y_ct + k * (r.LICON + r.LICON_SP)
        d.rect("licon1", xc - h, y, xc + h, y + r.LICON)
    d.rect("li1", xc - h, y_ct - LI_EXT, xc + h, y_ct + stack + LI_EXT)
    for k in range(n_mc):
        y = y_ct + y_mc + k * (r.MCON + r.MCON_SP)
        d.rect("mcon", xc - h, y, xc + h, y + r.MCON)
    return y_ct + y_mc - r.M1_ENC_MCON_END, y_ct + y_mc + mstack + r.M1_ENC_MCON_END


def column_pitch(l_nm):
    """Gate pitch of a row: gate, two contact-to-gate spaces (licon.11) and a contact."""
    return l_nm + 2 * r.LICON_GATE_SP + r.LICON


def gate_context(l_nm, n_gates):
    """(sa, sb) of each gate of one diffusion, nm: its distances to the diffusion's left and right ends."""
    P = column_pitch(l_nm)
    return [(GATE_START + j * P, GATE_START + (n_gates - 1 - j) * P) for j in range(n_gates)]


def draw_mos(device, w, l, nf=1, ports=True):
    """All shapes of one multi-finger transistor without its body tap.

    Bottom to top: source strap (met1), diffusion with nf gates between nf + 1 contact columns
    (sources even, drains odd), gate bar (poly) with its contact strap (met1). Drains join on
    a met2 strap across the diffusion, so no wire crosses another on one layer. Without ports
    the straps carry no pin or label. d.anchors gives the contact columns' x, the drain via's
    bottom y and the gate strap's middle y.
    """
    p = check_mos(device, w, l, nf)
    W, L, nf = p["w_nm"], p["l_nm"], p["nf"]
    dev = DEVICES[device]
    d = Drawing()

    # place the diffusion, contact columns and gates
    P = column_pitch(L)
    x_col = [r.DIFF_ENC_LICON_END + r.LICON // 2 + j * P for j in range(nf + 1)]
    x_gate = [sa for sa, _ in gate_context(L, nf)]
    diff_r = x_col[-1] + r.LICON // 2 + r.DIFF_ENC_LICON_END
    d.rect("diff", 0, 0, diff_r, W)

    # stack the contact columns
    h = r.LICON // 2
    y_via = snap(W / 2) - r.VIA // 2
    strap_bot = SOURCE_STRAP_TOP - STRAP_H
    for j, xc in enumerate(x_col):
        col_bot, col_top = contact_column(d, xc, W)
        col_bot, col_top = min(col_bot, y_via - r.M1_ENC_VIA), max(col_top, y_via + r.VIA + r.M1_ENC_VIA)
        source = j % 2 == 0
        d.rect("met1", xc - COL_M1_W // 2, strap_bot if source else col_bot, xc + COL_M1_W // 2, col_top)
        if not source:
            d.rect("via", xc - r.VIA // 2, y_via, xc + r.VIA // 2, y_via + r.VIA)

    # join the sources on met1 and the drains on met2
    src, drn = x_col[0::2], x_col[1::2]
    s_box = d.rect("met1", src[0] - COL_M1_W // 2, strap_bot, src[-1] + COL_M1_W // 2, SOURCE_STRAP_TOP)
    e = r.VIA // 2 + r.M2_ENC_VIA
    d_box = d.rect("met2", drn[0] - e, y_via - r.M2_ENC_VIA, drn[-1] + e, y_via + r.VIA + r.M2_ENC_VIA)

    # draw the gates and the gate bar above the diffusion
    bar_bot = W + GATE_BAR_GAP
    bar_top = bar_bot + GATE_BAR_H
    for xg in x_gate:
        d.rect("poly", xg, -r.POLY_EXT_DIFF, xg + L, bar_bot)
    d.rect("poly", x_gate[0], bar_bot, x_gate[-1] + L, bar_top)

    # Contact each gate at the grid point at or left of its middle: for L an odd multiple of
    # 5 nm the middle itself is off the 5 nm grid.
    yb = bar_bot + GATE_BAR_H // 2
    xgc = [xg + snap(L / 2) for xg in x_gate]
    for xc in xgc:
        d.rect("licon1", xc - h, yb - h, xc + h, yb + h)
        d.rect("mcon", xc - h, yb - h, xc + h, yb + h)
    d.rect("li1", xgc[0] - h - LI_EXT, yb - h, xgc[-1] + h + LI_EXT, yb + h)
    d.rect("npc", xgc[0] - h - r.NPC_ENC_LICON, yb - h - r.NPC_ENC_LICON,
           xgc[-1] + h + r.NPC_ENC_LICON, yb + h + r.NPC_ENC_LICON)
    g_ext = max(r.M1_ENC_MCON_END, 65)  # 65: a one-finger strap still meets m1.6's area
    g_box = d.rect("met1", xgc[0] - h - g_ext, yb - h - r.M1_ENC_MCON_END,
                   xgc[-1] + h + g_ext, yb + h + r.M1_ENC_MCON_END)

    # wrap implants and markers round the gates and the diffusion
    sdm = "nsdm" if dev["polarity"] == "n" else "psdm"
    e = r.SDM_ENC_DIFF
    d.rect(sdm, -e, -e, diff_r + e, W + e)
    e = r.LVTN_ENC_GATE
    d.rect("lvtn", x_gate[0] - e, -e, x_gate[-1] + L + e, W + e)
    if dev["thick_oxide"]:
        mark_native(d, x_gate, L, diff_r, W)

    # label the ports
    if ports:
        for net, layer, box in (("D", "met2", d_box), ("G", "met1", g_box), ("S", "met1", s_box)):
            d.pin(net, layer, box)
    d.anchors = dict(x_col=x_col, y_via=y_via, y_gate=yb, gate_strap=g_box)
    return d


def mark_native(d, x_gate, l_nm, diff_r, w_nm):
    """Native markers of one diffusion from x = 0 to diff_r, w_nm high: hvntm round it, areaid_lvid over each gate."""
    e = r.HVNTM_ENC_DIFF
    d.rect("hvntm", -e, -e, diff_r + e, w_nm + e)
    e = r.LVID_ENC_GATE
    for xg in x_gate:
        d.rect("areaid_lvid", xg - e, -e, xg + l_nm + e, w_nm + e)


def draw_tap(kind, length, thick_oxide=False, net="B", ports=True):
    """A contacted tap strip of a given diffusion length: kind 'p' (substrate) or 'n' (n-well)."""
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind {kind!r}: 'p' or 'n'")
    length = int(length)
    d = Drawing()
    height = r.LICON + 2 * r.DIFF_ENC_LICON_END
    d.rect("tap", 0, 0, length, height)

    # contact the strip: licon, li, mcon, met1
    n, x0 = contact_stack(length, r.LICON, r.LICON_SP, r.TAP_ENC_LICON_END)
    h = r.LICON // 2
    yc = height // 2
    xs = [x0 + h + k * (r.LICON + r.LICON_SP) for k in range(n)]
    for xc in xs:
        d.rect("licon1", xc - h, yc - h, xc + h, yc + h)
    d.rect("li1", xs[0] - h - LI_EXT, yc - h, xs[-1] + h + LI_EXT, yc + h)
    m, xm = contact_stack(xs[-1] - xs[0] + r.LICON, r.MCON, r.MCON_SP, 0)
    for k in range(m):
        x = xs[0] - h + xm + k * (r.MCON + r.MCON_SP)
        d.rect("mcon", x, yc - h, x + r.MCON, yc + h)
    e = max(r.M1_ENC_MCON_END, 65)
    box = d.rect("met1", xs[0] - h - e, yc - h - r.M1_ENC_MCON_END, xs[-1] + h + e, yc + h + r.M1_ENC_MCON_END)

    # wrap the implant, the well and the marker
    e = r.SDM_ENC_DIFF
    d.rect("psdm" if kind == "p" else "nsdm", -e, -e, length + e, height + e)
    if kind == "n":
        e = r.NWELL_ENC_NTAP
        ex, ey = (max(e, snap((r.NWELL_W - size) / 2 + r.GRID - 1)) for size in (length, height))
        d.rect("nwell", -ex, -ey, length + ex, height + ey)  # a lone strip's well still meets nwell.1
    if thick_oxide:
        e = r.HVI_MARGIN
        d.rect("hvi", -e, -e, length + e, height + e)
    if ports:
        d.pin(net, "met1", box)
    d.anchors = dict(strap=box)
    return d


def mos_template(device):
    """laygo2 template of one transistor kind; params: w, l (um), nf, ports."""
    def shapes(params):
        return draw_mos(device, params["w"], params["l"], params.get("nf", 1), params.get("ports", True))

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return shapes(params).instance(device, params, name=name, transform=transform)

    return UserDefinedTemplate(name=device, bbox_func=lambda p: shapes(p).bbox(),
                               pins_func=lambda p: shapes(p).pins, generate_func=generate)


def tap_template(kind):
    """laygo2 template of a tap strip; params: length (nm), thick_oxide, net, ports."""
    def shapes(params):
        return draw_tap(kind, params["length"], params.get("thick_oxide", False), params.get("net", "B"),
                        params.get("ports", True))

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return shapes(params).instance(f"{kind}tap", params, name=name, transform=transform)

    return UserDefinedTemplate(name=f"{kind}tap", bbox_func=lambda p: shapes(p).bbox(),
                               pins_func=lambda p: shapes(p).pins, generate_func=generate)


TEMPLATES = {
    "nfet_01v8_lvt": mos_template("nfet_01v8_lvt"),
    "pfet_01v8_lvt": mos_template("pfet_01v8_lvt"),
    "nfet_03v3_nvt": mos_template("nfet_03v3_nvt"),
    "ptap": tap_template("p"),
    "ntap": tap_template("n"),
    "res_xhp": res_template(),
}
