"""Poly resistor with its substrate tap"""
from laygo2.object.database import Design

from noalay.export import spice
from noalay.primitives.mos import TAP_H
from noalay.tech.sky130 import rules as r
from noalay.tech.sky130.grids import placement_grid
from noalay.tech.sky130.resistor import HEAD_OUT, check_res
from noalay.tech.sky130.templates import TEMPLATES

# Tap below the poly: clear of the resistor by poly.9, and its psdm clear of the resistor's by psd.2.
TAP_GAP = max(r.POLY_RES_DIFF_SP, r.PSDM_ENC_POLY_RES + r.SDM_SP + r.SDM_ENC_DIFF)


def res(cell, w, l):
    """A laygo2 Design of one res_xhigh_po over a p-tap strip as long as its poly; ports P M B."""
    size = check_res(w, l)
    dsn = Design(name=cell, libname="noalay")

    # draw the resistor and a tap as long as its poly
    body = TEMPLATES["res_xhp"].generate(name="XR1", params={"w": w, "l": l})
    length = size["l_nm"] + 2 * HEAD_OUT
    tap = TEMPLATES["ptap"].generate(name="MTAP", params={"length": length, "net": "B"})

    # stack tap and resistor
    grid = placement_grid(length, [TAP_H + TAP_GAP, size["w_nm"]], name=f"{cell}_rows")
    dsn.place(inst=tap, grid=grid, mn=[0, 0])
    dsn.place(inst=body, grid=grid, mn=[0, 1])
    return dsn


def cell(name, w, l):
    """One resistor cell: (Design, SPICE text, summary)."""
    size = check_res(w, l)
    dsn = res(name, w, l)
    about = f"res_xhigh_po W={w} L={l} ({size['l_nm'] / size['w_nm']:.3g} squares), substrate tap inside"
    netlist = spice.render("res.spice.j2", cell=name, about=about, model=size["model"], l=l)
    return dsn, netlist, about
