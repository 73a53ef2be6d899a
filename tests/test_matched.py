"""Mirror and pair generators: unit orders and refused sizes"""
import klayout.db as db
import pytest

from noalay.build import build
from noalay.checks import geometry
from noalay.checks.geometry import check_cell
from noalay.primitives import ccpair, mirror
from noalay.primitives.rows import GATE_START, TRACK_PITCH, dummy_count, row_length
from noalay.tech.sky130 import rules as r
from noalay.tech.sky130.layers import gds_layer


@pytest.mark.parametrize("units_in, ratio, order", [
    (1, 4, "OOIOO"),
    (1, 2, "OIO"),
    (2, 1, "OIIO"),
    (2, 4, "OOIOOOOIOO"),
    (3, 2, "OOIOIOIOO"),  # half of four slots, its one input at slot int(0.5 x 4) = 2
])
def test_mirror_order_reads_the_same_both_ways(units_in, ratio, order):
    sequence = mirror.mirror_sequence(units_in, ratio)
    assert "".join(sequence) == order
    assert sequence == sequence[::-1]
    assert (sequence.count("I"), sequence.count("O")) == (units_in, units_in * ratio)


@pytest.mark.parametrize("units_in, ratio", [(1, 1), (3, 3), (0, 4), (1, 0)])
def test_mirror_order_refused(units_in, ratio):
    with pytest.raises(ValueError):
        mirror.mirror_sequence(units_in, ratio)


@pytest.mark.parametrize("units, first", [(1, "AB"), (2, "ABBA"), (4, "ABBAABBA")])
def test_pair_rows_swap_a_and_b(units, first):
    rows = ccpair.pair_rows(units)
    assert "".join(rows[0]) == first
    assert "".join(rows[1]) == first.translate(str.maketrans("AB", "BA"))


def test_pair_needs_room_for_two_drain_tracks():
    # two met2 tracks of 320 nm at 140 nm spacing need 780 nm of diffusion
    with pytest.raises(ValueError, match=r"^c: W = 0.775 um is under 0.78 um, the least that holds 2 met2 drain"):
        ccpair.cell("c", "nfet_01v8_lvt", 0.775, 0.5)
    ccpair.cell("c", "nfet_01v8_lvt", 0.78, 0.5)


def test_mirror_refuses_a_kit_that_is_not_here():
    with pytest.raises(Exception):
        mirror.cell("c", "nokit_nfet", 1.0, 0.5)


def test_row_length_by_hand():
    # L = 0.5 um: pitch 0.79 um, 8 dummies a side; 5 units give 26 gates, 2 x 0.145 + 26 x 0.79 = 20.83 um
    assert row_length(500, 5) == 20830


@pytest.mark.parametrize("l_nm, count", [(500, 8), (1000, 5), (2000, 3), (4000, 2), (2565, 2), (2560, 3), (5420, 1)])
def test_dummy_count_by_hand(l_nm, count):
    # the first active gate sits 290 nm + count pitches in, at least 6 um: L 2565 gives exactly 6 um with 2
    print(f"L {l_nm} nm: {count} dummies a side")
    assert dummy_count(l_nm) == count
    assert GATE_START + count * (l_nm + 290) >= 6000 > GATE_START + (count - 1) * (l_nm + 290) or count == 1


def test_tracks_keep_met2_spacing():
    # 320 nm tracks at 460 nm leave 140 nm, m2.2's spacing
    assert TRACK_PITCH == 460 and TRACK_PITCH - 320 >= r.M2_SP


@pytest.mark.parametrize("name, device, units_in, ratio", [
    ("mirror_1to1", "nfet_01v8_lvt", 2, 1),
    ("mirror_1to2", "pfet_01v8_lvt", 1, 2),
])
def test_one_to_one_and_one_to_two_pass_the_geometry_check(tmp_path, name, device, units_in, ratio):
    print(f"building {name}")
    build(name, "mirror", dict(device=device, w=1.0, l=0.5, units_in=units_in, ratio=ratio, rows=1), tmp_path)
    results = check_cell(tmp_path / "gds" / f"{name}.gds", tmp_path / "spice" / f"{name}.spice", name)
    assert [r.name for r in results if not r.passed] == [], [r.line() for r in results]


@pytest.mark.parametrize("make, w_max", [
    (lambda w: mirror.cell("c", "nfet_01v8_lvt", w, 0.5), 26.405),
    (lambda w: ccpair.cell("c", "pfet_01v8_lvt", w, 0.5), 25.945),
])
def test_row_width_within_tap_reach(make, w_max):
    """Widest W by hand: the middle stays within 14 um of both tap rows.

    The tap rows sit 0.755 um under the diffusion and 0.84 um (one gate track) or 1.3 um (two)
    over it, so W <= 28 - 0.755 - 0.84 = 26.405 um for the mirror and 28 - 0.755 - 1.3 =
    25.945 um for the pair.
    """
    make(w_max)
    with pytest.raises(ValueError, match="from its tap rows"):
        make(w_max + 0.005)


def thick_oxide_layers(path, cell):
    """Merged regions of the layers a native row needs, read from a built GDS."""
    layout, top = geometry.load(path, cell)
    return {name: db.Region(top.begin_shapes_rec(layout.layer(*gds_layer(name)))).merged()
            for name in ("diff", "tap", "poly", "hvi", "hvntm", "areaid_lvid")}


@pytest.mark.parametrize("name, kind, params", [
    ("mirror_nat", "mirror", dict(device="nfet_03v3_nvt", w=0.42, l=0.8, units_in=1, ratio=4, rows=2)),
    ("quad_nat", "quad", dict(device="nfet_03v3_nvt", w=1.0, l=0.6, units=2)),
])
def test_native_rows_carry_the_thick_oxide_layers(tmp_path, name, kind, params):
    print(build(name, kind, params, tmp_path))
    found = thick_oxide_layers(tmp_path / "gds" / f"{name}.gds", name)

    # mark every diffusion, tap and gate
    assert (found["diff"] - found["hvi"]).is_empty() and (found["tap"] - found["hvi"]).is_empty()
    assert (found["diff"].sized(185) - found["hvntm"]).is_empty()
    assert ((found["poly"] & found["diff"]) - found["areaid_lvid"]).is_empty()

    # keep n-diffusion 370 nm from the p-taps (diff/tap.15b), which sit within 1.2 um
    assert found["diff"].separation_check(found["tap"], 370).is_empty()
    assert not found["diff"].separation_check(found["tap"], 1200).is_empty()

    results = check_cell(tmp_path / "gds" / f"{name}.gds", tmp_path / "spice" / f"{name}.spice", name)
    print("\n".join(r.line() for r in results))
    assert all(r.passed for r in results)


@pytest.mark.parametrize("name, kind, params", [
    ("mirror_1to4_m", "mirror", dict(device="pfet_01v8_lvt", w=2.0, l=1.0, units_in=1, ratio=4, rows=1)),
    ("ccpair_s", "ccpair", dict(device="nfet_01v8_lvt", w=1.0, l=0.5, units_per_row=1)),
])
def test_lvt_rows_carry_no_thick_oxide_layer(tmp_path, name, kind, params):
    print(build(name, kind, params, tmp_path))
    found = thick_oxide_layers(tmp_path / "gds" / f"{name}.gds", name)
    assert [layer for layer in ("hvi", "hvntm", "areaid_lvid") if not found[layer].is_empty()] == []
