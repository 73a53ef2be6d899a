"""laygo2 grids for SKY130: a placement grid per row, routing grids for li1, met1 and met2.

Routing pitches are width + spacing of the kit's rules, rounded up to 10 nm; vias are the
project's own templates (mcon li1-met1, via met1-met2).
"""
import numpy as np
from laygo2.object.database import GridLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import rules as r


def placement_grid(x_pitch, row_heights, name="row"):
    """x at one pitch (a row's gate pitch); y at the listed row heights, bottom row first."""
    ys = np.cumsum([0] + list(row_heights))
    gx = OneDimGrid(name=f"{name}_x", scope=[0, int(x_pitch)], elements=[0])
    gy = OneDimGrid(name=f"{name}_y", scope=[0, int(ys[-1])], elements=[int(v) for v in ys[:-1]])
    return PlacementGrid(name=name, vgrid=gx, hgrid=gy)


def _via_template(name, cut_layer, cut, lower, lower_enc, upper, upper_enc):
    """A single cut with its two metals, centred on the origin."""
    def shapes():
        h = cut // 2
        return {
            "cut": Rect(xy=[[-h, -h], [h, h]], layer=[cut_layer, "drawing"]),
            "lower": Rect(xy=[[-h - lower_enc, -h - lower_enc], [h + lower_enc, h + lower_enc]], layer=[lower, "drawing"]),
            "upper": Rect(xy=[[-h - upper_enc, -h - upper_enc], [h + upper_enc, h + upper_enc]], layer=[upper, "drawing"]),
        }

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return VirtualInstance(name=name, libname="noalay", cellname=name or "via", xy=np.array([0, 0]),
                               native_elements=shapes(), shape=shape, pitch=pitch,
                               unit_size=np.array([0, 0]), pins={}, transform=transform, params=params)

    return UserDefinedTemplate(name=name, bbox_func=lambda p: np.array([[0, 0], [0, 0]]),
                               pins_func=lambda p: {}, generate_func=generate)


VIA_LI1_MET1 = _via_template("via_li1_met1", "mcon", r.MCON, "li1", 0, "met1", r.M1_ENC_MCON_END)
VIA_MET1_MET2 = _via_template("via_met1_met2", "via", r.VIA, "met1", r.M1_ENC_VIA, "met2", r.M2_ENC_VIA)


def _pitch(width, space):
    return int(-(-(width + space) // 10) * 10)


# layer: (wire width, pitch), both nm. met1 and met2 are wide enough to land a via (via.4a, m2.4).
TRACKS = {
    "li1": (r.LI_W, _pitch(r.LI_W, r.LI_SP)),
    "met1": (r.VIA + 2 * r.M1_ENC_VIA, _pitch(r.VIA + 2 * r.M1_ENC_VIA, r.M1_SP)),
    "met2": (r.VIA + 2 * r.M2_ENC_VIA, _pitch(r.VIA + 2 * r.M2_ENC_VIA, r.M2_SP)),
}


def routing_grid(name, vlayer, hlayer, via):
    """Vertical wires on vlayer and horizontal on hlayer, at their track pitches."""
    vw, vp = TRACKS[vlayer]
    hw, hp = TRACKS[hlayer]
    gx = OneDimGrid(name=f"{name}_x", scope=[0, vp], elements=[0])
    gy = OneDimGrid(name=f"{name}_y", scope=[0, hp], elements=[0])
    return RoutingGrid(name=name, vgrid=gx, hgrid=gy,
                       vwidth=CircularMapping([vw]), hwidth=CircularMapping([hw]),
                       vextension=CircularMapping([vw // 2]), hextension=CircularMapping([hw // 2]),
                       vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
                       hlayer=CircularMapping([[hlayer, "drawing"]], dtype=object),
                       pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
                       pin_hlayer=CircularMapping([[hlayer, "pin"]], dtype=object),
                       viamap=CircularMappingArray(elements=np.array([[via]]), dtype=object),
                       primary_grid="vertical")


def grids():
    """The routing grids: li1 to met1 (mcon), met1 to met2 (via), each way round."""
    lib = GridLibrary(name="sky130_noalay")
    for g in (routing_grid("routing_li1_met1", "li1", "met1", VIA_LI1_MET1),
              routing_grid("routing_met2_met1", "met2", "met1", VIA_MET1_MET2),
              routing_grid("routing_met1_met2", "met1", "met2", VIA_MET1_MET2)):
        lib.append(g)
    return lib
