"""Hand analysis of the conveyor"""
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from noalay.fdccii import cell_hand
from noalay.fdccii.cell_hand import (Bias, Figures, Loop, MissingBlock, Row, check_rails, hand_blocks,
                                     headroom_rows, loop_figures, loop_netlist, point_op, read_blocks, read_loop,
                                     spread, summary_rows)
from noalay.fdccii.hand import HandError, Point, SpuriousPoint, spec_corners

CASES = Path(__file__).parent / "cases" / "cell_hand"
TT = spec_corners()[0][0]
TYPICAL = Point(1.5, 27.0)


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- refused and unreadable output

def test_point_outside_the_rails_is_refused():
    op = point_op(read_blocks(case("rails_out.txt"), "rails_out.txt"), TT, TYPICAL, "flat", "rails_out.txt")
    with pytest.raises(SpuriousPoint, match=r"v\(xdut\.e\) = 2\.71 V lies outside the rails"):
        check_rails(op, 1.5, "tt 1.5 V 27 C")
    # analyse checks the rails before it reads any device
    with pytest.raises(SpuriousPoint, match="outside the rails"):
        cell_hand.analyse(op, TT, TYPICAL, "flat", cell_hand.places(), None)


def test_point_inside_the_slack_passes():
    op = point_op(read_blocks(case("rails_in.txt"), "rails_in.txt"), TT, TYPICAL, "flat", "rails_in.txt")
    check_rails(op, 1.5, "tt 1.5 V 27 C")


def test_output_without_its_end_fails():
    with pytest.raises(MissingBlock, match="no_end.txt: the output ends before its end marker"):
        read_blocks(case("no_end.txt"), "no_end.txt")


def test_garbled_value_fails():
    with pytest.raises(MissingBlock, match=r"garbled.txt: line 6: v\(vcm\) = '7.67.0e-01' is not a number"):
        read_blocks(case("garbled.txt"), "garbled.txt")


def test_missing_point_fails():
    found = read_blocks(case("rails_in.txt"), "rails_in.txt")
    with pytest.raises(MissingBlock, match="no block for tt 1.4 V 27 C flat"):
        point_op(found, TT, Point(1.4, 27.0), "flat", "rails_in.txt")
    with pytest.raises(MissingBlock, match="no block for tt 1.5 V 27 C tc"):
        point_op(found, TT, TYPICAL, "tc", "rails_in.txt")


def test_missing_figure_fails():
    op = point_op(read_blocks(case("rails_in.txt"), "rails_in.txt"), TT, TYPICAL, "flat", "rails_in.txt")
    with pytest.raises(HandError, match=r"has no @m\.xlines\.xmicm\.msky130_fd_pr__pfet_01v8_lvt\[id\]"):
        cell_hand.read_bias(op, 1.5, "tt 1.5 V 27 C")


def test_loop_file_read():
    frequency, loop = read_loop(CASES / "loop_good.txt")
    assert list(frequency) == [1, 10, 100]
    assert loop[1] == 10 - 10j


@pytest.mark.parametrize("name, message", [
    ("loop_garbled.txt", "line 3: '10 ten -10' is not three numbers"),
    ("loop_no_header.txt", "no header frequency loop_re loop_im"),
    ("loop_missing.txt", "loop_missing.txt: No such file"),
])
def test_loop_file_unreadable(name, message):
    with pytest.raises(MissingBlock, match=message):
        read_loop(CASES / name)


# ---------------------------------------------------------------- loop break

def test_loop_break_moves_the_sense_gate():
    text = loop_netlist(case("conveyor.spice"))
    print(text)
    assert "Xmq1 xo xsg qt VSS" in text
    assert "Lbreak xs xsg 1e+06" in text and "Cbreak xsg xac 1" in text
    # the resistors still sense at xs, and the break sits inside the subcircuit
    assert "Xrx1 X1 xs VSS" in text
    assert text.index("Vbreak") < text.index(".ends fdccii")


def test_loop_break_without_the_sense_device_fails():
    with pytest.raises(HandError, match="no device mq1"):
        loop_netlist(case("conveyor_no_pair.spice"))


def test_loop_break_on_another_gate_fails():
    with pytest.raises(HandError, match="gate xz, not xs"):
        loop_netlist(case("conveyor.spice").replace("Xmq1 xo xs", "Xmq1 xo xz"))


# ---------------------------------------------------------------- loop figures

def response(gain, poles, frequency):
    s = 1j * frequency
    out = gain * numpy.ones_like(s)
    for pole in poles:
        out = out / (1 + s / pole)
    return out


def test_two_pole_loop_by_hand():
    # A = 1000, poles 10 Hz and 10 kHz: well above 10 Hz |T| = 1 / (x sqrt(1 + x^2)) with x = f / 10 kHz,
    # which is 1 at x^2 = (sqrt(5) - 1) / 2, f = 7.862 kHz; the phase there is -atan(786.2) - atan(0.7862)
    frequency = numpy.logspace(0, 9, 9 * 200 + 1)
    figures = loop_figures(frequency, response(1000, (10, 1e4), frequency))
    unity = 1e4 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert figures.gain == pytest.approx(1000 / math.sqrt(2), rel=1e-3)
    assert figures.unity == pytest.approx(unity, rel=1e-3)
    phase = -math.degrees(math.atan(unity / 10) + math.atan(unity / 1e4))
    assert figures.margin == pytest.approx(180 + phase, abs=0.05)
    assert figures.margin == pytest.approx(51.9, abs=0.1)


def test_phase_past_minus_180_is_unwrapped():
    # three poles at 1 kHz and A = 1000: |T| = 1 where 1 + (f/1e3)^2 = 100, f = 9.95 kHz, and the
    # phase is -3 atan(9.95) = -253 degrees, so the margin is -73 degrees, not +107
    frequency = numpy.logspace(0, 7, 7 * 50 + 1)
    figures = loop_figures(frequency, response(1000, (1e3, 1e3, 1e3), frequency))
    assert figures.unity == pytest.approx(1e3 * math.sqrt(1000 ** (2 / 3) - 1), rel=2e-3)
    assert figures.margin == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(99))), abs=0.3)


def test_loop_below_one_has_no_unity_gain():
    frequency = numpy.logspace(0, 6, 61)
    figures = loop_figures(frequency, response(0.5, (1e3,), frequency))
    assert figures.unity is None and figures.margin is None


# ---------------------------------------------------------------- hand supply current

def test_hand_blocks_count_every_unit():
    # unequal unit currents, so a branch counted on the wrong unit shows
    u, n, b, pair = 1e-6, 2e-6, 4e-6, 8e-6
    bias = Bias(vcm=0.8, unit_p=u, unit_n=n, unit_beta=b, vs=0.1, pair=pair, k=100e-6, vt=0.5)
    blocks = hand_blocks(bias)
    # core 3, NB and PB diodes 1 + 1, start-up sense 0.42/8 of a unit; beta multiplier 3
    assert blocks["reference"] == pytest.approx((5 + 0.42 / 8) * u + 3 * b)
    # VCM source 20/8, VCN 22/8, two stack feeds; VCP 2, top diode 1, p stack 1; beta diode and IREF
    assert blocks["bias lines"] == pytest.approx((2.5 + 2.75 + 2) * u + 4 * n + 2 * b)
    assert blocks["Vs servo"] == pytest.approx(3 * b + pair)
    assert blocks["bias pairs"] == pytest.approx(5 * pair)
    # 8 devices at K/2 0.3^2 = 4.5 uA and 8 at K/2 0.2^2 = 2 uA
    assert blocks["DDT through the loads"] == pytest.approx(8 * 4.5e-6 + 8 * 2e-6)
    # two top sources of 2 units, two output pMOS of 10 replica fingers
    assert blocks["class AB stages"] == pytest.approx(4 * n + 20 * n)
    assert blocks["Z copies"] == pytest.approx(20 * n)
    assert blocks["X common-mode feedback"] == pytest.approx(4 * n + 2 * n)
    assert blocks["Z common-mode feedback"] == pytest.approx(4 * n)


# ---------------------------------------------------------------- worst and ratio

def figures_at(corner, current, hand, margin, gain, unity, phase):
    f = Figures(corner, corner, 1.5, 27.0, "flat", current=current, hand=hand, vcm=0.77, vcm_hand=0.77,
                xcm=0.77, zcm=0.77)
    f.rows = {"E and F inside their window": Row(margin, 0.0, corner)}
    f.loop = Loop(gain, unity, phase)
    return f


@pytest.mark.parametrize("order", [1, -1])
def test_worst_points_in_both_orders(order):
    points = [figures_at("tt", 200e-6, 210e-6, 0.15, 1e4, 7e6, 40.0),
              figures_at("ss", 170e-6, 160e-6, 0.05, 3e4, 5e6, 55.0)][::order]
    rows = {name: (typical, value, where) for name, typical, value, where, _ in summary_rows(points)}
    assert rows["supply current, simulated (greatest)"] == ("200.0", "200.0", "tt 1.5 V 27 C")
    assert rows["supply current, simulated (least)"][1:] == ("170.0", "ss 1.5 V 27 C")
    assert rows["hand / simulated supply current - 1 (greatest magnitude)"][1:] == ("5.9", "ss 1.5 V 27 C")
    assert rows["X common-mode loop gain at 10 Hz (least)"][1:] == ("80.0", "tt 1.5 V 27 C")
    assert rows["X common-mode loop unity-gain frequency (least)"][1:] == ("5.00", "ss 1.5 V 27 C")
    assert rows["X common-mode loop phase margin (least)"][1:] == ("40.0", "tt 1.5 V 27 C")
    assert rows["supply current max / min, as simulated"][1] == f"{200 / 170:.3f}"
    assert rows["hand supply current max / min, as simulated"][1] == f"{210 / 160:.3f}"
    (name, *values), = headroom_rows(points)
    assert values[5] == "50" and values[6] == "ss 1.5 V 27 C"


@pytest.mark.parametrize("values", [[170.0, 200.0], [200.0, 170.0]])
def test_spread_in_both_orders(values):
    assert spread(values) == pytest.approx(200 / 170)


def test_spread_of_nothing_or_zero_fails():
    with pytest.raises(HandError, match="no values"):
        spread([])
    with pytest.raises(HandError, match="not defined"):
        spread([0.0, 1.0])


# ---------------------------------------------------------------- against simulation

def typical_point(folder):
    """The hand figures and the follower's operating point at tt, 1.5 V, 27 C, both sessions at once."""
    cell_hand.write_netlists(folder)
    place_list = cell_hand.places()
    decks = {"bias": cell_hand.bias_deck(TT, [TYPICAL], tc=False),
             "op": cell_hand.op_deck(TT, [TYPICAL], place_list, tc=False)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        texts = dict(zip(decks, pool.map(lambda name: cell_hand.ngspice.run(decks[name], folder, name), decks)))
    found = {name: point_op(read_blocks(text, name), TT, TYPICAL, "flat", name) for name, text in texts.items()}
    bias = cell_hand.read_bias(found["bias"], 1.5, "tt 1.5 V 27 C")
    return cell_hand.analyse(found["op"], TT, TYPICAL, "flat", place_list, bias)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the hand analysis cannot be checked against simulation")
    f = typical_point(tmp_path_factory.mktemp("cell_hand"))
    print(f"supply current: simulated {f.current * 1e6:.2f} uA, hand {f.hand * 1e6:.2f} uA; "
          f"VCM: simulated {f.vcm:.4f} V, hand {f.vcm_hand:.4f} V")
    return f


def test_hand_supply_current_within_10_percent(simulated):
    assert abs(simulated.hand / simulated.current - 1) <= 0.10


def test_hand_vcm_within_20_mv(simulated):
    assert abs(simulated.vcm_hand - simulated.vcm) <= 0.020


def test_blocks_add_up_to_the_meter(simulated):
    # every device that takes current from VDD is in some block
    assert sum(simulated.blocks.values()) == pytest.approx(simulated.current, rel=0.005)
    assert simulated.blocks.get("other", 0.0) == 0.0


def test_floating_pair_row_against_the_output_gates(simulated):
    # the pair's voltage is read as a node difference; VDD less both output gates' VGS must give it again
    row = simulated.rows["class AB gates: floating pair's voltage"]
    found = re.search(r"VSG ([\d.]+) \+ VGS ([\d.]+) \+ pair ([\d.]+) V", row.where)
    assert found, row.where
    vsg, vgs, pair = (float(x) for x in found.groups())
    print(f"pair {row.figure:.4f} V from the nodes, {1.5 - vsg - vgs:.4f} V from the gates")
    assert abs((1.5 - vsg - vgs) / row.figure - 1) <= 0.10
