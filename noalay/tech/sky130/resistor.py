"""SKY130 res_xhigh_po template"""
import functools
import re

from laygo2.object.template import UserDefinedTemplate

from . import rules as r
from .devices import DeviceRuleError, read_text, size_nm, um
from .drawing import Drawing, contact_stack
from .layers import KitError, kit_file

MODEL_FILE = ("sky130A", "libs.tech", "combined", "rescap", "sky130_fd_pr__model__res.model.spice")
FIXED_WIDTH = re.compile(r"sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)$", re.I)
# Magic measures the body without the marker's reach into the heads, so the shortest L leaves
# the body itself poly.1a long.
L_MIN_NM = r.POLY_RES_W + 2 * r.POLY_RES_ENC_CONTACT
HEAD_OUT = r.POLY_RES_CONTACT_L + r.POLY_RES_ENC_CONTACT  # poly past each end of the resistor marker


@functools.lru_cache(maxsize=None)
def fixed_widths(path):
    """{width in nm: subckt name} of the width-named res_xhigh_po subcircuits in one model file."""
    lines = read_text(path).splitlines()
    found = {}
    for i, line in enumerate(lines):
        words = line.split()
        if words[:1] != [".subckt"] or len(words) < 2 or not FIXED_WIDTH.match(words[1]):
            continue
        name = words[1]

        # read the w that the subckt passes on
        body = []
        for other in lines[i + 1:]:
            if other.split()[:1] == [".ends"]:
                break
            body.append(other)
        stated = re.findall(r"\bw\s*=\s*([0-9.]+)\b", " ".join(body), re.I)
        if len(stated) != 1:
            raise KitError(f"{path}: subckt {name} states no single w")

        # hold it to the width in the name
        w_nm = round(float(stated[0]) * 1000)
        named = FIXED_WIDTH.match(name)
        if w_nm != round(float(f"{named.group(1)}.{named.group(2)}") * 1000):
            raise KitError(f"{path}: subckt {name} passes w = {stated[0]}, not the width in its name")
        found[w_nm] = name
    if not found:
        raise KitError(f"{path}: no width-named sky130_fd_pr__res_xhigh_po subckt")
    return found


def kit_widths(kit="sky130"):
    return fixed_widths(kit_file(MODEL_FILE, kit))


def check_res(w, l, kit="sky130"):
    """Body width w and length l in um; returns dict(w_nm, l_nm, model) or raises DeviceRuleError."""
    device = "res_xhigh_po"
    if kit != "sky130":
        raise DeviceRuleError(f"kit {kit!r}: only sky130 devices are modelled here")
    w_nm, l_nm = size_nm(device, "W", w), size_nm(device, "L", l)
    widths = kit_widths(kit)
    if w_nm not in widths:
        listed = ", ".join(um(v) for v in sorted(widths))
        raise DeviceRuleError(f"{device}: W = {um(w_nm)} um is not one of the kit's widths ({listed} um)")
    if l_nm < L_MIN_NM:
        raise DeviceRuleError(f"{device}: L = {um(l_nm)} um is under the shortest {um(L_MIN_NM)} um, "
                              f"whose body between the heads meets P+ poly.1a")
    return dict(w_nm=w_nm, l_nm=l_nm, model=widths[w_nm])


def urpm_margin(w_nm):
    """URPM past the poly across the body: its enclosure, or more to make the marker's least width."""
    half = -(-(r.URPM_W - w_nm) // (2 * r.GRID)) * r.GRID
    return max(r.URPM_ENC_POLY_RES, half)


def draw_res(w, l, ports=True):
    """All shapes of one res_xhigh_po without its substrate tap; ports P (left head) and M (right head).

    The body runs along x between two contacted heads. The resistor marker covers the body and
    reaches into each head up to the contact slot, so its length is the SPICE L, as Magic reports
    it. The origin is the poly's lower left corner. d.anchors gives the poly, marker and head met1 boxes.
    """
    p = check_res(w, l)
    W, L = p["w_nm"], p["l_nm"]
    d = Drawing()

    # draw the poly bar and the resistor marker
    x_end = L + 2 * HEAD_OUT
    poly = d.rect("poly", 0, 0, x_end, W)
    marker = d.rect("poly", HEAD_OUT, 0, HEAD_OUT + L, W, purpose="res")

    # contact each head: slots, li, mcon, met1
    n_slot, y_slot = contact_stack(W, r.POLY_RES_CONTACT_W, r.POLY_RES_CONTACT_SP, r.POLY_RES_ENC_CONTACT)
    n_col, x_mc = contact_stack(r.POLY_RES_HEAD, r.MCON, r.MCON_SP, 0)
    n_row, y_mc = contact_stack(W, r.MCON, r.MCON_SP, 0)
    heads = []
    for x_slot, x_li in ((r.POLY_RES_ENC_CONTACT, 0), (HEAD_OUT + L, x_end - r.POLY_RES_HEAD)):
        for k in range(n_slot):
            y = y_slot + k * (r.POLY_RES_CONTACT_W + r.POLY_RES_CONTACT_SP)
            d.rect("licon1", x_slot, y, x_slot + r.POLY_RES_CONTACT_L, y + r.POLY_RES_CONTACT_W)
        d.rect("li1", x_li, 0, x_li + r.POLY_RES_HEAD, W)
        for i in range(n_col):
            for k in range(n_row):
                x, y = x_li + x_mc + i * (r.MCON + r.MCON_SP), y_mc + k * (r.MCON + r.MCON_SP)
                d.rect("mcon", x, y, x + r.MCON, y + r.MCON)
        e = r.M1_ENC_MCON_END
        span_x = n_col * (r.MCON + r.MCON_SP) - r.MCON_SP
        span_y = n_row * (r.MCON + r.MCON_SP) - r.MCON_SP
        heads.append(d.rect("met1", x_li + x_mc - e, y_mc - e, x_li + x_mc + span_x + e, y_mc + span_y + e))

    # wrap the implant and the markers round poly and heads
    e = r.NPC_ENC_POLY_RES
    d.rect("npc", -e, -e, x_end + e, W + e)
    e = r.PSDM_ENC_POLY_RES
    d.rect("psdm", -e, -e, x_end + e, W + e)
    e, ey = r.URPM_ENC_POLY_RES, urpm_margin(W)
    d.rect("urpm", -e, -ey, x_end + e, W + ey)

    # label the ports
    if ports:
        for net, box in zip(("P", "M"), heads):
            d.pin(net, "met1", box)
    d.anchors = dict(poly=poly, marker=marker, heads=heads)
    return d


def res_template():
    """laygo2 template of res_xhigh_po; params: w, l (um), ports."""
    def shapes(params):
        return draw_res(params["w"], params["l"], params.get("ports", True))

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return shapes(params).instance("res_xhp", params, name=name, transform=transform)

    return UserDefinedTemplate(name="res_xhp", bbox_func=lambda p: shapes(p).bbox(),
                               pins_func=lambda p: shapes(p).pins, generate_func=generate)
