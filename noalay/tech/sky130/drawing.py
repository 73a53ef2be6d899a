"""Template drawing on the manufacturing grid"""
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from . import rules as r


def snap(v):
    """Down to the 5 nm manufacturing grid."""
    return int(v // r.GRID * r.GRID)


def on_grid(*values):
    return all(float(v) == int(v) and int(v) % r.GRID == 0 for v in values)


class Drawing:
    """Shapes of one template, collected as laygo2 objects."""

    def __init__(self):
        self.elements = {}
        self.pins = {}
        self.anchors = {}

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        if not on_grid(x0, y0, x1, y1):
            raise ValueError(f"{layer} rectangle ({x0}, {y0}, {x1}, {y1}) is off the {r.GRID} nm grid")
        name = f"{layer}_{purpose}_{len(self.elements)}"
        self.elements[name] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])
        return (x0, y0, x1, y1)

    def pin(self, net, layer, box):
        """A port: the pin shape over the metal and a label at its centre (Magic reads both)."""
        (x0, y0, x1, y1) = box
        self.pins[net] = Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net)
        self.elements[f"{net}_pin"] = self.pins[net]
        xc, yc = snap((x0 + x1) // 2), snap((y0 + y1) // 2)
        self.elements[f"{net}_label"] = Text(xy=[[xc, yc], [xc, yc]], layer=[layer, "label"], text=net)

    def boxes(self, layer, purpose="drawing"):
        return [tuple(int(v) for v in e.xy.flatten()) for e in self.elements.values()
                if isinstance(e, Rect) and not isinstance(e, Pin) and list(e.layer) == [layer, purpose]]

    def bbox(self):
        xy = np.array([e.xy for e in self.elements.values() if isinstance(e, Rect)])
        return np.array([[xy[:, 0, 0].min(), xy[:, 0, 1].min()], [xy[:, 1, 0].max(), xy[:, 1, 1].max()]])

    def instance(self, cellname, params, name=None, transform="R0"):
        bbox = self.bbox()
        return VirtualInstance(name=name, libname="noalay", cellname=cellname, xy=np.array([0, 0]),
                               native_elements=self.elements, shape=None, pitch=None,
                               unit_size=bbox[1] - bbox[0], pins=self.pins, transform=transform, params=params)


def contact_stack(length, cut, space, enclosure):
    """(count, first offset) of cuts of size cut at pitch cut + space, centred in length."""
    count = max(1, (length - 2 * enclosure + space) // (cut + space))
    span = count * (cut + space) - space
    if span + 2 * enclosure > length:
        raise ValueError(f"no room for one {cut} nm cut in {length} nm")
    return count, snap((length - span) / 2)
