"""Transistor rows and taps: where a finger is split, by hand"""
import pytest

from noalay.primitives.mos import RAIL_M3_W, RAIL_W, SEGMENT_W_MAX, mos, segments, tap_row_height, tapped_below_only
from noalay.tech.sky130 import rules as r


def tap_rows(dsn):
    return sorted(int(i.xy[1]) for i in dsn.virtual_instances.values() if i.cellname.endswith("tap"))


def test_rails_meet_metal_width():
    assert RAIL_W >= r.M2_W and RAIL_M3_W >= r.M3_W


def test_one_tap_row_reaches_by_hand():
    # the tap's top edge sits 1045 - 290 = 755 nm under the diffusion; 15 um reach less 1 um spare
    assert tap_row_height() == 1045
    assert tapped_below_only(13245) and not tapped_below_only(13250)


@pytest.mark.parametrize("w_nm, widths", [
    (13245, [13245]),
    (13250, [13250]),            # one row, tapped above too
    (25000, [25000]),
    (25005, [12505, 12500]),     # just past one segment
    (58070, [19360, 19355, 19355]),
])
def test_segment_widths(w_nm, widths):
    assert segments(w_nm) == widths


@pytest.mark.parametrize("w_nm", [13250, 25005, 58070, 123455, 1010000])
def test_segments_sum_to_the_finger(w_nm):
    rows = segments(w_nm)
    assert sum(rows) == w_nm and max(rows) <= SEGMENT_W_MAX and max(rows) - min(rows) <= 5


@pytest.mark.parametrize("w, taps", [(13.245, 1), (13.25, 2), (25.005, 3)])
def test_tap_rows_below_and_above(w, taps):
    assert len(tap_rows(mos("c", "nfet_01v8_lvt", w, 0.5, 2))) == taps


def test_only_the_bottom_row_carries_ports():
    dsn = mos("c", "pfet_01v8_lvt", 58.07, 1.405, 2)
    labels = sorted(e.text for i in dsn.virtual_instances.values() for e in i.native_elements.values()
                    if hasattr(e, "text") and e.text)
    assert labels == ["B", "D", "G", "S"]


def test_every_tap_row_lands_on_the_body_rail():
    dsn = mos("c", "pfet_01v8_lvt", 58.07, 1.405, 2)
    rects = [tuple(int(v) for v in e.xy.flatten()) + (e.layer[0],) for e in dsn.rects.values()]
    (rail,) = [b for b in rects if b[4] == "met2" and b[2] < 0]
    vias = [b for b in rects if b[4] == "via" and b[2] <= rail[2] and b[0] >= rail[0]]
    taps = tap_rows(dsn)
    assert len(taps) == 4 and len(vias) == 4
    # each via sits inside its tap row's 290 nm strap, and the rail spans them all
    for y_tap, via in zip(taps, sorted(vias, key=lambda b: b[1])):
        assert y_tap <= via[1] and via[3] <= y_tap + 290
    assert rail[1] < min(v[1] for v in vias) and rail[3] > max(v[3] for v in vias)
