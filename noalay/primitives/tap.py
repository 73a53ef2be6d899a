"""Tap strip"""
from laygo2.object.database import Design

from noalay.tech.sky130.grids import placement_grid
from noalay.tech.sky130.templates import TEMPLATES, column_pitch


def tap(cell, kind, length_um, net):
    """A laygo2 Design of one contacted strip, kind 'p' (substrate) or 'n' (in its own n-well).

    A strip holds no device, so the sign-off LVS cannot judge it alone: place it in a cell
    with the transistors whose body it is.
    """
    dsn = Design(name=cell, libname="noalay")
    inst = TEMPLATES[f"{kind}tap"].generate(name="MTAP", params={"length": int(round(length_um * 1000)), "net": net})
    grid = placement_grid(column_pitch(350), [int(inst.unit_size[1])], name=f"{cell}_rows")
    dsn.place(inst=inst, grid=grid, mn=[0, 0])
    return dsn
