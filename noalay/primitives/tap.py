"""A lone tap strip: the p-tap (substrate) and n-tap (in its own n-well) primitives."""
from laygo2.object.database import Design

from noalay.tech.sky130.grids import placement_grid
from noalay.tech.sky130.templates import TEMPLATES, column_pitch


def tap(cell, kind, length_um, net):
    """A laygo2 Design of one contacted tap strip; its one port is the well or substrate."""
    dsn = Design(name=cell, libname="noalay")
    inst = TEMPLATES[f"{kind}tap"].generate(name="MTAP", params={"length": int(round(length_um * 1000)), "net": net})
    dsn.place(inst=inst, grid=placement_grid(column_pitch(350), [int(inst.unit_size[1])], name=f"{cell}_rows"), mn=[0, 0])
    return dsn
