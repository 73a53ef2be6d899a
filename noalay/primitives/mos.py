"""Transistor with its body taps"""
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from noalay.export import gds, spice
from noalay.tech.sky130 import rules as r
from noalay.tech.sky130.devices import DEVICES, check_mos
from noalay.tech.sky130.grids import placement_grid
from noalay.tech.sky130.templates import GATE_BAR_GAP, GATE_BAR_H, STRAP_H, SOURCE_STRAP_TOP, column_pitch, \
    draw_mos, draw_tap, gate_context

TAP_STRAP_SP = 265  # tap met1 below the source strap, and above the gate strap: m1.2 asks 140
TAP_H = r.LICON + 2 * r.DIFF_ENC_LICON_END
RAIL_W = r.VIA + 2 * r.M2_ENC_VIA  # met2 rails joining the segments' sources and gates
RAIL_M3_W = r.VIA2 + 2 * r.M3_ENC_VIA2  # met3 rail joining the drains
SEGMENT_W_MAX = 25000  # a segment between two tap rows; LU.2 and LU.3 allow about 28 um


def tap_row_height():
    """Tap diffusion bottom to device diffusion bottom."""
    return -(SOURCE_STRAP_TOP - STRAP_H - TAP_STRAP_SP - TAP_H)


def top_tap_gap():
    """Device diffusion top to the bottom of the tap row above it."""
    return GATE_BAR_GAP + GATE_BAR_H // 2 + r.LICON // 2 + r.M1_ENC_MCON_END + TAP_STRAP_SP


def tapped_below_only(w_nm):
    """One tap row below reaches the whole finger, with 1 um to spare."""
    return w_nm + tap_row_height() - TAP_H <= r.TAP_REACH - 1000


def segments(w_nm):
    """Widths of the rows one finger is split into, each within reach of a tap row.

    Past the reach of one tap row below, rows of at most SEGMENT_W_MAX with tap rows below and
    above, widths equal to within one grid step.
    """
    if tapped_below_only(w_nm):
        return [w_nm]
    count = -(-w_nm // SEGMENT_W_MAX)
    base, extra = divmod(w_nm // r.GRID, count)
    return [(base + (i < extra)) * r.GRID for i in range(count)]


def mos(cell, device, w, l, nf=1):
    """A laygo2 Design of one transistor and its body taps; ports D G S B.

    A wide finger is drawn as rows of segments in parallel, a tap row between every two, and
    joined by rails: sources on met2 over the first contact column, gates on met2 right of the
    diffusion, drains on met3 over the first drain column. Every tap row is tied to the body
    rail on met2 left of the diffusion. Ports sit on the bottom row.
    """
    dev = DEVICES[device]
    size = check_mos(device, w, l, nf, cell=cell)
    widths = segments(size["w_nm"])
    tapped_above = not tapped_below_only(size["w_nm"])
    dsn = Design(name=cell, libname="noalay")

    # draw the segments and their taps
    rows = [draw_mos(device, wi / 1000, l, nf, ports=(i == 0)) for i, wi in enumerate(widths)]
    insts = [row.instance(device, {"w": wi / 1000, "l": l, "nf": nf}, name=f"MM{i + 1}")
             for i, (row, wi) in enumerate(zip(rows, widths))]
    diff_r = int(rows[0].boxes("diff")[0][2])
    tap_kind = "p" if dev["polarity"] == "n" else "n"
    strips = [draw_tap(tap_kind, diff_r, ports=(i == 0)) for i in range(len(widths) + tapped_above)]
    taps = [strip.instance(f"{tap_kind}tap", {"length": diff_r}, name=f"MTAP{i}") for i, strip in enumerate(strips)]

    # stack tap, segment, tap, segment, ... on the placement grid
    heights = []
    for wi in widths:
        heights += [tap_row_height(), wi + top_tap_gap()]
    heights += [TAP_H] if tapped_above else []
    pg = placement_grid(column_pitch(size["l_nm"]), heights, name=f"{cell}_rows")
    for i, inst in enumerate(insts):
        dsn.place(inst=taps[i], grid=pg, mn=[0, 2 * i])
        dsn.place(inst=inst, grid=pg, mn=[0, 2 * i + 1])
    if tapped_above:
        dsn.place(inst=taps[-1], grid=pg, mn=[0, 2 * len(widths)])
    y_rows = [int(pg[0, 2 * i + 1][1]) for i in range(len(widths))]
    top = int(pg[0, 2 * len(widths)][1]) + TAP_H if tapped_above else y_rows[-1] + widths[-1]

    # join the segments and the tap rows
    if len(widths) > 1:
        rails(dsn, rows, y_rows)
    if len(strips) > 1:
        body_rail(dsn, strips, [int(pg[0, 2 * i][1]) for i in range(len(strips))], rows[0].anchors["x_col"][0])

    # wrap a p device and its n-taps in one n-well (diff/tap.8, .10)
    if dev["polarity"] == "p":
        e = r.NWELL_ENC_PDIFF
        dsn.append(Rect(xy=[[-e, -e], [diff_r + e, top + e]], layer=["nwell", "drawing"], name="NWELL"))

    # wrap a native device and its tap in one thick-oxide marker
    if dev["thick_oxide"]:
        wrap_thick_oxide(dsn)
    return dsn


def wrap_thick_oxide(dsn):
    """One hvi marker HVI_MARGIN past every shape drawn in a design."""
    x0, y0, x1, y1 = gds.extent(dsn)
    e = r.HVI_MARGIN
    dsn.append(Rect(xy=[[x0 - e, y0 - e], [x1 + e, y1 + e]], layer=["hvi", "drawing"], name="HVI"))


def cell(name, device, w, l, nf=1):
    """One transistor cell: (Design, SPICE text, summary)."""
    dsn = mos(name, device, w, l, nf)
    about = f"{device} W={w} L={l} fingers={nf}, body tap inside"
    size = check_mos(device, w, l, nf, cell=name)
    netlist = mos_netlist(name, about, device, segments(size["w_nm"]), l, nf)
    return dsn, netlist, about


def mos_netlist(cell, about, device, widths, l, nf):
    """SPICE of one transistor drawn as rows of the given widths, nm: one line a gate with its sa and sb."""
    l_nm = check_mos(device, widths[0] / 1000, l, nf, cell=cell)["l_nm"]
    fingers = [(f"{wi / 1000:g}", f"{sa / 1000:g}", f"{sb / 1000:g}") for wi in widths for sa, sb in gate_context(l_nm, nf)]
    return spice.render("mos.spice.j2", cell=cell, about=about, device=device, l=l, fingers=fingers)


def box(dsn, layer, x0, y0, x1, y1):
    dsn.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], name=f"RAIL{len(dsn.rects)}"))


def body_rail(dsn, strips, y_taps, x_source):
    """Every tap row's strap stretched left to a via1 on one met2 rail, clear of the source rail."""
    hv, hr = r.VIA // 2, RAIL_W // 2
    x_body = x_source - 2 * hr - 200
    mids = []
    for strip, y in zip(strips, y_taps):
        (x0, y0, x1, y1) = strip.anchors["strap"]
        box(dsn, "met1", x_body - hv - r.M1_ENC_VIA, y + y0, x0 + r.GRID, y + y1)
        mids.append(y + (y0 + y1) // 2)
        box(dsn, "via", x_body - hv, mids[-1] - hv, x_body + hv, mids[-1] + hv)
    box(dsn, "met2", x_body - hr, mids[0] - hv - r.M2_ENC_VIA, x_body + hr, mids[-1] + hv + r.M2_ENC_VIA)


def rails(dsn, rows, y_rows):
    """Sources, gates and drains of every segment joined by vertical rails."""
    x_col = rows[0].anchors["x_col"]
    x_source, x_drain = x_col[0], x_col[1]
    # The gate rail clears the drain's via2 landing by met2.2 when the last column is a drain.
    x_gate = x_col[-1] + r.VIA2 // 2 + r.M2_ENC_VIA2_END + r.M2_SP + RAIL_W // 2 + r.GRID
    hv, hr, h2 = r.VIA // 2, RAIL_W // 2, r.VIA2 // 2
    via_mid = [y + row.anchors["y_via"] + hv for y, row in zip(y_rows, rows)]
    gate_mid = [y + row.anchors["y_gate"] for y, row in zip(y_rows, rows)]

    # source rail: via1 on each first contact column
    for y in via_mid:
        box(dsn, "via", x_source - hv, y - hv, x_source + hv, y + hv)
    box(dsn, "met2", x_source - hr, via_mid[0] - hv - r.M2_ENC_VIA, x_source + hr, via_mid[-1] + hv + r.M2_ENC_VIA)

    # gate rail: each gate strap stretched right to a via1
    for y, row in zip(y_rows, rows):
        (x0, y0, x1, y1) = row.anchors["gate_strap"]
        box(dsn, "met1", x1 - r.GRID, y + y0, x_gate + hv + r.M1_ENC_VIA, y + y1)
    for y in gate_mid:
        box(dsn, "via", x_gate - hv, y - hv, x_gate + hv, y + hv)
    box(dsn, "met2", x_gate - hr, gate_mid[0] - hv - r.M2_ENC_VIA, x_gate + hr, gate_mid[-1] + hv + r.M2_ENC_VIA)

    # drain rail: a met2 landing and via2 on each drain strap, met3 over them
    land = h2 + r.M2_ENC_VIA2
    for y in via_mid:
        box(dsn, "met2", x_drain - h2 - r.M2_ENC_VIA2_END, y - land, x_drain + h2 + r.M2_ENC_VIA2_END, y + land)
        box(dsn, "via2", x_drain - h2, y - h2, x_drain + h2, y + h2)
    h3 = RAIL_M3_W // 2
    box(dsn, "met3", x_drain - h3, via_mid[0] - h2 - r.M3_ENC_VIA2, x_drain + h3, via_mid[-1] + h2 + r.M3_ENC_VIA2)
