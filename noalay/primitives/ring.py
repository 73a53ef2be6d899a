"""Guard rings"""
from laygo2.object.database import Design

from noalay.export import gds
from noalay.primitives.mos import mos_netlist
from noalay.tech.sky130 import rules as r
from noalay.tech.sky130.devices import DEVICES, check_mos
from noalay.tech.sky130.drawing import Drawing, contact_stack
from noalay.tech.sky130.templates import draw_mos

RING_W = r.LICON + 2 * r.DIFF_ENC_LICON_END  # tap and met1 width of each side
CORNER_SP = max(r.LICON_SP, r.MCON_SP) - r.DIFF_ENC_LICON_END  # side contacts past the corner contacts
# The end contacts of the bottom and top lines keep li.5's 80 nm inside the li1 loop, which runs
# one contact wide 60 nm in from the tap's outer edge. Licon.7's 120 nm alone leaves 60 on some lengths.
LINE_END = max(r.TAP_ENC_LICON_END, (RING_W - r.LICON) // 2 + r.LI_ENC_LICON_END)
NWELL_ENC_HV_NTAP = 330  # diff/tap.19
REACH = r.TAP_REACH - 1000  # latch-up reach kept, with 1 um to spare
HOLE_MIN = r.SDM_SP + 2 * r.SDM_ENC_DIFF  # the implant loop's own hole still meets nsd.2 and psd.2

# The ring's inner edge clears a design's drawn extent, whose every diffusion lies under its own
# implant, by the largest of: diffusion to tap less that implant's margin, the ring's own implant,
# li1 and met1 spacing, p-tap to n-well, and poly to tap (poly.4's 75 kept where poly.5 asks 55).
CLEARANCE = max(r.DIFF_SP - r.SDM_ENC_DIFF, r.SDM_ENC_DIFF, r.M1_SP, r.LI_SP - r.DIFF_ENC_LICON_END,
                r.PTAP_NWELL_SP, r.POLY_DIFF_SP)
HV_CLEARANCE = max(CLEARANCE, r.HV_NDIFF_PTAP_SP - r.SDM_ENC_DIFF)


def contact_line(d, fixed, start, length, enclosure, vertical):
    """licons and mcons in one line along a side, centred on fixed, within start .. start + length."""
    h = r.LICON // 2
    n, first = contact_stack(length, r.LICON, r.LICON_SP, enclosure)
    along = [start + first + k * (r.LICON + r.LICON_SP) for k in range(n)]
    span = along[-1] + r.LICON - along[0]
    m, offset = contact_stack(span, r.MCON, r.MCON_SP, 0)
    cuts = [("licon1", a, r.LICON) for a in along]
    cuts += [("mcon", along[0] + offset + k * (r.MCON + r.MCON_SP), r.MCON) for k in range(m)]
    for layer, a, size in cuts:
        if vertical:
            d.rect(layer, fixed - h, a, fixed + h, a + size)
        else:
            d.rect(layer, a, fixed - h, a + size, fixed + h)


def draw_ring(box, kind, thick_oxide=False, net="B", ports=True):
    """A contacted tap ring whose inner edge is box (x0, y0, x1, y1, nm): kind 'p' or 'n'.

    The tap is four sides that overlap at the corners, so they merge into one loop. An 'n' ring
    sits in one n-well over the ring and all inside it; thick_oxide puts both under one hvi.
    The met1 loop carries the pin and label of net.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"ring kind {kind!r}: 'p' or 'n'")
    x0, y0, x1, y1 = (int(v) for v in box)
    if min(x1 - x0, y1 - y0) < HOLE_MIN:
        raise ValueError(f"ring inside {x1 - x0} x {y1 - y0} nm: at least {HOLE_MIN} nm each way")
    t, c, h = RING_W, RING_W // 2, r.LICON // 2
    X0, Y0, X1, Y1 = x0 - t, y0 - t, x1 + t, y1 + t
    d = Drawing()

    # draw the sides: bottom, top, left, right
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, Y0, x0, Y1), (x1, Y0, X1, Y1)]
    for side in sides:
        d.rect("tap", *side)

    # contact the bottom and top along their length, the left and right between them
    for yc in (Y0 + c, y1 + c):
        contact_line(d, yc, X0, X1 - X0, LINE_END, vertical=False)
    for xc in (X0 + c, x1 + c):
        contact_line(d, xc, y0, y1 - y0, CORNER_SP, vertical=True)

    # join the contacts on an li1 loop and a met1 loop
    d.rect("li1", X0 + c - h, Y0 + c - h, X1 - c + h, Y0 + c + h)
    d.rect("li1", X0 + c - h, Y1 - c - h, X1 - c + h, Y1 - c + h)
    d.rect("li1", X0 + c - h, Y0 + c - h, X0 + c + h, Y1 - c + h)
    d.rect("li1", X1 - c - h, Y0 + c - h, X1 - c + h, Y1 - c + h)
    strap = [d.rect("met1", *side) for side in sides]

    # wrap the implant loop, the well and the marker
    e = r.SDM_ENC_DIFF
    for sx0, sy0, sx1, sy1 in sides:
        d.rect("psdm" if kind == "p" else "nsdm", sx0 - e, sy0 - e, sx1 + e, sy1 + e)
    if kind == "n":
        e = NWELL_ENC_HV_NTAP if thick_oxide else r.NWELL_ENC_NTAP
        d.rect("nwell", X0 - e, Y0 - e, X1 + e, Y1 + e)
    if thick_oxide:
        e = r.HVI_MARGIN
        d.rect("hvi", X0 - e, Y0 - e, X1 + e, Y1 + e)
    if ports:
        d.pin(net, "met1", strap[0])
    return d


def ring_round(dsn, kind, thick_oxide=False, net="B", ports=True, name="MRING"):
    """Put a ring round everything drawn in a laygo2 Design; returns the ring's inner edge.

    The clearance holds for designs drawn by this project's templates, which put every diffusion
    under its own implant. Latch-up reach inside the ring is the caller's to keep.
    """
    x0, y0, x1, y1 = gds.extent(dsn)
    e = HV_CLEARANCE if thick_oxide else CLEARANCE
    box = [x0 - e, y0 - e, x1 + e, y1 + e]

    # Keep the ring's implant 380 nm (nsd.2, psd.2) from the same implant of the design's own
    # taps or devices: the two would neither merge nor meet the spacing at the plain clearance.
    implant = "psdm" if kind == "p" else "nsdm"
    try:
        ix0, iy0, ix1, iy1 = gds.extent(dsn, {implant})
    except ValueError:
        pass
    else:
        e = r.SDM_SP + r.SDM_ENC_DIFF
        box = [min(box[0], ix0 - e), min(box[1], iy0 - e), max(box[2], ix1 + e), max(box[3], iy1 + e)]
    box = tuple(box)
    ring = draw_ring(box, kind, thick_oxide, net, ports)
    dsn.append(ring.instance(f"{kind}tap_ring", {"box": box, "thick_oxide": thick_oxide}, name=name))
    return box


def reach(diff, box):
    """Distance, nm, from the point of a diffusion farthest from the ring to the ring's inner edge."""
    dx0, dy0, dx1, dy1 = diff
    x0, y0, x1, y1 = box
    mx = min(max((x0 + x1) / 2, dx0), dx1)
    my = min(max((y0 + y1) / 2, dy0), dy1)
    return min(mx - x0, x1 - mx, my - y0, y1 - my)


def cell(name, kind, device, w, l, nf=1):
    """One transistor whose only body tap is a ring round it: (Design, SPICE text, summary)."""
    if kind not in ("p", "n"):
        raise ValueError(f"ring kind {kind!r}: 'p' or 'n'")
    check_mos(device, w, l, nf, cell=name)
    dev = DEVICES[device]
    body = "p" if dev["polarity"] == "n" else "n"
    if kind != body:
        raise ValueError(f"{device} takes a '{body}' ring, not '{kind}'")

    # draw the device and ring it
    drawing = draw_mos(device, w, l, nf)
    diffs = drawing.boxes("diff")
    dsn = Design(name=name, libname="noalay")
    dsn.append(drawing.instance(device, {"w": w, "l": l, "nf": nf}, name="MM1"))
    box = ring_round(dsn, kind, dev["thick_oxide"])

    # refuse a diffusion past latch-up reach
    far = max(reach(diff, box) for diff in diffs)
    if far > REACH:
        raise ValueError(f"{device} W={w} L={l} nf={nf}: a diffusion lies {far / 1000:.3f} um inside the ring, "
                         f"past {REACH / 1000:.0f} um")

    ring = "a p-tap ring" if kind == "p" else "an n-tap ring in its n-well"
    about = f"{device} W={w} L={l} fingers={nf}, body tapped only by {ring}"
    netlist = mos_netlist(name, about, device, [check_mos(device, w, l, nf)["w_nm"]], l, nf)
    return dsn, netlist, about
