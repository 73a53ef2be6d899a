"""res_xhigh_po cells: drawn body against SPICE, size rules, resistance by hand and by ngspice"""
import math
import os
import re
import shutil
import subprocess

import gdstk
import klayout.db as db
import pytest

import noalay.build
from noalay.checks.spice_netlist import SpiceError, read_subckt
from noalay.primitives.res import cell
from noalay.tech.sky130.devices import DeviceRuleError
from noalay.tech.sky130.layers import KitError, gds_layer, kit_file
from noalay.tech.sky130.resistor import check_res, draw_res, fixed_widths, kit_widths

CELLS = sorted(name for name, (kind, _) in noalay.build.cells().items() if kind == "res")
RES_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)$", re.I)


class ReadError(ValueError):
    """A netlist or a layout the readers below cannot read."""


def spice_resistor(path):
    """(W, L) in um of the one res_xhigh_po of a cell's netlist, read by the product's SPICE reader."""
    try:
        found = read_subckt(path).instances
    except SpiceError as error:
        raise ReadError(str(error)) from None
    if len(found) != 1:
        raise ReadError(f"{path}: {len(found)} instances, not one resistor")
    (inst,) = found
    width = RES_MODEL.match(inst.model)
    if not width or len(inst.nodes) != 3 or set(inst.params) != {"l"}:
        raise ReadError(f"{path}:{inst.line}: not a width-named res_xhigh_po with L alone")
    return float(f"{width.group(1)}.{width.group(2)}"), float(inst.params["l"])


def drawn_body(gds_path, cell_name):
    """(L, W) in nm of the resistor marker over poly, which must run from one contact head's slots to the other's."""
    layout = db.Layout()
    layout.read(str(gds_path))
    if [c.name for c in layout.top_cells()] != [cell_name]:
        raise ReadError(f"{gds_path}: top cells {[c.name for c in layout.top_cells()]}, not [{cell_name!r}]")
    top = layout.top_cells()[0]

    def region(name, purpose="drawing"):
        return db.Region(top.begin_shapes_rec(layout.layer(*gds_layer(name, purpose))))

    poly = region("poly")
    marker = (region("poly", "res") & poly).merged()
    if marker.count() != 1 or not marker.is_box():
        raise ReadError(f"{gds_path}: {marker.count()} resistor markers over poly, not one rectangle")
    body = marker.bbox()

    # the marker spans the poly's whole width
    across = poly & db.Region(db.Box(body.left, body.bottom - 1000, body.right, body.top + 1000))
    if across.bbox().height() != body.height():
        raise ReadError(f"{gds_path}: the marker is {body.height()} nm wide, the poly under it {across.bbox().height()}")

    # the marker ends at the inner edges of the two heads' slots
    cuts = [p.bbox() for p in (region("licon1") & poly).each()]
    left = [c for c in cuts if c.right <= body.left]
    right = [c for c in cuts if c.left >= body.right]
    if not left or not right or len(left) + len(right) != len(cuts):
        raise ReadError(f"{gds_path}: contact slots lie inside the body or not on both sides of it")
    if max(c.right for c in left) != body.left or min(c.left for c in right) != body.right:
        raise ReadError(f"{gds_path}: the marker does not run from slot to slot")
    scale = round(layout.dbu * 1000)
    return body.width() * scale, body.height() * scale


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    print(f"building {' '.join(CELLS)} into {out}")
    assert noalay.build.main(["--out", str(out), *CELLS]) == 0
    return out


def test_three_sizes_are_built():
    assert CELLS == ["res_xhp_l", "res_xhp_m", "res_xhp_s"]


@pytest.mark.parametrize("cell_name", CELLS)
def test_drawn_body_equals_spice_l_and_w(built, cell_name):
    w, l = spice_resistor(built / "spice" / f"{cell_name}.spice")
    length, width = drawn_body(built / "gds" / f"{cell_name}.gds", cell_name)
    print(f"{cell_name}: SPICE W/L {w}/{l} um, drawn {width}/{length} nm")
    assert (length, width) == (round(l * 1000), round(w * 1000))


# readers: garbled or missing input fails
@pytest.mark.parametrize("body", [
    ".subckt c P M B\nXR1 P M B sky130_fd_pr__res_xhigh_po_0p35\n.ends c\n",           # no L
    ".subckt c P M B\nXR1 P M B sky130_fd_pr__res_xhigh_po L=2\n.ends c\n",            # no width in the name
    ".subckt c P M B\nXR1 P M B sky130_fd_pr__res_xhigh_po_0p35 L=2\n",                # no .ends
    ".subckt c P M B\nXR1 P M B sky130_fd_pr__res_xhigh_po_0p35 L=2 W=0.35\n.ends c\n",  # a W the model fixes
    ".subckt c P M B\nR1 P M 10k\n.ends c\n",                                          # an ideal resistor
    "",
])
def test_garbled_resistor_netlist_fails(tmp_path, body):
    path = tmp_path / "c.spice"
    path.write_text(body)
    with pytest.raises(ReadError):
        spice_resistor(path)


def write_gds(path, shapes):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("c")
    for name, purpose, box in shapes:
        layer, datatype = gds_layer(name, purpose)
        top.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=datatype))
    lib.write_gds(str(path))
    return path


POLY = ("poly", "drawing", (0, 0, 6.16, 0.35))
SLOTS = [("licon1", "drawing", (0.08, 0.08, 2.08, 0.27)), ("licon1", "drawing", (4.08, 0.08, 6.08, 0.27))]


@pytest.mark.parametrize("marker, ok", [
    ((2.08, 0, 4.08, 0.35), True),
    ((2.08, 0, 4.075, 0.35), False),   # 5 nm short of the right slot
    ((2.075, 0, 4.08, 0.35), False),   # 5 nm into the left slot
    ((2.08, 0, 4.08, 0.345), False),   # 5 nm narrower than the poly
    (None, False),                     # no marker
])
def test_body_reader_just_past_each_limit(tmp_path, marker, ok):
    shapes = [POLY, *SLOTS] + ([("poly", "res", marker)] if marker else [])
    path = write_gds(tmp_path / "c.gds", shapes)
    if ok:
        assert drawn_body(path, "c") == (2000, 350)
    else:
        with pytest.raises(ReadError):
            drawn_body(path, "c")


def test_body_reader_refuses_another_top_cell(tmp_path):
    path = write_gds(tmp_path / "c.gds", [POLY, *SLOTS, ("poly", "res", (2.08, 0, 4.08, 0.35))])
    with pytest.raises(ReadError, match="top cells"):
        drawn_body(path, "other")


# size rules
def test_widths_are_the_kits():
    # the width-named subcircuits of the kit's combined models: 0p35, 0p69, 1p41, 2p85, 5p73
    assert sorted(kit_widths()) == [350, 690, 1410, 2850, 5730]


@pytest.mark.parametrize("w", [0.345, 0.355, 0.685, 0.695, 1.4, 5.74, 1.0])
def test_width_not_of_the_kit_fails(w):
    with pytest.raises(DeviceRuleError, match="not one of the kit's widths"):
        check_res(w, 10)


def test_length_just_under_the_shortest_fails():
    # 0.35 um of body between the two 0.08 um reaches of the marker into the heads
    assert check_res(0.35, 0.51)["l_nm"] == 510
    with pytest.raises(DeviceRuleError, match="shortest"):
        check_res(0.35, 0.505)


@pytest.mark.parametrize("w, l", [(None, 2), (0.35, None), ("0.35", 2), (0.35, "2"), (-0.35, 2), (0.35, -2),
                                  (math.nan, 2), (0.35, math.inf), (True, 2), (0.35, 2.002), (0, 2)])
def test_garbled_size_fails(w, l):
    with pytest.raises(DeviceRuleError):
        check_res(w, l)


def test_wrong_kit_fails():
    with pytest.raises(DeviceRuleError, match="nokit"):
        check_res(0.35, 2, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        kit_widths("nokit")


def test_generator_refuses_a_width_not_of_the_kit():
    with pytest.raises(DeviceRuleError):
        cell("c", 0.5, 2)
    with pytest.raises(DeviceRuleError):
        draw_res(0.5, 2)


@pytest.mark.parametrize("text, why", [
    ("* nothing\n", "no width-named"),
    (".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1\nx0 r0 r1 sub m l=l w=0.36\n.ends\n", "not the width"),
    (".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1\nx0 r0 r1 sub m l=l\n.ends\n", "no single w"),
    (".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1\nx0 r0 r1 sub m w=0.35 w=0.35\n.ends\n", "no single w"),
])
def test_garbled_model_file_fails(tmp_path, text, why):
    path = tmp_path / "models.spice"
    path.write_text(text)
    with pytest.raises(KitError, match=why):
        fixed_widths(str(path))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(KitError):
        fixed_widths(str(tmp_path / "none.spice"))


# every kit width at its shortest and at odd multiples of 5 nm
@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
@pytest.mark.parametrize("l", [0.51, 0.515, 13.335, 100.005])
def test_accepted_sizes_draw(w, l):
    d = draw_res(w, l)
    (x0, _, x1, _), = d.boxes("poly", "res")
    assert x1 - x0 == round(l * 1000)


# The kit's tt model of res_xhigh_po (combined library): two heads of 188.2 Ohm um / (w_eff + 1.41) and a body
# of 2000 Ohm/sq over (L - 0.0592) / w_eff, where w_eff = W - 0.056, less 0.0672 (0.69 - W) under 0.69 um.
def model_ohms(w, l):
    w_eff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    return 2 * 188.2 / (w_eff + 1.41) + 2000 * (l - 0.0592) / w_eff


HAND_OHMS = {
    "res_xhp_s": 12695,  # 0.35 x 1.75: w_eff 0.2712, heads 2 x 112.0, body 12471
    "res_xhp_m": 21764,  # 0.69 x 6.9: w_eff 0.634, heads 2 x 92.1, body 21580
    "res_xhp_l": 62530,  # 1.41 x 42.3: w_eff 1.354, heads 2 x 68.1, body 62394
}
SIM_CURRENT = 1e-6  # small, so the body's voltage coefficient stays under 0.1 %


def test_hand_figures_follow_the_model_terms(built):
    for name in CELLS:
        w, l = spice_resistor(built / "spice" / f"{name}.spice")
        assert model_ohms(w, l) == pytest.approx(HAND_OHMS[name], abs=1)


def test_ngspice_op_against_hand(built, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = kit_file(("sky130A", "libs.tech", "combined", "sky130.lib.spice"))
    assert library.is_file(), f"{library} is missing"

    # write one deck with every size, each fed 1 uA into P with M and B at ground
    lines = ["* res_xhp cells at 1 uA", f".lib {library} tt"]
    lines += [f".include {built / 'spice' / f'{name}.spice'}" for name in CELLS]
    for name in CELLS:
        lines += [f"X{name} p_{name} 0 0 {name}", f"I{name} 0 p_{name} {SIM_CURRENT}"]
    lines += [".control", "op", "print " + " ".join(f"v(p_{name})" for name in CELLS), ".endc", ".end"]
    deck = tmp_path / "res_op.sp"
    deck.write_text("\n".join(lines) + "\n")

    # run it on one thread
    print(f"ngspice -b {deck}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    volts = {m.group(1): float(m.group(2)) for m in re.finditer(r"^v\(p_(\w+)\)\s*=\s*(\S+)$", run.stdout, re.M)}
    assert sorted(volts) == CELLS, f"ngspice printed {sorted(volts)}:\n{run.stdout[-2000:]}"

    for name in CELLS:
        ohms = volts[name] / SIM_CURRENT
        print(f"{name}: hand {HAND_OHMS[name]} Ohm, ngspice {ohms:.0f} Ohm")
        assert ohms == pytest.approx(HAND_OHMS[name], rel=0.02)
