"""Guard rings and their closure check"""
import subprocess
import sys

import klayout.db as db
import pytest

from noalay.build import RING_SIZES
from noalay.checks import geometry
from noalay.primitives import ring
from noalay.tech.sky130.drawing import Drawing
from noalay.tech.sky130.layers import gds_layer

from built_cells import build_cells

# one gate (poly over diffusion) in a ring whose inner edge is HOLE, sides SIDE wide, nm
DIFF = (0, 0, 1000, 500)
POLY = (400, -130, 550, 630)
HOLE = (-400, -400, 1400, 900)
SIDE = 290


def sides(box, gap=0):
    """Bottom, top, left and right of a ring; the right side stops gap short of the top."""
    x0, y0, x1, y1 = box
    X0, Y0, X1, Y1 = x0 - SIDE, y0 - SIDE, x1 + SIDE, y1 + SIDE
    return [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, Y0, x0, Y1), (x1, Y0, X1, y1 - gap)]


def moved(box, dx=0, dy=0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def draw(path, taps, gates=((DIFF, POLY),), cell="c"):
    """A cell of tap rectangles and of gates, each a (diffusion, poly) pair."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def put(name, box):
        top.shapes(layout.layer(*gds_layer(name))).insert(db.Box(*box))

    for box in taps:
        put("tap", box)
    for diff, poly in gates:
        put("diff", diff)
        put("poly", poly)
    layout.write(str(path))


def run(tmp_path, taps, gates=((DIFF, POLY),)):
    """The ring check's results on a drawn cell, by check name."""
    draw(tmp_path / "c.gds", taps, gates)
    results = geometry.check_ring(tmp_path / "c.gds", "c")
    for result in results:
        print(result.line())
    assert [r.name for r in results] == list(geometry.RING_CHECKS)
    return {r.name: r for r in results}


# abutting sides close the ring; a gap of one grid step opens it
@pytest.mark.parametrize("gap, passed", [(0, True), (5, False)])
def test_gap_of_one_grid_step_opens_the_ring(tmp_path, gap, passed):
    result = run(tmp_path, sides(HOLE, gap))["ring"]
    assert result.passed == passed
    assert ("ring open" in result.line()) != passed
    if passed:
        assert result.text == "one tap loop with one hole, all 1 gate inside"
    else:
        assert result.text == "ring open: no tap polygon closes round the devices, 1 tap polygon"


def test_open_ring_in_pieces_names_their_count(tmp_path):
    taps = sides(HOLE, 5)
    x0, y0, x1, y1 = taps[2]
    taps[2] = (x0, y0, x1, HOLE[3] - 5)
    result = run(tmp_path, taps)["ring"]
    assert not result.passed and result.text.endswith("2 tap polygons")


def test_closed_ring_beside_the_device_fails(tmp_path):
    gates = [(moved(DIFF, dx=3000), moved(POLY, dx=3000))]
    result = run(tmp_path, sides(HOLE), gates)["ring"]
    assert not result.passed and "ring open" not in result.line()
    assert result.text == "1 of 1 gate not inside the tap loop's hole"


# a gate on the hole's edge is inside; one grid step further it reaches into the tap
@pytest.mark.parametrize("dx, passed", [(HOLE[2] - POLY[2], True), (HOLE[2] - POLY[2] + 5, False)])
def test_gate_at_the_hole_edge(tmp_path, dx, passed):
    diff = (DIFF[0], DIFF[1], POLY[2] + dx, DIFF[3])
    result = run(tmp_path, sides(HOLE), [(diff, moved(POLY, dx=dx))])["ring"]
    assert result.passed == passed and "ring open" not in result.line()


# one gate in and one out, drawn in either order
@pytest.mark.parametrize("order", [1, -1])
def test_one_gate_outside_fails_in_either_order(tmp_path, order):
    gates = [(DIFF, POLY), (moved(DIFF, dy=-3000), moved(POLY, dy=-3000))][::order]
    result = run(tmp_path, sides(HOLE), gates)["ring"]
    assert not result.passed and result.text == "1 of 2 gates not inside the tap loop's hole"


# a second closed loop round the first, or beside it, drawn in either order
@pytest.mark.parametrize("second", ["round", "beside"])
@pytest.mark.parametrize("order", [1, -1])
def test_two_loops_fail(tmp_path, second, order):
    outer = (HOLE[0] - 1000, HOLE[1] - 1000, HOLE[2] + 1000, HOLE[3] + 1000)
    other = sides(outer) if second == "round" else sides(moved(HOLE, dx=5000))
    result = run(tmp_path, (sides(HOLE) + other)[::order])["ring"]
    assert not result.passed and "ring open" not in result.line()
    assert (result.figure, result.text) == (2, "2 closed tap loops, exactly one asked")


def test_two_holes_fail(tmp_path):
    bar = (HOLE[0], 700, HOLE[2], 800)
    result = run(tmp_path, sides(HOLE) + [bar])["ring"]
    assert not result.passed and "ring open" not in result.line()
    assert result.text == "the tap loop has 2 holes, exactly one asked"


def test_ring_without_a_gate_fails(tmp_path):
    results = run(tmp_path, sides(HOLE), gates=())
    assert results["read"].passed and not results["ring"].passed
    assert "no gate" in results["ring"].text


# a GDS that cannot be read fails both checks, neither saying "ring open"
@pytest.mark.parametrize("spoil", ["no gds", "garbled gds", "other cell"])
def test_unreadable_gds_fails(tmp_path, spoil):
    path = tmp_path / "c.gds"
    draw(path, sides(HOLE), cell="other" if spoil == "other cell" else "c")
    if spoil == "no gds":
        path.unlink()
    if spoil == "garbled gds":
        path.write_bytes(b"this is not a GDS stream\n" * 20)
    results = geometry.check_ring(path, "c")
    print("\n".join(r.line() for r in results))
    assert [r.name for r in results] == list(geometry.RING_CHECKS)
    assert not any(r.passed for r in results)
    assert not any("ring open" in r.line() for r in results)


def test_cli_takes_ring_cells_alone(tmp_path):
    draw(tmp_path / "good.gds", sides(HOLE), cell="good")
    draw(tmp_path / "open.gds", sides(HOLE, 5), cell="open")
    command = [sys.executable, "-m", "noalay.checks.geometry", "--gds", str(tmp_path)]
    done = subprocess.run(command + ["--ring", "good"], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and "geometry good ring PASS" in done.stdout
    done = subprocess.run(command + ["--ring", "good", "open"], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1 and "geometry open ring FAIL ring open" in done.stdout

    # no cell at all, or a matched cell without --spice, is refused
    assert subprocess.run(command, capture_output=True).returncode == 2
    assert subprocess.run(command + ["good"], capture_output=True).returncode == 2


def test_built_ring_cells_pass(tmp_path):
    cells = list(RING_SIZES)
    assert len(cells) == 8
    build_cells(tmp_path, cells)
    for cell in cells:
        results = geometry.check_ring(tmp_path / "gds" / f"{cell}.gds", cell)
        print("\n".join(r.line() for r in results))
        assert all(r.passed for r in results)
        assert results[0].figure == RING_SIZES[cell]["nf"]


@pytest.mark.parametrize("kind, device, words", [
    ("x", "nfet_01v8_lvt", "ring kind 'x'"),
    ("p", "pfet_01v8_lvt", "takes a 'n' ring, not 'p'"),
    ("n", "nfet_01v8_lvt", "takes a 'p' ring, not 'n'"),
    ("n", "nfet_03v3_nvt", "takes a 'p' ring, not 'n'"),
    ("p", "nfet_09v9_lvt", "is not one of"),
], ids=["kind", "p device in p ring", "n device in n ring", "native in n ring", "device"])
def test_generator_refuses_a_bad_pairing(kind, device, words):
    with pytest.raises(ValueError, match=words):
        ring.cell("c", kind, device, 1.0, 0.5, 2)


@pytest.mark.parametrize("w, passed", [(26.62, True), (26.625, False)])
def test_reach_limit(w, passed):
    """nfet_01v8_lvt, L = 0.5 um, 35 fingers, by hand.

    Drawn extent in y: the source strap's met1 bottom at -0.49 um, the npc over the gate
    contacts at W + 0.25 + 0.165 + 0.085 + 0.1 = W + 0.6 um. The ring's inner edge is 0.145 um
    past both, so the diffusion's middle row lies (W + 1.38) / 2 um from it: 14 um, the limit,
    at W = 26.62 um. In x the hole is 0.83 + 0.79 x 35 = 28.48 um wide, 14.24 um from its middle.
    """
    if passed:
        dsn, netlist, about = ring.cell("c", "p", "nfet_01v8_lvt", w, 0.5, 35)
        assert f"W={w}" in netlist
    else:
        with pytest.raises(ValueError, match=r"lies 14\.00\d um inside the ring, past 14 um"):
            ring.cell("c", "p", "nfet_01v8_lvt", w, 0.5, 35)


def test_ring_inside_too_small_is_refused():
    with pytest.raises(ValueError, match="at least 630 nm"):
        ring.draw_ring((0, 0, 625, 2000), "p")
    assert ring.draw_ring((0, 0, 630, 630), "p").boxes("tap")


# a diffusion off the hole's middle, on either side: its nearest point to the middle is the farthest from the ring
@pytest.mark.parametrize("diff, far", [((10, 5, 20, 10), 10), ((90, 2, 95, 4), 4)])
def test_reach_of_a_diffusion_off_the_middle(diff, far):
    assert ring.reach(diff, (0, 0, 100, 40)) == far


# mirror_1to4_s keeps its own p-tap rows, so its psdm faces the ring's psdm across the gap.
def test_ring_round_a_tapped_block_keeps_the_implant_spacing(tmp_path):
    from noalay.build import MIRROR_SIZES
    from noalay.export import gds
    from noalay.primitives import mirror

    dsn, _, _ = mirror.cell("ringed", **MIRROR_SIZES["mirror_1to4_s"])
    ring.ring_round(dsn, "p")
    gds.write(dsn, tmp_path / "ringed.gds", cellname="ringed")

    # measure the psdm spacing and the ring's closure on the written GDS
    layout = db.Layout()
    layout.read(str(tmp_path / "ringed.gds"))
    top = layout.top_cells()[0]
    psdm = db.Region(top.begin_shapes_rec(layout.layer(*gds_layer("psdm")))).merged()
    print(f"{psdm.count()} psdm polygons")
    assert psdm.space_check(380).is_empty()
    assert not psdm.space_check(385).is_empty()
    results = geometry.check_ring(tmp_path / "ringed.gds", "ringed")
    print("\n".join(r.line() for r in results))
    assert all(r.passed for r in results)


# li.5 of the kit's KLayout deck: li1 encloses licon by 80 nm on two opposite edges
LI_ENC = 80


def li_misses(drawing):
    """licon1 boxes of a drawing that merged li1 does not enclose by LI_ENC on two opposite sides."""
    li = db.Region()
    for box in drawing.boxes("li1"):
        li.insert(db.Box(*box))
    li.merge()
    misses = []
    e = LI_ENC
    for x0, y0, x1, y1 in drawing.boxes("licon1"):
        strips = [(x0, y0, x1, y1),
                  (x0 - e, y0, x0, y1), (x1, y0, x1 + e, y1), (x0, y0 - e, x1, y0), (x0, y1, x1, y1 + e)]
        inside, left, right, bottom, top = ((db.Region(db.Box(*s)) - li).is_empty() for s in strips)
        if not (inside and (left and right or bottom and top)):
            misses.append((x0, y0, x1, y1))
    return misses


# A licon 60 nm in from both ends of a one-contact li1 strip fails, as the ring's corner contacts did.
# Both ends or both sides at 80 pass, and 75 at either end fails.
@pytest.mark.parametrize("li, passed", [
    ((0, 0, 290, 170), False),
    ((-20, 0, 310, 170), True),
    ((-20, 0, 305, 170), False),
    ((-15, 0, 310, 170), False),
    ((60, -80, 230, 250), True),
    (None, False),
], ids=["60 ends", "80 ends", "80 and 75", "75 and 80", "80 sides", "no li1"])
def test_li_measure(li, passed):
    drawing = Drawing()
    drawing.rect("licon1", 60, 0, 230, 170)
    if li:
        drawing.rect("li1", *li)
    assert (li_misses(drawing) == []) == passed


def corner_enclosure(drawing):
    """li1 past the bottom-left licon of the bottom line, along the line, nm."""
    licons = drawing.boxes("licon1")
    bottom = min(b[1] for b in licons)
    first = min(b[0] for b in licons if b[1] == bottom)
    return first - min(b[0] for b in drawing.boxes("li1"))


# Hole widths 850 to 885 nm left the corner contacts 60 to 75 nm of li1, 890 the first past them: its
# bottom and top lines take one contact more, and the corner one sits exactly 80 nm in.
@pytest.mark.parametrize("width, enclosure", [(845, 225), (850, 230), (885, 245), (890, 80)])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_corner_contact_at_the_old_misses(kind, width, enclosure):
    drawing = ring.draw_ring((0, 0, width, 1000), kind)
    print(f"{kind} ring {width} nm wide: corner contact {corner_enclosure(drawing)} nm inside li1")
    assert corner_enclosure(drawing) == enclosure
    assert li_misses(drawing) == []


# every hole length over one contact pitch and a half on the 5 nm grid, each way, both kinds
@pytest.mark.parametrize("kind", ["p", "n"])
def test_li_encloses_every_contact_at_every_length(kind):
    lengths = range(ring.HOLE_MIN, ring.HOLE_MIN + 520, 5)
    contacts = 0
    for length in lengths:
        for box in ((0, 0, length, 1000), (0, 0, 1000, length)):
            drawing = ring.draw_ring(box, kind)
            contacts += len(drawing.boxes("licon1"))
            assert li_misses(drawing) == [], f"{kind} ring inside {box}"
    rings = 2 * len(lengths)
    print(f"{kind}: {rings} rings, {contacts} contacts, each enclosed by li1 on two opposite sides")

    # three contacts or more on the bottom and top lines, one or more on each side
    assert contacts >= 8 * rings
