"""Matched rows of unit transistors"""
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from noalay.export import spice
from noalay.primitives.mos import RAIL_M3_W, RAIL_W, TAP_H, TAP_STRAP_SP, body_rail, tap_row_height, \
    wrap_thick_oxide
from noalay.tech.sky130 import rules as r
from noalay.tech.sky130.devices import DEVICES, check_mos, too_narrow
from noalay.tech.sky130.grids import placement_grid
from noalay.tech.sky130.templates import COL_M1_W, GATE_BAR_GAP, GATE_BAR_H, GATE_START, LI_EXT, SOURCE_STRAP_TOP, \
    STRAP_H, Drawing, column_pitch, contact_column, draw_tap, gate_context, mark_native, snap

TRACK_PITCH = RAIL_W + r.M2_SP  # met2 tracks as wide as the transistor's met2 rails
RAIL_PITCH = 700                      # met3.1 and met3.2 ask 300 + 300
RAIL_CLEAR = 500                      # diffusion end to the first rail's centre
RAIL_MIN_H = 1000                     # keeps a one-row rail above met3's least area
LAND_X = r.VIA2 // 2 + r.M2_ENC_VIA2_END  # half the met2 landing under a via2, along the track

# The kit's models shift a gate's current with its distance to the diffusion ends (sa, sb), so
# dummies at each row end keep every active gate this far in, where the shift has flattened.
DUMMY_REACH = 6000


class Unit:
    """One unit of two fingers that share a drain: its drain and gate nets.

    A diode unit's drain column rises to its own gate strap.
    """

    def __init__(self, drain, gate, diode=False, name=None):
        self.drain, self.gate, self.diode, self.name = drain, gate, diode, name


def dummy_count(l_nm):
    """Dummy gates at each row end: enough to hold every active gate DUMMY_REACH from the ends."""
    return max(1, -(-(DUMMY_REACH - GATE_START) // column_pitch(l_nm)))


def row_columns(sequence, dummies):
    """Net role of each contact column: 'end', 'source' or the unit index of a drain.

    The dummy gates sit between the end columns and the first or last source column.
    """
    roles = ["end"] * dummies + ["source"]
    for k in range(len(sequence)):
        roles += [k, "source"]
    return roles + ["end"] * dummies


def row_gates(l_nm, sequence, units, source="S"):
    """(device, drain, gate, source, sa, sb) of every gate of a row, left to right; dummies are 'DUM'."""
    dummies = dummy_count(l_nm)
    owners = [None] * dummies + [units[s] for s in sequence for _ in range(2)] + [None] * dummies
    found = []
    for unit, (sa, sb) in zip(owners, gate_context(l_nm, len(owners))):
        if unit is None:
            found.append(("DUM", source, source, source, sa, sb))
        else:
            found.append((unit.name, unit.drain, unit.gate, source, sa, sb))
    return found


def matched_netlist(cell, about, ports, device, w, l, rows, units, source="S"):
    """SPICE of a matched cell, one line a gate with its drawn sa and sb in um."""
    l_nm = check_mos(device, w, l)["l_nm"]
    lines, taken = [], {}
    for sequence in rows:
        for name, drain, gate, src, sa, sb in row_gates(l_nm, sequence, units, source):
            k = taken[name] = taken.get(name, -1) + 1
            lines.append((f"{name}_{k}", drain, gate, src, f"{sa / 1000:g}", f"{sb / 1000:g}"))
    return spice.render("matched.spice.j2", cell=cell, about=about, ports=ports, device=device, w=w, l=l,
                        devices=lines)


def pair_cell(name, device, w, l, rows, what):
    """Devices A (DA, GA) and B (DB, GB) sharing S in the given rows: (Design, SPICE text, summary)."""
    units = {"A": Unit("DA", "GA", name="A"), "B": Unit("DB", "GB", name="B")}
    ports = ["DA", "DB", "GA", "GB", "S"]
    dsn = matched_cell(name, device, w, l, rows, units, ["DA", "DB"], ["GA", "GB"], ports)
    dummies = dummy_count(check_mos(device, w, l)["l_nm"])
    about = (f"{what} of {device} W={w} L={l}, units of two fingers, rows {''.join(rows[0])} over "
             f"{''.join(rows[1])}, {dummies} dummy gate(s) at each row end")
    return dsn, matched_netlist(name, about, ports + ["B"], device, w, l, rows, units), about


def draw_row(device, w, l, sequence, units, drain_nets, gate_nets, rail_x, source="S", cell="row"):
    """All shapes of one row: dummies, units of two fingers in the given order, dummies.

    sequence lists unit names; units maps a name to its Unit. Drains meet on met2 tracks inside
    the diffusion, one per net of drain_nets; gates meet on met2 tracks over the gate straps, one
    per net of gate_nets; sources meet on the met1 strap below. Each track and the source strap
    run right to their net's met3 rail at rail_x[net] and land a via2 there. Dummies tie to the
    source through the end columns.
    """
    p = check_mos(device, w, l, cell=cell)
    W, L = p["w_nm"], p["l_nm"]
    dummies = dummy_count(L)
    n_gates = 2 * len(sequence) + 2 * dummies
    check_mos(device, w, l, n_gates, cell=cell)
    dev = DEVICES[device]
    d = Drawing()
    h, hv, hw = r.LICON // 2, r.VIA // 2, RAIL_W // 2

    # place the diffusion, contact columns and gates
    P = column_pitch(L)
    roles = row_columns(sequence, dummies)
    x_col = [r.DIFF_ENC_LICON_END + h + j * P for j in range(len(roles))]
    x_gate = [sa for sa, _ in gate_context(L, n_gates)]
    diff_r = x_col[-1] + h + r.DIFF_ENC_LICON_END
    d.rect("diff", 0, 0, diff_r, W)

    # stack the drain tracks inside the diffusion
    span = track_span(len(drain_nets))
    if span > W:
        raise too_narrow(cell, W, span, f"the least that holds {len(drain_nets)} met2 drain track(s)")
    y_drain = {net: snap((W - span) / 2) + i * TRACK_PITCH + hw for i, net in enumerate(drain_nets)}

    # place the gate bars and the gate tracks above them
    bar_bot = W + GATE_BAR_GAP
    yb = bar_bot + GATE_BAR_H // 2
    pad_top = yb + h + r.M1_ENC_MCON_END
    y_gate = {net: yb + i * TRACK_PITCH for i, net in enumerate(gate_nets)}

    # contact the columns
    strap_bot = SOURCE_STRAP_TOP - STRAP_H
    vias = {}
    for xc, role in zip(x_col, roles):
        bot, top = contact_column(d, xc, W)
        if role == "end":
            bot, top = strap_bot, pad_top
        elif role == "source":
            bot = strap_bot
        else:
            unit = units[sequence[role]]
            if unit.diode:
                top = yb
            if unit.drain in y_drain:
                yv = y_drain[unit.drain]
                bot, top = min(bot, yv - hv - r.M1_ENC_VIA), max(top, yv + hv + r.M1_ENC_VIA)
                vias.setdefault(unit.drain, []).append((xc, yv))
            elif not unit.diode:
                raise ValueError(f"drain net {unit.drain!r} has no track")
        d.rect("met1", xc - COL_M1_W // 2, bot, xc + COL_M1_W // 2, top)
    s_box = d.rect("met1", x_col[0] - COL_M1_W // 2, strap_bot, x_col[-1] + COL_M1_W // 2, SOURCE_STRAP_TOP)

    # draw the gates: dummies at each end, two a unit between them
    for xg in x_gate:
        d.rect("poly", xg, -r.POLY_EXT_DIFF, xg + L, bar_bot)
    bars = [(0, dummies - 1, None)] + [(dummies + 2 * k, dummies + 2 * k + 1, units[s]) for k, s in enumerate(sequence)]
    bars += [(n_gates - dummies, n_gates - 1, None)]
    g_ext = max(r.M1_ENC_MCON_END, 65)  # 65: a one-gate strap still meets m1.6's area
    for first, last, unit in bars:
        d.rect("poly", x_gate[first], bar_bot, x_gate[last] + L, bar_bot + GATE_BAR_H)
        xgc = [x_gate[g] + snap(L / 2) for g in (first, last)]
        for xc in sorted(set(xgc)):
            d.rect("licon1", xc - h, yb - h, xc + h, yb + h)
            d.rect("mcon", xc - h, yb - h, xc + h, yb + h)
        d.rect("li1", xgc[0] - h - LI_EXT, yb - h, xgc[1] + h + LI_EXT, yb + h)
        x0, x1 = xgc[0] - h - g_ext, xgc[1] + h + g_ext
        if unit is None:
            # stretch the dummies' strap over the end columns
            x0 = min(x0, x_col[0] - COL_M1_W // 2) if first == 0 else x0
            x1 = max(x1, x_col[-1] + COL_M1_W // 2) if last == n_gates - 1 else x1
        d.rect("met1", x0, yb - h - r.M1_ENC_MCON_END, x1, pad_top)
        if unit is not None:
            xu = x_col[first + 1]
            yg = y_gate[unit.gate]
            if yg > yb:
                d.rect("met1", xu - COL_M1_W // 2, yb, xu + COL_M1_W // 2, yg + hv + r.M1_ENC_VIA)
            vias.setdefault(unit.gate, []).append((xu, yg))
    xgc_all = (x_gate[0] + snap(L / 2), x_gate[-1] + snap(L / 2))
    d.rect("npc", xgc_all[0] - h - r.NPC_ENC_LICON, yb - h - r.NPC_ENC_LICON,
           xgc_all[1] + h + r.NPC_ENC_LICON, yb + h + r.NPC_ENC_LICON)

    # land the via1s and run each track to its rail
    for net, points in vias.items():
        for xv, yv in points:
            d.rect("via", xv - hv, yv - hv, xv + hv, yv + hv)
        yv = points[0][1]
        x0 = min(x for x, _ in points) - hw
        d.rect("met2", x0, yv - hw, rail_x[net] + LAND_X, yv + hw)
        d.rect("via2", rail_x[net] - r.VIA2 // 2, yv - r.VIA2 // 2, rail_x[net] + r.VIA2 // 2, yv + r.VIA2 // 2)

    # run the source strap to its rail: via1 and via2 stacked
    xs, ys = rail_x[source], (strap_bot + SOURCE_STRAP_TOP) // 2
    land1 = hv + r.M1_ENC_VIA
    d.rect("met1", s_box[2] - r.GRID, strap_bot, xs + land1, SOURCE_STRAP_TOP)
    d.rect("met1", xs - land1, ys - land1, xs + land1, ys + land1)
    d.rect("via", xs - hv, ys - hv, xs + hv, ys + hv)
    d.rect("met2", xs - LAND_X, ys - LAND_X, xs + LAND_X, ys + LAND_X)
    d.rect("via2", xs - r.VIA2 // 2, ys - r.VIA2 // 2, xs + r.VIA2 // 2, ys + r.VIA2 // 2)

    # wrap implants and markers round the gates and the diffusion
    e = r.SDM_ENC_DIFF
    d.rect("nsdm" if dev["polarity"] == "n" else "psdm", -e, -e, diff_r + e, W + e)
    e = r.LVTN_ENC_GATE
    d.rect("lvtn", x_gate[0] - e, -e, x_gate[-1] + L + e, W + e)
    if dev["thick_oxide"]:
        mark_native(d, x_gate, L, diff_r, W)

    # keep the row's middle within reach of the tap rows below and above, with 1 um to spare
    top = max([pad_top] + [y + hv + r.M1_ENC_VIA for y in y_gate.values()])
    span = (tap_row_height() - TAP_H) + top + TAP_STRAP_SP
    if span > 2 * (r.TAP_REACH - 1000):
        raise ValueError(f"W = {W} nm puts the row's middle {span / 2000:.3f} um from its tap rows; "
                         f"at most {(r.TAP_REACH - 1000) / 1000:.0f} um: draw more rows of narrower units")
    d.anchors = dict(x_col=x_col, diff_r=diff_r, top=top, y_rail={net: pts[0][1] for net, pts in vias.items()},
                     y_source=ys)
    return d


def track_span(count):
    """Height of count met2 tracks stacked at the track pitch."""
    return count * TRACK_PITCH - r.M2_SP


def row_length(l_nm, n_units):
    """Diffusion length of a row: two end columns, the dummies at each end, two gates a unit."""
    return 2 * (r.DIFF_ENC_LICON_END + r.LICON // 2) + (2 * n_units + 2 * dummy_count(l_nm)) * column_pitch(l_nm)


def rail_positions(diff_r, nets):
    return {net: snap(diff_r + RAIL_CLEAR + k * RAIL_PITCH) for k, net in enumerate(nets)}


def matched_cell(cell, device, w, l, rows, units, drain_nets, gate_nets, ports, source="S", body="B"):
    """A laygo2 Design of rows of units between tap rows, joined on met3 rails at the right.

    rows lists each row's unit sequence, bottom first. Every row is tapped below and above, and
    every tap row is tied to the body rail on met2 at the left. Ports are labelled on the rails.
    Rows of p devices sit in one n-well each with their own tap rows, so every gate lies at the
    same distance from its well's nearest edge. A native device's rows, tap rows and rails lie in
    one thick-oxide marker.
    """
    size = check_mos(device, w, l, cell=cell)
    dev = DEVICES[device]
    dsn = Design(name=cell, libname="noalay")
    rail_nets = drain_nets + gate_nets + [source]
    rail_x = rail_positions(row_length(size["l_nm"], len(rows[0])), rail_nets)
    drawn = [draw_row(device, w, l, seq, units, drain_nets, gate_nets, rail_x, source, cell) for seq in rows]
    if len({row.anchors["diff_r"] for row in drawn}) != 1:
        raise ValueError(f"{cell}: rows of unequal length")
    diff_r = drawn[0].anchors["diff_r"]
    tap_kind = "p" if dev["polarity"] == "n" else "n"

    # stack tap, row, tap, row, ..., tap; p rows each get their own n-well and tap rows
    split = dev["polarity"] == "p" and len(rows) > 1
    kinds, heights = [], []
    for i, row in enumerate(drawn):
        if i and split:
            # close the well below and open the next one: each tap strip's own well reaches past it
            _, y0, _, y1 = draw_tap(tap_kind, diff_r).boxes("nwell")[0]
            kinds.append("tap")
            heights.append(TAP_H + max(-y0, y1 - TAP_H) * 2 + r.NWELL_SP)
        kinds += ["tap", "row"]
        heights += [tap_row_height(), row.anchors["top"] + TAP_STRAP_SP]
    kinds.append("tap")
    heights.append(TAP_H)
    pg = placement_grid(column_pitch(size["l_nm"]), heights, name=f"{cell}_rows")

    # place them on the placement grid
    strips, y_taps, y_rows = [], [], []
    for k, kind in enumerate(kinds):
        y = int(pg[0, k][1])
        if kind == "tap":
            strips.append(draw_tap(tap_kind, diff_r, ports=not strips, net=body))
            inst = strips[-1].instance(f"{tap_kind}tap", {"length": diff_r}, name=f"MTAP{len(y_taps)}")
            y_taps.append(y)
        else:
            inst = drawn[len(y_rows)].instance(device, {"w": w, "l": l}, name=f"MROW{len(y_rows)}")
            y_rows.append(y)
        dsn.place(inst=inst, grid=pg, mn=[0, k])
    body_rail(dsn, strips, y_taps, drawn[0].anchors["x_col"][0])

    # draw the met3 rails and label the ports on them
    labels = Drawing()
    for net in rail_nets:
        ys = [y + (row.anchors["y_source"] if net == source else row.anchors["y_rail"][net])
              for y, row in zip(y_rows, drawn) if net == source or net in row.anchors["y_rail"]]
        y0, y1 = min(ys) - r.VIA2 // 2 - r.M3_ENC_VIA2, max(ys) + r.VIA2 // 2 + r.M3_ENC_VIA2
        if y1 - y0 < RAIL_MIN_H:
            y0, y1 = snap((y0 + y1) / 2 - RAIL_MIN_H / 2), snap((y0 + y1) / 2 + RAIL_MIN_H / 2)
        x = rail_x[net]
        rail = labels.rect("met3", x - RAIL_M3_W // 2, y0, x + RAIL_M3_W // 2, y1)
        if net in ports:
            labels.pin(net, "met3", rail)
    dsn.append(labels.instance("rails", {}, name="MRAILS"))

    # wrap p devices and their n-taps in n-wells: one for all rows, or one a row
    if dev["polarity"] == "p":
        e = r.NWELL_ENC_PDIFF
        spans = list(zip(y_taps[0::2], y_taps[1::2])) if split else [(y_taps[0], y_taps[-1])]
        for k, (bottom, top) in enumerate(spans):
            dsn.append(Rect(xy=[[-e, bottom - e], [diff_r + e, top + TAP_H + e]], layer=["nwell", "drawing"],
                            name=f"NWELL{k}"))

    # wrap native rows, their tap rows and rails in one thick-oxide marker
    if dev["thick_oxide"]:
        wrap_thick_oxide(dsn)
    return dsn
