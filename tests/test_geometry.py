"""Geometry check of matched primitives"""
import subprocess
import sys
from fractions import Fraction

import klayout.db as db
import pytest

from noalay.build import build
from noalay.checks import geometry
from noalay.checks.spice_netlist import SpiceError, read_subckt, transistors
from noalay.tech.sky130.layers import gds_layer

# drawing sizes, nm: gate pitch 500 (limit 0.500 um), gate length 150
PITCH, GATE_L, HEIGHT, CUT = 500, 150, 1000, 170
MODEL = "sky130_fd_pr__nfet_01v8_lvt"

# dummy, A, A, B, B, dummy over dummy, B, B, A, A, dummy: both centroids on one point
PAIR = ["S S S G DA G S G DB G S S S", "S S S G DB G S G DA G S S S"]
PAIR_SPICE = ["XA DA G S B {m} W=1 L=0.15 m=4", "XB DB G S B {m} W=1 L=0.15 m=4", "XDUM S S S B {m} W=1 L=0.15 m=4"]


@pytest.fixture(autouse=True)
def one_dummy_reach(monkeypatch, request):
    """The drawings here hold one dummy a side at L 0.15 um, so the rule's reach is set to what that gives.

    Tests marked real_rule keep the rule's own reach.
    """
    if "real_rule" not in request.keywords:
        monkeypatch.setattr(geometry, "DUMMY_REACH", geometry.GATE_SPACE + GATE_L + geometry.GATE_SPACE)


def draw(path, cell, rows, lift=(), purpose="label"):
    """Rows of 'sd gate sd ... sd' net names; '+N' widens the diffusion before it by N nm.

    Every diffusion and gate gets a licon and an li1 pad labelled with its net; a net named in
    lift is labelled on met3 instead, reached through mcon, met1, via, met2 and via2. Labels go
    on the label or pin purpose.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def put(name, box, purpose="drawing"):
        top.shapes(layout.layer(*gds_layer(name, purpose))).insert(box)

    def pad(net, x, y):
        cut = db.Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        put("licon1", cut)
        put("li1", cut.enlarged(40, 40))
        stack = ["li1"] + (["mcon", "met1", "via", "met2", "via2", "met3"] if net in lift else [])
        for name in stack[1:]:
            put(name, cut if name in ("mcon", "via", "via2") else cut.enlarged(60, 60))
        put(stack[-1], db.Text(net, x, y), purpose)

    for r, row in enumerate(rows):
        # size the diffusions and gates, which alternate
        pieces = []
        for word in row.split():
            if word.startswith("+"):
                pieces[-1][1] += int(word[1:])
            else:
                pieces.append([word, GATE_L if len(pieces) % 2 else PITCH - GATE_L])

        # draw them left to right on one diffusion
        y, x = r * 3 * HEIGHT, 0
        for i, (net, width) in enumerate(pieces):
            if i % 2:
                put("poly", db.Box(x, y - 200, x + width, y + HEIGHT + 400))
                pad(net, x + width // 2, y + HEIGHT + 250)
            else:
                pad(net, x + width // 2, y + HEIGHT // 2)
            x += width
        put("diff", db.Box(0, y, x, y + HEIGHT))
    layout.write(str(path))


def write_spice(path, cell, lines):
    body = "\n".join(line.format(m=MODEL) for line in lines)
    path.write_text(f"* test cell {cell}\n.subckt {cell} DA DB DC DD G G2 S B\n{body}\n.ends {cell}\n")


def run(tmp_path, rows, lines, cell="c", lift=(), purpose="label"):
    """Results of the check on a drawn cell, by check name."""
    draw(tmp_path / f"{cell}.gds", cell, rows, lift, purpose)
    write_spice(tmp_path / f"{cell}.spice", cell, lines)
    results = geometry.check_cell(tmp_path / f"{cell}.gds", tmp_path / f"{cell}.spice", cell)
    for result in results:
        print(result.line())
    return {result.name: result for result in results}


def test_common_centroid_pair_passes(tmp_path):
    results = run(tmp_path, PAIR, PAIR_SPICE)
    assert all(r.passed for r in results.values())
    assert results["centroid"].figure == 0.0
    assert results["centroid"].text == "offset 0.000 um (XA, XB), limit 0.500 um"
    assert results["dummies"].figure == 4


@pytest.mark.parametrize("purpose", ["label", "pin"])
def test_labels_reach_gates_through_the_metal_stack(tmp_path, purpose):
    results = run(tmp_path, PAIR, PAIR_SPICE, lift=("S", "G"), purpose=purpose)
    assert all(r.passed for r in results.values())


# widening the diffusion before row 2's A pair by 2 x offset moves A's centroid by offset
@pytest.mark.parametrize("offset_nm, passed", [(PITCH - 5, True), (PITCH, True), (PITCH + 5, False)])
def test_centroid_offset_at_one_pitch(tmp_path, offset_nm, passed):
    rows = [PAIR[0], f"S S S G DB G S +{2 * offset_nm} G DA G S S S"]
    result = run(tmp_path, rows, PAIR_SPICE)["centroid"]
    assert result.figure == pytest.approx(offset_nm / 1000)
    assert result.passed == passed


# groups A, B in rows 1-2 and C, D (W=2) in rows 3-4, offsets half the widening
@pytest.mark.parametrize("widen, worst", [((400, 800), "0.400 um (XC, XD)"), ((800, 400), "0.400 um (XA, XB)")])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_groups_in_either_order(tmp_path, widen, worst, order):
    rows = [PAIR[0], f"S S S G DB G S +{widen[0]} G DA G S S S",
            "S S S G2 DC G2 S G2 DD G2 S S S", f"S S S G2 DD G2 S +{widen[1]} G2 DC G2 S S S"]
    lines = PAIR_SPICE[:2] + ["XC DC G2 S B {m} W=2 L=0.15 m=4", "XD DD G2 S B {m} W=2 L=0.15 m=4",
                              "XDUM S S S B {m} W=1 L=0.15 m=8"]
    result = run(tmp_path, rows, lines[::order])["centroid"]
    assert result.text == f"offset {worst}, limit 0.500 um, worst of 2 groups"


def test_no_pitch_without_two_gates_in_a_row(tmp_path):
    lines = ["XA DA G S B {m} W=1 L=0.15 m=1", "XB DB G S B {m} W=1 L=0.15 m=1"]
    result = run(tmp_path, ["S G DA", "S G DB"], lines)["centroid"]
    assert not result.passed and "no pitch" in result.text


@pytest.mark.parametrize("row, count, passed", [
    (PAIR[0], 4, True),
    ("S S S G DA G S G DB G S", 3, False),
    ("S S S G DA G S G DB G S S S S S", 5, False),
    ("S S S G DA G S S S G DB G S", 4, False),
], ids=["good", "one fewer", "one more", "moved from the end"])
def test_dummy_count(tmp_path, row, count, passed):
    result = run(tmp_path, [row, PAIR[1]], PAIR_SPICE)["dummies"]
    assert (result.figure, result.passed) == (count, passed)
    expect = f"{count} dummy gates in 2 rows, as the rule asks" if passed else \
        f"dummy count wrong: {count} dummy gates in 2 rows; the rule asks 4"
    assert result.text.startswith(expect)


# each SPICE edit breaks one rule of matching gates to transistors
@pytest.mark.parametrize("lines, check, words", [
    (PAIR_SPICE + ["XC DC G S B {m} W=1 L=0.15 m=2"], "centroid", "XC has no gate in the GDS"),
    (PAIR_SPICE + ["XC DC G S B {m} W=1 L=0.15 m=2"], "devices", "XC has 0 gates, m=2"),
    (PAIR_SPICE[:2], "devices", "a gate on S between S and S matches no transistor"),
    (PAIR_SPICE + ["XA2 DA G S B {m} W=1 L=0.15 m=4"], "devices", "XA and XA2 have the same terminals"),
    ([PAIR_SPICE[0].replace("m=4", "m=3")] + PAIR_SPICE[1:], "devices", "XA has 4 gates, m=3"),
    ([PAIR_SPICE[0].replace("W=1", "W=2")] + PAIR_SPICE[1:], "centroid", "no matched group"),
], ids=["group without gates", "count without gates", "gate without transistor", "ambiguous", "m", "no group"])
def test_gates_against_spice(tmp_path, lines, check, words):
    result = run(tmp_path, PAIR, lines)[check]
    assert not result.passed and words in result.text


# an input that cannot be read fails every check
@pytest.mark.parametrize("spoil", ["no gds", "garbled gds", "other cell", "no spice", "cut line", "m=two", "no .ends"])
def test_unreadable_input_fails(tmp_path, spoil):
    gds, spice = tmp_path / "c.gds", tmp_path / "c.spice"
    draw(gds, "other" if spoil == "other cell" else "c", PAIR)
    write_spice(spice, "c", PAIR_SPICE)
    if spoil == "no gds":
        gds.unlink()
    if spoil == "garbled gds":
        gds.write_bytes(b"this is not a GDS stream\n" * 20)
    if spoil == "no spice":
        spice.unlink()
    if spoil in ("cut line", "m=two", "no .ends"):
        text = spice.read_text()
        text = {"cut line": text.replace("S B " + MODEL + " W=1 L=0.15 m=4\nXB", "\nXB"),
                "m=two": text.replace("m=4", "m=two", 1),
                "no .ends": text.replace(".ends c", "")}[spoil]
        spice.write_text(text)
    results = geometry.check_cell(gds, spice, "c")
    print("\n".join(r.line() for r in results))
    assert [r.name for r in results] == list(geometry.CHECKS)
    assert not any(r.passed for r in results)


def test_spice_reader_reads_continuations_and_ignores_resistors(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(f".subckt c A B S\nXR A B S sky130_fd_pr__res_xhigh_po_0p35 L=20\n"
                    f"XM A B S S {MODEL}\n+ W=2 L=1 m=8\n.ends c\n")
    assert [(t.name, t.d, t.m) for t in transistors(read_subckt(path, "c"))] == [("XM", "A", 8)]
    with pytest.raises(SpiceError):
        read_subckt(path, "d")


@pytest.mark.real_rule
def test_cli_fails_on_a_missing_dummy(tmp_path):
    # the command runs the rule's own reach: 13 dummies a side at L 0.15 um, 52 in two rows
    draw(tmp_path / "c.gds", "c", ["S S S G DA G S G DB G S", PAIR[1]])
    write_spice(tmp_path / "c.spice", "c", PAIR_SPICE)
    command = [sys.executable, "-m", "noalay.checks.geometry", "--gds", str(tmp_path), "--spice", str(tmp_path)]
    done = subprocess.run(command + ["c"], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "geometry c dummies FAIL dummy count wrong: 3 dummy gates in 2 rows; the rule asks 52" in done.stdout
    assert subprocess.run(command, capture_output=True).returncode != 0


def test_cli_passes_a_good_pair(tmp_path, capsys):
    draw(tmp_path / "c.gds", "c", PAIR)
    write_spice(tmp_path / "c.spice", "c", PAIR_SPICE)
    assert geometry.main(["--gds", str(tmp_path), "--spice", str(tmp_path), "c"]) == 0
    assert "geometry c centroid PASS" in capsys.readouterr().out


@pytest.mark.real_rule
def test_mirror_centroids_by_hand(tmp_path):
    """mirror_1to4_s by hand: L = 0.5 um, so the gate pitch is 0.5 + 2 x 0.06 + 0.17 = 0.79 um.

    Gate g is centred at x = 0.145 + 0.145 + 0.25 + 0.79 g = 0.54 + 0.79 g um. Eight dummies a
    side put the first active gate 0.29 + 8 x 0.79 = 6.61 um from the diffusion's end, the
    fewest that reach 6 um. In the order O O I O O the input owns gates 12 and 13 and the outputs
    8 to 11 and 14 to 17, so both centres lie at x = 0.54 + 0.79 x 12.5 = 10.415 um. The tap row
    puts the diffusion 1.045 um up and W = 1 um, so both lie at y = 1.545 um.
    """
    build("mirror_1to4_s", "mirror", dict(device="nfet_01v8_lvt", w=1.0, l=0.5, units_in=1, ratio=4, rows=1),
          tmp_path)
    layout, top = geometry.load(tmp_path / "gds" / "mirror_1to4_s.gds", "mirror_1to4_s")
    gates, faults = geometry.read_gates(layout, top)
    devices = geometry.merge(transistors(read_subckt(tmp_path / "spice" / "mirror_1to4_s.spice", "mirror_1to4_s")))
    assert not faults and not geometry.assign(gates, devices)
    (group,) = geometry.groups(devices)
    found = {name: (float(x) * layout.dbu, float(y) * layout.dbu)
             for name, (x, y) in geometry.centroids(group, gates).items()}
    assert found == {"XIN": pytest.approx((10.415, 1.545)), "XOUT": pytest.approx((10.415, 1.545))}
    assert min(g.sa for g in gates if g.device != "XDUM") == 6610
    result = {r.name: r for r in geometry.check_cell(tmp_path / "gds" / "mirror_1to4_s.gds",
                                            tmp_path / "spice" / "mirror_1to4_s.spice", "mirror_1to4_s")}
    assert result["centroid"].text.endswith("limit 0.790 um")
    assert result["dummies"].passed and result["dummies"].figure == 16


# the rule's count at the gate length where 2 dummies reach exactly 4 um, and one grid step shorter
@pytest.mark.real_rule
@pytest.mark.parametrize("length, count", [(2565, 2), (2560, 3), (500, 8), (5420, 1), (5415, 2)])
def test_dummy_rule_by_hand(length, count):
    print(f"L {length} nm asks {count} dummies a side")
    assert geometry.dummy_count(length) == count


@pytest.mark.real_rule
def test_merged_lines_of_one_device(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(f"* c\n.subckt c D G S B\nXA_0 D G S B {MODEL} W=1 L=0.5 nf=1 sa=0.29 sb=1.08\n"
                    f"XA_1 S G D B {MODEL} W=1 L=0.5 nf=1 sa=1.08 sb=0.29\nXB D G S B {MODEL} W=1 L=0.5 m=3\n.ends c\n")
    devices = geometry.merge(transistors(read_subckt(path, "c")))
    assert [(t.name, t.m) for t in devices] == [("XA", 2), ("XB", 3)]


@pytest.mark.real_rule
def test_lines_of_one_device_with_other_terminals_fail(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(f"* c\n.subckt c D G S B\nXA_0 D G S B {MODEL} W=1 L=0.5 nf=1 sa=0.29 sb=1.08\n"
                    f"XA_1 D S S B {MODEL} W=1 L=0.5 nf=1 sa=1.08 sb=0.29\n.ends c\n")
    with pytest.raises(SpiceError, match="XA_1 is a line of XA but differs"):
        geometry.merge(transistors(read_subckt(path, "c")))


# n-well distance: gates 1 um wide and 0.5 um long in one well box 0..20 x 0..10 um, nearest edge below
WELL = db.Box(0, 0, 20000, 10000)


def well_gate(device, x, y):
    return geometry.Gate(Fraction(x), Fraction(y), 1000 * 500, "G", "S", "D", 0, length=500, device=device)


def pfet(name):
    return geometry.Transistor(name, "D", "G", "S", "B", "sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.5, 1)


@pytest.mark.parametrize("lift, passed", [(5, True), (6, False)], ids=["one grid step", "just past it"])
def test_well_spread_at_its_limit(lift, passed):
    # B's gate sits lift nm further from the bottom edge than A's: its mean distance grows by lift
    gates = [well_gate("XA", 5000, 2000), well_gate("XB", 15000, 2000 + lift)]
    result = geometry.check_well("c", [[pfet("XA"), pfet("XB")]], gates, [WELL], 0.001)
    print(result.line())
    assert result.figure == pytest.approx(lift / 1000)
    assert result.passed == passed


@pytest.mark.parametrize("order", [1, -1])
def test_well_picks_the_widest_group_in_either_order(order):
    gates = [well_gate("XA", 5000, 2000), well_gate("XB", 15000, 2010),
             well_gate("XC", 5000, 4000), well_gate("XD", 15000, 4020)]
    groups = [[pfet("XA"), pfet("XB")], [pfet("XC"), pfet("XD")]][::order]
    result = geometry.check_well("c", groups, gates, [WELL], 0.001)
    assert result.figure == pytest.approx(0.020)
    assert "spread 0.020 um (XC, XD)" in result.text


def test_p_devices_without_a_well_fail():
    gates = [well_gate("XA", 5000, 2000), well_gate("XB", 15000, 2000)]
    result = geometry.check_well("c", [[pfet("XA"), pfet("XB")]], gates, None, 0.001)
    assert not result.passed and "no n-well" in result.text
    outside = geometry.check_well("c", [[pfet("XA"), pfet("XB")]], gates, [db.Box(0, 0, 10000, 10000)], 0.001)
    assert not outside.passed and "lies in 0 n-well boxes" in outside.text


def test_n_devices_have_no_well_to_judge():
    n = [geometry.Transistor(name, "D", "G", "S", "B", MODEL, 1.0, 0.5, 1) for name in ("XA", "XB")]
    result = geometry.check_well("c", [n], [], None, 0.001)
    assert result.passed and "n devices" in result.text


@pytest.mark.real_rule
def test_well_distance_of_the_p_mirror_by_hand(tmp_path):
    """mirror_1to4_m by hand: the diffusion sits 1.045 um above its tap row's bottom, and the tap
    strip's own n-well reaches 0.275 um below it (nwell.1 on a 0.29 um strip), so every gate lies
    1.045 + 0.275 = 1.320 um from its well's nearest edge.
    """
    build("mirror_1to4_m", "mirror", dict(device="pfet_01v8_lvt", w=2.0, l=1.0, units_in=1, ratio=4, rows=1),
          tmp_path)
    result = {r.name: r for r in geometry.check_cell(tmp_path / "gds" / "mirror_1to4_m.gds",
                                                    tmp_path / "spice" / "mirror_1to4_m.spice", "mirror_1to4_m")}
    print(result["well"].line())
    assert result["well"].passed
    assert "XIN 1.320 um, XOUT 1.320 um" in result["well"].text
