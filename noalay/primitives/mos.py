"""One transistor with its body tap: the mos primitive (n lvt, p lvt, native).

Rows on the placement grid, bottom to top: the body tap, then the device. A p device sits in
one n-well with its n-tap; a native device sits, with its tap, inside one thick-oxide marker.
"""
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from noalay.tech.sky130 import rules as r
from noalay.tech.sky130.devices import DEVICES
from noalay.tech.sky130.grids import placement_grid
from noalay.tech.sky130.templates import STRAP_H, SOURCE_STRAP_TOP, TEMPLATES, column_pitch, draw_tap

TAP_STRAP_SP = 265  # tap met1 below the source strap: m1.2 asks 140
TAP_H = r.LICON + 2 * r.DIFF_ENC_LICON_END


def tap_row_height():
    """Tap diffusion bottom to device diffusion bottom."""
    return -(SOURCE_STRAP_TOP - STRAP_H - TAP_STRAP_SP - TAP_H)


def mos(cell, device, w, l, nf=1):
    """A laygo2 Design of one transistor with its tap; ports D G S B."""
    dev = DEVICES[device]
    dsn = Design(name=cell, libname="noalay")
    mos_inst = TEMPLATES[device].generate(name="MM1", params={"w": w, "l": l, "nf": nf})
    width = int(mos_inst.unit_size[0])
    (_, _, diff_r, w_dev), = _boxes(mos_inst, "diff")
    tap_kind = "p" if dev["polarity"] == "n" else "n"
    tap_inst = TEMPLATES[f"{tap_kind}tap"].generate(name="MTAP", params={"length": diff_r, "net": "B"})
    pg = placement_grid(column_pitch(int(round(l * 1000))), [tap_row_height(), width], name=f"{cell}_rows")
    dsn.place(inst=tap_inst, grid=pg, mn=[0, 0])
    dsn.place(inst=mos_inst, grid=pg, mn=[0, 1])
    y_dev = int(pg[0, 1][1])
    if dev["polarity"] == "p":  # one n-well round the p diffusion and its n-tap (diff/tap.8, .10)
        e = r.NWELL_ENC_PDIFF
        dsn.append(Rect(xy=[[-e, -e], [diff_r + e, y_dev + w_dev + e]], layer=["nwell", "drawing"], name="NWELL"))
    if dev["thick_oxide"]:  # one thick-oxide marker round the whole device and its tap
        e = r.HVI_MARGIN
        bb = dsn.bbox
        dsn.append(Rect(xy=[[bb[0][0] - e, bb[0][1] - e], [bb[1][0] + e, bb[1][1] + e]],
                        layer=["hvi", "drawing"], name="HVI"))
    return dsn


def _boxes(inst, layer):
    return [tuple(int(v) for v in e.xy.flatten()) for e in inst.native_elements.values()
            if isinstance(e, Rect) and list(e.layer) == [layer, "drawing"]]
