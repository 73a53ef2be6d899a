"""Unit array: slot maps, built cells and refused groups"""
from collections import Counter
import dataclasses
import random
from fractions import Fraction

import pytest

from noalay.build import ARRAY_SIZES, build
from noalay.checks import geometry
from noalay.primitives import array

from built_cells import build_cells, gates_of, geometry_results

CELLS = list(ARRAY_SIZES)
GROUPS_S = [["D1", 1], ["D2", 2], ["D4", 4], ["D8", 8]]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The three listed arrays, built by the build command into one folder."""
    return build_cells(tmp_path_factory.mktemp("array"), CELLS)


def centres(layout):
    """Slot centroid of each group, in slot units (row, column)."""
    found = {}
    for i, row in enumerate(layout):
        for j, name in enumerate(row):
            found.setdefault(name, []).append((i, j))
    return {name: (Fraction(sum(i for i, _ in s), len(s)), Fraction(sum(j for _, j in s), len(s)))
            for name, s in found.items()}


def drift(sequence, shares):
    """Greatest distance of any name's running count from its share, over every prefix."""
    total, given, worst = len(sequence), dict.fromkeys(shares, 0), Fraction(0)
    for k, name in enumerate(sequence, 1):
        given[name] += 1
        worst = max([worst] + [abs(given[n] - Fraction(shares[n] * k, total)) for n in shares])
    return worst


LISTED = [(params["groups"], params["rows"]) for params in ARRAY_SIZES.values()]
MORE = [([["P", 3], ["Q", 2]], 1), ([["P", 2], ["Q", 2]], 2), ([["P", 1], ["Q", 8]], 3), ([["P", 6], ["Q", 6]], 4),
        ([["P", 5], ["Q", 10], ["R", 10]], 5), ([["P", 1], ["Q", 2]], 3)]


@pytest.mark.parametrize("groups, rows", LISTED + MORE)
def test_every_centroid_on_the_middle(groups, rows):
    layout = array.slot_map(groups, rows)
    print("\n".join(" ".join(f"{n:2s}" for n in row) for row in layout))
    cols = len(layout[0])
    assert len(layout) == rows and all(len(row) == cols for row in layout)
    flat = [name for row in layout for name in row]
    assert {name: flat.count(name) for name in flat} == dict(groups)
    middle = (Fraction(rows - 1, 2), Fraction(cols - 1, 2))
    assert centres(layout) == {name: middle for name, _ in groups}


@pytest.mark.parametrize("groups, rows", LISTED)
def test_listed_maps_are_spread(groups, rows):
    layout = array.slot_map(groups, rows)
    flat = [name for row in layout for name in row]
    half = flat[:len(flat) // 2]
    shares = {name: count // 2 for name, count in groups if count > 1}
    # deal keeps within 1 - 1/(2n - 2) of each share
    assert drift(half, shares) <= 1 - Fraction(1, 2 * len(shares) - 2)
    # no group fills three neighbouring slots of a row, nor a row
    for row in layout:
        assert all(len({a, b, c}) > 1 for a, b, c in zip(row, row[1:], row[2:]))
        assert len(set(row)) > 1 or len(row) == 1


def test_deal_keeps_its_bound_on_random_shares():
    rng = random.Random(20260)
    for trial in range(300):
        count = rng.randint(2, 10)
        shares = {f"G{i}": rng.randint(1, 40) for i in range(count)}
        sequence = array.deal(shares)
        assert sorted(sequence) == sorted(n for n, c in shares.items() for _ in range(c))
        assert drift(sequence, shares) <= 1 - Fraction(1, 2 * count - 2), shares
    print(f"{trial + 1} random share tables dealt within bound")


@pytest.mark.parametrize("groups, rows", LISTED)
def test_map_does_not_follow_the_listed_order(groups, rows):
    assert array.slot_map(groups[::-1], rows) == array.slot_map(groups, rows)


@pytest.mark.parametrize("cell", CELLS)
def test_listed_arrays_pass_the_geometry_check(built, cell):
    results = geometry_results(built, cell)
    assert [r.name for r in results] == list(geometry.CHECKS)
    assert all(r.passed for r in results)


def test_spice_of_an_array():
    _, netlist, _ = array.cell("a", "nfet_01v8_lvt", 2.0, 0.5, GROUPS_S, rows=3)
    lines = [line for line in netlist.splitlines() if line.startswith("X")]
    stems = Counter(line.split()[0].rsplit("_", 1)[0] for line in lines)
    assert stems == {"XD1": 2, "XD2": 4, "XD4": 8, "XD8": 16, "XDUM": 48}

    # 5 units a row, 8 dummies a side at L 0.5 um: 26 gates at a 0.79 um pitch; D1 holds the middle slot
    assert lines[0] == "XDUM_0 S S S B sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.5 nf=1 sa=0.29 sb=20.04"
    assert [line for line in lines if line.startswith("XD1_")] == [
        "XD1_0 D1 G S B sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.5 nf=1 sa=9.77 sb=10.56",
        "XD1_1 D1 G S B sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.5 nf=1 sa=10.56 sb=9.77"]
    assert ".subckt a D1 D2 D4 D8 G S B" in netlist


# Lifting every gate of the middle group by d moves its centroid by d from all others.
@pytest.mark.parametrize("cell, group", [("array_s", "XD1"), ("array_m", "XB0")])
@pytest.mark.parametrize("steps, passed", [(-1, True), (0, True), (1, False)])
def test_centroid_one_grid_step_past_one_pitch_fails(built, cell, group, steps, passed):
    gates, matched, dbu = gates_of(built, cell)
    offset = geometry.pitch(gates) + 5 * steps
    moved = [dataclasses.replace(g, y=g.y + offset) if g.device == group else g for g in gates]
    result = geometry.check_centroid(cell, matched, moved, dbu)
    print(result.line())
    assert result.figure == pytest.approx(float(offset) * dbu)
    assert result.passed == passed


# XD1 lifted by a and XD2 by c: the worst pair is the lifted group furthest up against XD8, which never moves.
@pytest.mark.parametrize("lift, worst", [((300, 500), "0.500 um (XD2, XD8)"), ((500, 300), "0.500 um (XD1, XD8)")])
@pytest.mark.parametrize("order", [1, -1])
def test_unequal_groups_in_either_order_pick_one_worst(built, lift, worst, order):
    gates, matched, dbu = gates_of(built, "array_s")
    moved = [dataclasses.replace(g, y=g.y + dict(XD1=lift[0], XD2=lift[1]).get(g.device, 0)) for g in gates]
    (group,) = matched
    result = geometry.check_centroid("array_s", [group[::order]], moved[::order], dbu)
    print(result.line())
    assert result.text == f"offset {worst}, limit 0.790 um"


def test_groups_listed_in_either_order_check_alike(built, tmp_path):
    params = dict(ARRAY_SIZES["array_s"], groups=GROUPS_S[::-1])
    print(build("array_s", "array", params, tmp_path))
    lines = [[r.line() for r in geometry.check_cell(out / "gds" / "array_s.gds", out / "spice" / "array_s.spice",
                                                     "array_s")] for out in (built, tmp_path)]
    print("\n".join(lines[1]))
    assert lines[0] == lines[1]


BAD_GROUPS = {
    "not a list": ({"A": 1, "C": 2}, "non-empty list"),
    "empty": ([], "non-empty list"),
    "text": ("A1C2", "non-empty list"),
    "three in a pair": ([["A", 1, 2], ["C", 2]], "not a \\[name, count\\] pair"),
    "lone name": (["A", ["C", 2]], "not a \\[name, count\\] pair"),
    "empty name": ([["", 1], ["C", 2]], "non-empty string"),
    "number name": ([[7, 1], ["C", 2]], "non-empty string"),
    "space in name": ([["A 1", 1], ["C", 2]], "a name is a letter"),
    "gate": ([["G", 1], ["C", 2]], "taken"),
    "source": ([["S", 1], ["C", 2]], "taken"),
    "body": ([["B", 1], ["C", 2]], "taken"),
    "body lower case": ([["b", 1], ["C", 2]], "taken"),
    "dummy": ([["DUM", 1], ["C", 2]], "taken"),
    "twice": ([["A", 1], ["C", 2], ["A", 2]], "listed twice"),
    "twice by case": ([["A", 1], ["C", 2], ["a", 2]], "listed twice"),
    "zero": ([["A", 0], ["C", 2]], "count = 0"),
    "negative": ([["A", -1], ["C", 2]], "count = -1"),
    "fraction": ([["A", 1.5], ["C", 2]], "count = 1.5"),
    "true": ([["A", True], ["C", 2]], "count = True"),
    "count text": ([["A", "1"], ["C", 2]], "count = '1'"),
    "one group": ([["A", 4]], "at least two groups"),
    "two odd": ([["A", 1], ["C", 3]], "A, C have odd counts"),
    "three odd": ([["A", 1], ["C", 3], ["D", 5]], "A, C, D have odd counts"),
}


@pytest.mark.parametrize("groups, words", BAD_GROUPS.values(), ids=BAD_GROUPS.keys())
def test_groups_refused(groups, words):
    with pytest.raises(ValueError, match=words):
        array.cell("a", "nfet_01v8_lvt", 2.0, 0.5, groups, rows=1)


@pytest.mark.parametrize("rows, words", [(0, "rows = 0"), (-3, "rows = -3"), (1.0, "rows = 1.0"), (True, "rows = True"),
                                         (2, "15 units do not fill 2 rows"), (4, "15 units do not fill 4 rows")])
def test_rows_refused(rows, words):
    with pytest.raises(ValueError, match=words):
        array.cell("a", "nfet_01v8_lvt", 2.0, 0.5, GROUPS_S, rows=rows)


def test_width_one_step_short_of_the_drain_tracks():
    # four met2 tracks of 320 nm at 140 nm spacing need 1.7 um of diffusion
    with pytest.raises(ValueError, match=r"^a: W = 1.695 um is under 1.7 um, the least that holds the met2 drain tracks of 4"):
        array.cell("a", "nfet_01v8_lvt", 1.695, 0.5, GROUPS_S, rows=3)
    array.cell("a", "nfet_01v8_lvt", 1.7, 0.5, GROUPS_S, rows=3)


@pytest.mark.parametrize("device, w, l, words", [
    ("nokit_pfet", 2.0, 0.5, "is not one of"),
    ("nfet_03v3_nvt", 2.0, 0.5, "characterised bins"),
    ("pfet_01v8_lvt", 2.0, 0.345, "smallest modelled length"),
])
def test_sizes_refused(device, w, l, words):
    with pytest.raises(ValueError, match=words):
        array.cell("a", device, w, l, GROUPS_S, rows=3)


# The centroid rule alone passes a layout whose groups sit in blocks, as long as the blocks are
# placed symmetrically; no check of the spread reads the GDS yet.
@pytest.mark.xfail(strict=True, reason="listed miss: the geometry check passes groups placed in blocks")
def test_groups_in_blocks_fail_the_geometry_check(tmp_path):
    from noalay.export import gds, spice
    from noalay.primitives.rows import Unit, matched_cell

    # draw P P Q Q Q Q P P: both centroids on the middle, P in two blocks
    sequence = ["P", "P", "Q", "Q", "Q", "Q", "P", "P"]
    units = {"P": Unit("P", "G"), "Q": Unit("Q", "G")}
    dsn = matched_cell("blocks", "nfet_01v8_lvt", 2.0, 0.5, [sequence], units, ["P", "Q"], ["G"], ["P", "Q", "G", "S"])
    gds.write(dsn, tmp_path / "blocks.gds", cellname="blocks")
    devices = [("P", "P", "G", "S", 8), ("Q", "Q", "G", "S", 8), ("DUM", "S", "S", "S", 2)]
    (tmp_path / "blocks.spice").write_text(spice.render(
        "matched.spice.j2", cell="blocks", about="groups in blocks", ports=["P", "Q", "G", "S", "B"],
        device="nfet_01v8_lvt", w=2.0, l=0.5, devices=devices))
    results = geometry.check_cell(tmp_path / "blocks.gds", tmp_path / "blocks.spice", "blocks")
    for result in results:
        print(result.line())
    assert not all(r.passed for r in results)
