"""GDS writer through gdstk"""
# laygo2's own exporter needs gdspy, which is not installed. The cell is written flat, so the GDS
# that sign-off reads holds exactly the shapes the templates drew.
from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from noalay.tech.sky130.layers import gds_layer

NM = 1e-3  # laygo2 coordinates are nm; the GDS user unit is 1 um


def _place(xy, origin, transform):
    """Corner points of xy (2 x 2, nm) under an instance transform, as an ordered box."""
    pts = np.asarray(xy, dtype=float)
    if transform == "R0":
        m = np.array([1, 1])
    elif transform == "MX":
        m = np.array([1, -1])
    elif transform == "MY":
        m = np.array([-1, 1])
    elif transform == "R180":
        m = np.array([-1, -1])
    else:
        raise ValueError(f"transform {transform!r} is not drawn by the exporter (R0, MX, MY, R180)")
    pts = pts * m + np.asarray(origin, dtype=float)
    return np.array([pts.min(axis=0), pts.max(axis=0)])


def _shapes(elements, origin=(0, 0), transform="R0"):
    for e in elements:
        if isinstance(e, VirtualInstance):
            o = _place([[0, 0], [0, 0]], origin, transform)[0] + np.asarray(e.xy, dtype=float)
            if transform != "R0" and e.transform != "R0":
                raise ValueError("nested transforms are not drawn by the exporter")
            yield from _shapes(e.native_elements.values(), o, e.transform if transform == "R0" else transform)
        elif isinstance(e, Text):
            yield "text", e, _place(e.xy, origin, transform)
        elif isinstance(e, (Rect, Pin)):
            yield "rect", e, _place(e.xy, origin, transform)
        else:
            raise TypeError(f"{type(e).__name__} is not drawn by the exporter")


def design_elements(dsn):
    return list(dsn.rects.values()) + list(dsn.pins.values()) + list(dsn.texts.values()) + \
        list(dsn.virtual_instances.values())


def extent(dsn, layers=None):
    """(x0, y0, x1, y1) nm of every shape of a design, or of those on the named layers, as write() places them.

    laygo2's Design.bbox counts instances only, by origin and size, so it misses plain Rects
    such as an n-well and shapes that lie below an instance's origin.
    """
    boxes = np.array([box for kind, e, box in _shapes(design_elements(dsn))
                      if kind == "rect" and (layers is None or e.layer[0] in layers)])
    if not len(boxes):
        raise ValueError(f"{dsn.name}: no shape drawn" + (f" on {', '.join(sorted(layers))}" if layers else ""))
    return tuple(int(v) for v in (boxes[:, 0, 0].min(), boxes[:, 0, 1].min(), boxes[:, 1, 0].max(),
                                  boxes[:, 1, 1].max()))


def write(dsn, path, cellname=None):
    """Write one laygo2 Design as a flat GDS cell; returns the path."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(cellname or dsn.cellname)
    for kind, e, box in _shapes(design_elements(dsn)):
        layer, datatype = gds_layer(*e.layer)
        if kind == "text":
            cell.add(gdstk.Label(e.text, tuple(box[0] * NM), layer=layer, texttype=datatype))
        else:
            cell.add(gdstk.rectangle(tuple(box[0] * NM), tuple(box[1] * NM), layer=layer, datatype=datatype))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path
