"""Mirror and pair generators: unit orders and refused sizes"""
import pytest

from noalay.build import build
from noalay.checks.geometry import check_cell
from noalay.primitives import ccpair, mirror
from noalay.primitives.rows import TRACK_PITCH, row_length
from noalay.tech.sky130 import rules as r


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
    with pytest.raises(ValueError, match="no room for 2 drain tracks"):
        ccpair.cell("c", "nfet_01v8_lvt", 0.775, 0.5)
    ccpair.cell("c", "nfet_01v8_lvt", 0.78, 0.5)


def test_mirror_refuses_a_native_device():
    with pytest.raises(ValueError, match="lvt devices only"):
        mirror.cell("c", "nfet_03v3_nvt", 1.0, 0.5)


def test_mirror_refuses_a_kit_that_is_not_here():
    with pytest.raises(Exception):
        mirror.cell("c", "nokit_nfet", 1.0, 0.5)


def test_row_length_by_hand():
    # L = 0.5 um: pitch 0.79 um; 5 units give 12 gates, 2 x 0.145 + 12 x 0.79 = 9.77 um
    assert row_length(500, 5) == 9770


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
