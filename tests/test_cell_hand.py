"""Hand analysis of the conveyor"""
import csv
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from noalay.fdccii import cell_hand, cmloop
from noalay.fdccii.cell_hand import (EXPECTED_COLUMNS, Bias, Figures, Loop, MissingBlock, Row, check_rails,
                                     corner_headroom_rows, expected_lines, hand_blocks, headroom_rows,
                                     loop_figures, loop_netlist, passes, point_op, read_blocks, read_loop,
                                     spread, summary_rows, table_points, write_expected)
from noalay.fdccii.hand import Corner, HandError, Point, SpuriousPoint
from noalay.fdccii.netlist import mos
from noalay.fdccii.sizing import PORTS, Size
from noalay.sim import bench, ngspice

CASES = Path(__file__).parent / "cases" / "cell_hand"
TABLE = table_points()
TT = TABLE[0][0]
TYPICAL = Point(1.5, 27.0)
SS = Corner("ss", "ss", "high", "high")
SS_RCLOW = Corner("ss_rclow", "ss", "low", "low")


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- corners and points

def test_points_of_the_locked_table():
    found = {corner.name: points for corner, points in TABLE}
    print({name: [(p.vdd, p.temp) for p in points] for name, points in found.items()})
    assert list(found) == ["tt", "ss", "ff", "ss_rclow", "ff_rchigh"]
    assert sum(len(points) for points in found.values()) == 31
    for name in ("tt", "ss", "ff"):
        assert found[name] == [Point(v, t) for v in (1.4, 1.5, 1.6) for t in (-20.0, 27.0, 85.0)]
    for name in ("ss_rclow", "ff_rchigh"):
        assert found[name] == [Point(1.4, -20.0), Point(1.4, 85.0)]
    corners = {corner.name: corner for corner, _ in TABLE}
    assert corners["ss_rclow"] == SS_RCLOW and corners["ss"] == SS


def test_points_of_a_table_with_a_crossing():
    found = {corner.name: (corner, points) for corner, points in table_points(CASES / "crossings.toml")}
    corners = [Point(v, t) for v in (1.4, 1.6) for t in (-20.0, 85.0)]
    # tt's row without at holds at the corner's own 1.5 V, 27 C
    assert found["tt"][1] == sorted(corners + [TYPICAL], key=lambda p: (p.vdd, p.temp))
    assert found["ss"][1] == corners
    assert found["ss_rclow"] == (SS_RCLOW, [Point(1.4, 85.0)])


def test_row_without_at_and_a_corner_without_a_supply_fails():
    with pytest.raises(HandError, match="no_at.toml: row gain_xy has no at.vdd, and corner tt no vdd of its own"):
        table_points(CASES / "no_at.toml")


@pytest.mark.parametrize("old, new, message", [
    ('corners = ["ss_rclow"]', 'corners = ["ss_rchigh"]', "row crossing_gain names corner ss_rchigh"),
    ("at = {vdd = [1.4], temp = [85]}", 'at = {vdd = [1.4], temp = ["hot"]}', r"temp \['hot'\] is not a list"),
    ("at = {vdd = [1.4], temp = [85]}", "at = {vdd = [1.4], temp = []}", r"temp \[\] is not a list"),
    ("at = {vdd = [1.4], temp = [85]}", 'at = {vdd = [1.4], temp = [85], cload = ["2p"]}', "sets cload"),
    ("min = 0.98\nunit", "min = 0.9x8\nunit", "crossings.toml"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    text = case("crossings.toml")
    assert old in text
    path = tmp_path / "crossings.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(HandError, match=message):
        table_points(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(HandError, match="nokit.limits.toml"):
        table_points(tmp_path / "nokit.limits.toml")


def test_table_without_rows_fails(tmp_path):
    path = tmp_path / "no_rows.toml"
    path.write_text(case("crossings.toml").split("[[spec]]")[0])
    with pytest.raises(HandError, match="no corners or no rows"):
        table_points(path)


# ---------------------------------------------------------------- corners of one process

def test_corners_of_one_process_have_their_own_blocks():
    found = read_blocks(case("two_corners.txt"), "two_corners.txt")
    point = Point(1.4, -20.0)
    assert point_op(found, SS, point, "flat", "two_corners.txt")["v(vcm)"] == pytest.approx(0.7784)
    assert point_op(found, SS_RCLOW, point, "flat", "two_corners.txt")["v(vcm)"] == pytest.approx(0.8304)
    with pytest.raises(MissingBlock, match="no block for ff_rchigh 1.4 V -20 C flat"):
        point_op(found, Corner("ff_rchigh", "ff", "high", "high"), point, "flat", "two_corners.txt")


def test_decks_label_points_by_corner():
    text = cell_hand.op_deck(SS_RCLOW, [Point(1.4, -20.0)], [], ("flat",))
    assert '== point ss_rclow 1.4 -20 flat' in text and "== point ss " not in text
    assert "parameters_res_low.spice" in text and "parameters_fet_ss.spice" in text
    loop = cell_hand.ac_deck(SS_RCLOW, [Point(1.4, 85.0)], ("flat",))
    assert "wrdata ac_ss_rclow_1.4_85_flat.txt" in loop


# ---------------------------------------------------------------- resistor passes

def scale_of(deck_text, label):
    """The rscale in force at a point's echo line."""
    scale = None
    for line in deck_text.splitlines():
        if line.startswith("alterparam rscale="):
            scale = float(line.split("=")[1])
        if line == f'echo "== point {label}"':
            return scale
    raise AssertionError(f"no point {label} in the deck")


def test_tc_pass_takes_the_library_tc_and_the_sensitivity_the_combined_models(monkeypatch):
    # unequal coefficients, so a pass that takes the other source shows
    monkeypatch.setattr(bench, "library_tc", lambda: (-1e-3, 0.0, 27.0))
    monkeypatch.setattr(ngspice, "resistor_tc", lambda res: (-3e-3, 0.0, 27.0))
    found = dict(passes(SS, [-20.0, 27.0, 85.0], ("flat", "tc", "combined")))
    assert found["flat"] == {-20.0: 1.0, 27.0: 1.0, 85.0: 1.0}
    assert found["tc"][85.0] == pytest.approx(1 - 58e-3) and found["tc"][-20.0] == pytest.approx(1 + 47e-3)
    assert found["combined"][85.0] == pytest.approx(1 - 174e-3)
    text = cell_hand.op_deck(SS, [Point(1.4, 85.0)], [], ("flat", "tc", "combined"))
    assert scale_of(text, "ss 1.4 85 tc") == pytest.approx(0.942)
    assert scale_of(text, "ss 1.4 85 combined") == pytest.approx(0.826)


def test_tc_pass_of_the_kit():
    library, combined = bench.library_tc(), ngspice.resistor_tc("high")
    print(f"sky130.lib.spice TC {library}, combined models' TC at the high resistor corner {combined}")
    assert library == (-1.47e-3, 2.7e-6, 27.0)
    assert combined[0] == pytest.approx(-1.47e-3 - 5e-7 * 2300)
    found = dict(passes(SS, [85.0], ("tc", "combined")))
    assert found["tc"][85.0] == pytest.approx(1 - 1.47e-3 * 58 + 2.7e-6 * 58 ** 2)
    assert found["combined"][85.0] == pytest.approx(bench.length_scale(85.0, combined))


def test_sessions_run_the_sensitivity_in_the_operating_points_only():
    assert cell_hand.session_passes("op") == ("flat", "tc")
    assert cell_hand.session_passes("loop") == ("flat", "tc")
    assert cell_hand.session_passes("bias") == ("flat", "tc")
    assert cell_hand.session_passes("sensitivity") == ("combined",)
    assert cell_hand.session_passes("bias", expected_only=True) == ("flat",)
    assert cell_hand.session_passes("op", tc=False) == ("flat",)
    point = [Point(1.4, 85.0)]
    for kind in ("op", "loop", "bias"):
        assert " combined" not in cell_hand.session_deck(kind, TT, point, cell_hand.session_passes(kind))
    text = cell_hand.session_deck("sensitivity", TT, point, ("combined",))
    assert "== point tt 1.4 85 combined" in text and " flat" not in text and "@m." not in text


def test_unknown_pass_or_session_fails():
    with pytest.raises(HandError, match="no resistor pass 'hot'"):
        passes(TT, [27.0], ("hot",))
    with pytest.raises(HandError, match="no session 'tran'"):
        cell_hand.session_deck("tran", TT, [TYPICAL], ("flat",))


def test_sensitivity_reads_the_meter_and_refuses_a_rail():
    op = point_op(read_blocks(case("rails_in.txt"), "rails_in.txt"), TT, TYPICAL, "flat", "rails_in.txt")
    f = cell_hand.sensitivity(op, TT, TYPICAL)
    assert f.current == pytest.approx(2.18e-4) and f.label == "tt 1.5 V 27 C (combined TC)"
    op = point_op(read_blocks(case("rails_out.txt"), "rails_out.txt"), TT, TYPICAL, "flat", "rails_out.txt")
    with pytest.raises(SpuriousPoint, match="outside the rails"):
        cell_hand.sensitivity(op, TT, TYPICAL)


# ---------------------------------------------------------------- expected state

def bias_at(corner, point):
    """Bias figures that differ at every corner and point, ss_rclow from ss above all."""
    shift = 0.05 if corner.name == "ss_rclow" else 0.0
    return Bias(vcm=0.77 + shift + point.vdd / 100, unit_p=1e-6, unit_n=2e-6, unit_beta=4e-6, vs=0.1,
                pair=8e-6, k=100e-6, vt=0.5, nb=0.58 + shift + point.temp / 1e4, nbb=0.55 + shift)


def expected_at_every_point(table=TABLE):
    return [cell_hand.expected_figures(corner, point, bias_at(corner, point)) for corner, points in table
            for point in points]


def test_expected_table_of_every_point(tmp_path, monkeypatch):
    monkeypatch.setattr(cell_hand, "git_commit", lambda: "c0ffee1")
    path = tmp_path / "startup_expected.csv"
    write_expected(path, expected_at_every_point(), "python -m noalay.fdccii.cell_hand --expected-only")
    text = path.read_text()
    print(text)
    head = [line for line in text.splitlines() if line.startswith("#")]
    assert head[0] == "# generated by noalay.fdccii.cell_hand; do not edit"
    assert "# command: python -m noalay.fdccii.cell_hand --expected-only" in head
    assert "# commit: c0ffee1" in head
    rows = list(csv.reader(line for line in text.splitlines() if not line.startswith("#")))
    assert tuple(rows[0]) == EXPECTED_COLUMNS == ("corner", "vdd", "temp", "vcm_v", "idd_ua", "nb_v", "nbb_v")
    assert len(rows) == 1 + 31
    found = {(r[0], r[1], r[2]): r for r in rows[1:]}
    assert len(found) == 31
    for name in ("ss_rclow", "ff_rchigh"):
        assert {key[1:] for key in found if key[0] == name} == {("1.4", "-20"), ("1.4", "85")}
    # two corners of process ss at one point keep their own values
    ss, crossing = found["ss", "1.4", "-20"], found["ss_rclow", "1.4", "-20"]
    assert float(crossing[3]) - float(ss[3]) == pytest.approx(0.05)
    assert float(crossing[5]) - float(ss[5]) == pytest.approx(0.05)
    assert float(ss[4]) > 0


def test_expected_table_takes_the_flat_pass_only():
    figures = expected_at_every_point()
    tc = cell_hand.expected_figures(TT, TYPICAL, bias_at(TT, TYPICAL))
    tc.pass_name = "tc"
    assert len(expected_lines(figures + [tc])) == 1 + 31


@pytest.mark.parametrize("fault, message", [
    ("twice", "tt 1.5 V 27 C: two rows of the expected state"),
    ("no bias", "tt 1.5 V 27 C: no simulation of the bias lines"),
    ("nan", "tt 1.5 V 27 C: expected state .* is not finite"),
    ("none", "no point of the flat pass"),
])
def test_expected_table_of_a_bad_input_fails(fault, message):
    figures = expected_at_every_point()
    typical = [f for f in figures if (f.corner, f.vdd, f.temp) == ("tt", 1.5, 27.0)][0]
    if fault == "twice":
        figures.append(typical)
    elif fault == "no bias":
        typical.bias = None
    elif fault == "nan":
        typical.bias.nb = float("nan")
    elif fault == "none":
        figures = [f for f in figures if f.corner == "nokit"]
    with pytest.raises(HandError, match=message):
        expected_lines(figures)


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


# ---------------------------------------------------------------- loop copy's state

FOLLOWER = {"v(vdd_cell)": 1.4, "v(x1)": 0.777, "v(xdut.xs)": 0.776, "v(xdut.e)": 0.62, "i(vmeter)": 1.5e-4}


@pytest.mark.parametrize("node", ["v(x1)", "v(xdut.e)"])
@pytest.mark.parametrize("offset, holds", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_loop_copy_in_the_followers_state(node, offset, holds):
    op = dict(FOLLOWER, **{node: FOLLOWER[node] + offset})
    if holds:
        cell_hand.same_state(op, FOLLOWER, 1.4, "ss 1.4 V -20 C in the loop's analysis copy")
    else:
        with pytest.raises(SpuriousPoint, match=re.escape(node) + r" = [\d.]+ V against [\d.]+ V .* another state"):
            cell_hand.same_state(op, FOLLOWER, 1.4, "ss 1.4 V -20 C in the loop's analysis copy")


def test_loop_copy_latched_at_a_rail_or_outside_fails():
    # X at VDD lies inside the rails, so only the comparison refuses it
    with pytest.raises(SpuriousPoint, match=r"v\(x1\) = 1.4 V against 0.777 V"):
        cell_hand.same_state(dict(FOLLOWER, **{"v(x1)": 1.4}), FOLLOWER, 1.4, "loop")
    with pytest.raises(SpuriousPoint, match="outside the rails"):
        cell_hand.same_state(dict(FOLLOWER, **{"v(xdut.e)": -0.2}), FOLLOWER, 1.4, "loop")
    with pytest.raises(MissingBlock, match="no node to compare"):
        cell_hand.same_state({"v(vcm)": 0.77}, FOLLOWER, 1.4, "loop")


def test_node_sets_of_the_follower_and_the_loop_copy():
    plain = cell_hand.follower_lines(0.8296)
    assert "v(xdut.xs)=0.83" in plain and "xsg" not in plain and "v(xdut.e)=0.6" in plain
    loop = cell_hand.follower_lines(0.8296, loop=True)
    assert "v(xdut.xs)=0.83" in loop and "v(xdut.xsg)=0.83" in loop
    seeded = cell_hand.follower_lines(0.8296, FOLLOWER, loop=True)
    nodeset = [line for line in seeded.splitlines() if line.startswith(".nodeset")][0].split()[1:]
    assert nodeset == ["v(x1)=0.777", "v(xdut.xs)=0.776", "v(xdut.e)=0.62", "v(xdut.xsg)=0.776"]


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


def test_loop_break_moves_every_finger_of_mq1_and_no_other_device():
    text = loop_netlist(case("conveyor_fingers.spice"))
    print(text)
    for p in (1, 2):
        assert f"Xmq1_{p}_1 mq1_{p}_n1 xsg qt VSS" in text and f"Xmq1_{p}_2 xo xsg mq1_{p}_n1 VSS" in text
    # a name that only begins with Xmq1_ is another device, and so is Xmq1b
    assert "Xmq1_bypass xo xs xo VSS" in text and "Xmq1b qt xs qt VSS" in text
    assert text.count(" xsg ") == 4 + 2


def test_loop_break_on_a_finger_with_another_gate_fails():
    text = case("conveyor_fingers.spice").replace("Xmq1_2_2 xo xs", "Xmq1_2_2 xo xz")
    with pytest.raises(HandError, match="Xmq1_2_2: gate xz, not xs"):
        loop_netlist(text)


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


@pytest.mark.parametrize("tilt", [0.5, -0.5])
@pytest.mark.parametrize("poles, expected", [
    # two poles: 180 - 161.8 degrees at unity gain, a margin of -161.8 that reads 198.2 unwrapped from +180
    ((1e3, 1e5), lambda unity: -math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e5))),
    # three poles at 1 kHz: -180 - 252.8 degrees at unity gain, a margin of 107.2 that reads -252.8 from -180
    ((1e3, 1e3, 1e3), lambda unity: 360 - 3 * math.degrees(math.atan(unity / 1e3))),
])
def test_margin_of_a_loop_negative_at_dc_on_either_side_of_180(poles, expected, tilt):
    # T = -A H(s) turned by +-0.5 degrees, so its principal phase at 1 Hz lands just past -180 or just below +180
    frequency = numpy.logspace(0, 7, 7 * 200 + 1)
    loop = -response(1000, poles, frequency) * numpy.exp(1j * math.radians(tilt))
    low = math.degrees(numpy.angle(loop[0]))
    assert (low < -179) if tilt > 0 else (low > 179)
    figures = loop_figures(frequency, loop)
    print(f"tilt {tilt}: phase {low:.2f} deg at 1 Hz, unity {figures.unity:.1f} Hz, margin {figures.margin:.2f}")
    assert -180 <= figures.margin < 180
    assert figures.margin == pytest.approx(expected(figures.unity) + tilt, abs=0.1)


@pytest.mark.parametrize("phase, margin", [(-0.2, 179.8), (0.2, -179.8)])
def test_margin_just_either_side_of_a_half_turn(phase, margin):
    # a loop of 2 at a phase just either side of 0, falling through 1 past 1 kHz without turning, so 180.2
    # degrees wraps to -179.8
    frequency = numpy.array([1.0, 10.0, 1e3, 1e4])
    loop = numpy.array([2.0, 2.0, 1.01, 0.5]) * numpy.exp(1j * math.radians(phase))
    assert loop_figures(frequency, loop).margin == pytest.approx(margin, abs=1e-9)


def test_loop_below_one_has_no_unity_gain():
    frequency = numpy.logspace(0, 6, 61)
    figures = loop_figures(frequency, response(0.5, (1e3,), frequency))
    assert figures.unity is None and figures.margin is None


# ---------------------------------------------------------------- hand supply current

def test_hand_blocks_count_every_unit():
    # unequal unit currents, so a branch counted on the wrong unit shows
    u, n, b, pair = 1e-6, 2e-6, 4e-6, 8e-6
    bias = Bias(vcm=0.8, unit_p=u, unit_n=n, unit_beta=b, vs=0.1, pair=pair, k=100e-6, vt=0.5, nb=0.6, nbb=0.58)
    blocks = hand_blocks(bias)
    # core 3, NB and PB diodes 1 + 1, start-up sense 0.42/8 of a unit; beta multiplier 3
    assert blocks["reference"] == pytest.approx((5 + 0.42 / 8) * u + 3 * b)
    # VCM source 20/8, VCN 8/8, bottom-diode feed, tail-diode feed; VCP 1, top diode 1, n stack 1, p stack 1;
    # beta diode and IREF
    assert blocks["bias lines"] == pytest.approx((2.5 + 1 + 2) * u + 4 * n + 2 * b)
    # p diode and R_s one beta unit each, the amplifier's tail 4/8 over 8/8 of the IREF diode
    assert blocks["Vs servo"] == pytest.approx(2.5 * b + pair)
    assert blocks["bias pairs"] == pytest.approx(5 * pair)
    # 8 devices at K/2 0.3^2 = 4.5 uA and 8 at K/2 0.2^2 = 2 uA
    assert blocks["DDT through the loads"] == pytest.approx(8 * 4.5e-6 + 8 * 2e-6)
    # two top sources of 1 unit, two output pMOS of 10 replica fingers
    assert blocks["class AB stages"] == pytest.approx(2 * n + 20 * n)
    assert blocks["Z copies"] == pytest.approx(20 * n)
    # M19 at 2 x (4.5 + 2) = 13 uA, its copy at 1.68/2 over 25/1 = 0.0336 of it, 0.4368 uA, a unit 1/9 of that
    unit = 13e-6 * 0.0336 / 9
    # the copy, and 1 + 2 + 4 + 8 = 15 units dumped at code 16
    assert blocks["trim DAC"] == pytest.approx(0.4368e-6 + 15 * unit)
    # a tail of 6 copies of the PB-fed tail diode; two injectors, each at a standing sink of 4.8/8 of an NB
    # unit and the DAC's 16 units on its side
    assert blocks["X common-mode feedback"] == pytest.approx(6 * u + 2 * 0.6 * n + 32 * unit)
    # two tails of half a unit, each diode at one tail, and the copies into Z1 and Z2
    assert blocks["Z common-mode feedback"] == pytest.approx(2 * n)


@pytest.mark.parametrize("code, units", [(16, 16), (0, 0), (31, 31), (5, 5)])
def test_hand_dac_blocks_follow_the_code(code, units):
    bias = Bias(vcm=0.8, unit_p=1e-6, unit_n=2e-6, unit_beta=4e-6, vs=0.1, pair=8e-6, k=100e-6, vt=0.5, nb=0.6,
                nbb=0.58)
    unit = 13e-6 * 0.0336 / 9
    blocks = hand_blocks(bias, code=code)
    assert blocks["trim DAC"] == pytest.approx(9 * unit + (31 - units) * unit)
    assert blocks["X common-mode feedback"] == pytest.approx(6e-6 + 2.4e-6 + (units + 16) * unit)


@pytest.mark.parametrize("code, nodes", [
    (16, ["vdd_cell", "0", "0", "0", "0"]),
    (1, ["0", "0", "0", "0", "vdd_cell"]),
    (31, ["vdd_cell"] * 5),
    (0, ["0"] * 5),
])
def test_trim_nodes_of_a_code(code, nodes):
    assert cell_hand.trim_nodes(code) == nodes


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_code_just_outside_fails(code):
    with pytest.raises(HandError, match=f"trim code {code} lies outside 0 to 31"):
        cell_hand.trim_nodes(code)
    with pytest.raises(HandError, match=f"code {code} lies outside 0 to 31"):
        hand_blocks(Bias(0.8, 1e-6, 2e-6, 4e-6, 0.1, 8e-6, 100e-6, 0.5, 0.6, 0.58), code=code)


def test_follower_bench_holds_the_trim_at_mid_scale():
    line = [line for line in cell_hand.follower_lines().splitlines() if line.startswith("Xdut")][0]
    words = line.split()
    assert words[-2] == "fdccii"
    pins = dict(zip(PORTS, words[1:-2]))
    assert len(words) - 3 == len(PORTS)
    assert pins["VDD"] == "vdd_cell" and pins["TRIM4"] == "vdd_cell"
    assert [pins[f"TRIM{k}"] for k in range(4)] == ["0"] * 4
    assert cell_hand.trim_text() == "TRIM4 at VDD, TRIM3 to TRIM0 at VSS"
    assert cell_hand.trim_text(17) == "TRIM4 at VDD, TRIM3 to TRIM1 at VSS, TRIM0 at VDD"


def test_every_device_on_the_supply_has_a_block():
    # the trim copy's source is degenerated from VDD, the dump pMOS sit on VDD, the bit switches on neither
    found = {(p.path, p.name): cell_hand.block_of(p) for p in cell_hand.supply_places(cell_hand.places())}
    print(sorted(name for (path, name), block in found.items() if block == "trim DAC"))
    assert [key for key, block in found.items() if block == "other"] == []
    assert {name for (path, name), block in found.items() if block == "trim DAC"} == {
        "mtc", "mtp0", "mtp1", "mtp2", "mtp3", "mtp4"}
    assert not any(name.startswith("mts") or name == "mtd" for _, name in found)


# ---------------------------------------------------------------- worst and ratio

def figures_at(corner, current, hand, margin, gain, unity, phase, pass_name="flat", nb=0.6, quiescent=20e-6):
    f = Figures(corner, corner, 1.5, 27.0, pass_name, current=current, hand=hand, vcm=0.77, vcm_hand=0.77,
                xcm=0.77, zcm=0.77, nb=nb, nbb=0.58, quiescent=quiescent)
    f.bias = Bias(vcm=0.77, unit_p=1e-6, unit_n=2e-6, unit_beta=4e-6, vs=0.1, pair=8e-6, k=100e-6, vt=0.5,
                  nb=0.6, nbb=0.58)
    f.rows = {"E and F inside their window": Row(margin, 0.0, corner)}
    f.loop = Loop(gain, unity, phase)
    return f


@pytest.mark.parametrize("order", [1, -1])
def test_worst_points_in_both_orders(order):
    points = [figures_at("tt", 200e-6, 210e-6, 0.15, 1e4, 7e6, 40.0, nb=0.601),
              figures_at("ss", 170e-6, 160e-6, 0.05, 3e4, 5e6, 55.0, nb=0.597)][::order]
    extra = [figures_at("tt", 205e-6, 0.0, 0.0, 1.0, None, None, "combined"),
             figures_at("ff", 310e-6, 0.0, 0.0, 1.0, None, None, "combined")][::order]
    rows = {name: (typical, value, where) for name, typical, value, where, _ in summary_rows(points, extra)}
    assert rows["supply current, as simulated (greatest)"] == ("200.0", "200.0", "tt 1.5 V 27 C")
    assert rows["supply current, as simulated (least)"][1:] == ("170.0", "ss 1.5 V 27 C")
    assert rows["hand / simulated supply current - 1 (greatest magnitude)"][1:] == ("5.9", "ss 1.5 V 27 C")
    assert rows["bias lines' NB - cell's NB (greatest magnitude)"][1:] == ("3.0", "ss 1.5 V 27 C")
    assert rows["X common-mode loop gain at 10 Hz, L-C break (least)"][1:] == ("80.0", "tt 1.5 V 27 C")
    assert rows["X common-mode loop unity-gain frequency, L-C break (least)"][1:] == ("5.00", "ss 1.5 V 27 C")
    assert rows["X common-mode loop unity-gain frequency, L-C break (greatest)"][1:] == ("7.00", "tt 1.5 V 27 C")
    # the L-C break's margin is no margin for this loop, so the summary leaves it out
    assert not any("phase margin" in name for name in rows)
    assert rows["supply current max / min, as simulated"][1:] == (f"{200 / 170:.3f}", "2 points")
    assert rows["hand supply current max / min, as simulated"][1] == f"{210 / 160:.3f}"
    # the sensitivity pass gives its own greatest and least, and nothing else
    name = "supply current, combined model's tc1 (sensitivity)"
    assert rows[f"{name} (greatest)"] == ("205.0", "310.0", "ff 1.5 V 27 C (combined TC)")
    assert rows[f"{name} (least)"][1:] == ("205.0", "tt 1.5 V 27 C (combined TC)")
    assert "hand supply current, combined model's tc1 (sensitivity) (greatest)" not in rows
    assert "supply current, TC restored (greatest)" not in rows
    (name, *values), = headroom_rows(points)
    assert values[5] == "50" and values[6] == "ss 1.5 V 27 C"
    (name, *cells), = corner_headroom_rows(points)
    assert sorted(cells) == ["150 at 1.5 V 27 C", "50 at 1.5 V 27 C"]


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_by_corner_takes_each_corners_least(order):
    points = [figures_at("tt", 200e-6, 210e-6, 0.15, 1e4, 7e6, 40.0),
              figures_at("ss", 170e-6, 160e-6, 0.05, 3e4, 5e6, 55.0),
              figures_at("ss", 171e-6, 160e-6, 0.02, 3e4, 5e6, 55.0, "tc")][::order]
    (name, *cells), = corner_headroom_rows(points)
    assert dict(zip(cell_hand.corner_names(points), cells)) == {"tt": "150 at 1.5 V 27 C",
                                                               "ss": "20 at 1.5 V 27 C (TC)"}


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
    decks = {"bias": cell_hand.bias_deck(TT, [TYPICAL], ("flat",)),
             "op": cell_hand.op_deck(TT, [TYPICAL], place_list, ("flat",))}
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


# ---------------------------------------------------------------- offset by matched group

def offset_reading_set(input_gm=30e-6, shifted_gm=10e-6):
    """Folded readings of every device the offset groups read: M1, M2 at input_gm, the rest at 10 uS."""
    levels = {f"xdut.xddt.m{k}{half}": gm for half in "ab" for k, gm in ((1, input_gm), (2, input_gm),
                                                                        (5, shifted_gm), (6, shifted_gm))}
    return {f"{path}.{name}": cell_hand.Small(2e-6, levels.get(f"{path}.{name}", 10e-6), 1e-7, 0.0)
            for path, name in cell_hand.offset_names()}


LOAD_NODES = {"v(vdd_cell)": 1.5, **{f"v(xdut.xddt.s{k})": 1.4 for k in (17, 18, 19, 37)}}


def handmade_offset():
    groups = [cell_hand.Group(name, (f_side, e_side), 10e-6 * (k + 1), 2e-3, 0.5e-3 * (k + 1))
              for k, (name, f_side, e_side) in enumerate(cell_hand.TOP_GROUPS)]
    ddt = {name: 1e-3 * (k + 1) for k, name in enumerate(cell_hand.DDT_GROUPS)}
    return cell_hand.Offset(groups, ddt, 25e-6)


def with_offset(f):
    f.offset = handmade_offset()
    f.nodes = {**(f.nodes or {}), "v(x1)": 0.77002, "v(x2)": 0.77}
    return f


def test_offset_term_by_hand():
    # sqrt(2) x 10 uS x 5 mV over 24 uS
    assert cell_hand.group_term(10e-6, 5e-3, 24e-6) == pytest.approx(2.9463e-3, rel=1e-4)


@pytest.mark.parametrize("gm_total", [0.0, -1e-6])
def test_offset_term_without_a_positive_gm_fails(gm_total):
    with pytest.raises(HandError, match="refers no current to the input"):
        cell_hand.group_term(10e-6, 5e-3, gm_total)


def test_offset_of_the_whole_cell_by_hand():
    offset = cell_hand.offset_sigma(offset_reading_set(), LOAD_NODES)
    # each half: (30 + 30) / 2 - (eta 10 + eta 10) / 2, eta = 10 / (10 + 0.1 + 0.1)
    eta = 10 / 10.2
    assert offset.gm_total == pytest.approx(2 * (30e-6 - eta * 10e-6))
    found = {g.name: g for g in offset.groups}
    sinks = found["bottom sinks"]
    # mb is 1 x 8 um of nfet_01v8_lvt: 5.456 mV um over sqrt(8 um^2)
    assert sinks.sigma_vt == pytest.approx(5.456e-3 / math.sqrt(8))
    assert sinks.term == pytest.approx(math.sqrt(2) * 10e-6 * sinks.sigma_vt / offset.gm_total)
    print({g.name: round(g.term * 1e3, 3) for g in offset.groups}, {k: round(v * 1e3, 3) for k, v in offset.ddt.items()})
    assert list(offset.ddt) == list(cell_hand.DDT_GROUPS)
    assert offset.total == pytest.approx(math.hypot(offset.top, offset.ddt_sum))


def test_offset_with_a_device_missing_fails():
    readings = offset_reading_set()
    del readings["xdut.mb2"]
    with pytest.raises(HandError, match="no operating point of xdut.mb2"):
        cell_hand.offset_sigma(readings, LOAD_NODES)
    with pytest.raises(HandError, match="no operating point of xdut.mse"):
        cell_hand.offset_readings({}, [p for p in cell_hand.places() if p.name != "mse"])


def test_offset_with_a_finger_missing_fails():
    place = [p for p in cell_hand.places() if p.path == "xdut" and p.name == "msf"][0]
    op = {n: 1e-6 for n in cell_hand.small_signal_vectors(place)[:-1]}
    with pytest.raises(HandError, match=r"no @m.xdut.xmsf_1_3.msky130_fd_pr__nfet_01v8_lvt\[gmbs\]"):
        cell_hand.fold(op, place)


def test_offset_without_a_positive_gm_of_the_halves_fails():
    # the shifted devices outweigh the inputs, so neither half has a Gm
    with pytest.raises(HandError, match="refers no current to the input"):
        cell_hand.offset_sigma(offset_reading_set(input_gm=10e-6, shifted_gm=20e-6), LOAD_NODES)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_offset_group_in_both_orders(order):
    offset = handmade_offset()
    offset.groups = offset.groups[::order]
    assert cell_hand.largest_group(offset).name == cell_hand.TOP_GROUPS[-1][0]


def test_operating_points_read_every_finger_of_the_offset_devices():
    text = cell_hand.op_deck(TT, [TYPICAL], cell_hand.places(), ("flat",))
    for name in ("@m.xdut.xmsf_1_2.msky130_fd_pr__nfet_01v8_lvt[gds]",
                 "@m.xdut.xddt.xm13_1_32.msky130_fd_pr__nfet_03v3_nvt[gmbs]",
                 "@m.xdut.xddt.xmtd_18_1.msky130_fd_pr__nfet_01v8_lvt[gm]",
                 "@m.xdut.xmie.msky130_fd_pr__pfet_01v8_lvt[gm]"):
        assert name in text, name
    assert "[gmbs]" not in cell_hand.op_deck(TT, [TYPICAL], [], ("flat",))


def test_whole_cell_offset_within_a_factor_of_the_samples(simulated):
    offset = simulated.offset
    for line in cell_hand.offset_lines([simulated]):
        print(line)
    ratio = offset.total / cell_hand.SAMPLES_SIGMA
    assert 1 / cell_hand.SAMPLES_FACTOR <= ratio <= cell_hand.SAMPLES_FACTOR


def test_document_of_the_offset(tmp_path, monkeypatch):
    monkeypatch.setattr(cell_hand, "git_commit", lambda: "c0ffee1")
    f = with_offset(figures_at("tt", 200e-6, 205e-6, 0.1, 1e4, 7e6, 40.0))
    f.blocks, f.hand_blocks = {"reference": 200e-6}, {"reference": 205e-6}
    path = tmp_path / "cell_hand.md"
    cell_hand.write_doc(path, [f], [], [], [(TT, [TYPICAL])], "python -m noalay.fdccii.cell_hand", 1.0, False)
    text = path.read_text()
    section = text[text.index("## Offset sigma by matched group of the whole cell"):text.index("## Headroom")]
    print(section)
    assert "| bottom sinks | mb1, mb2 | 10.00 | 2.000 | 0.50 |" in section
    assert "| standing sinks | msf, mse | 40.00 | 2.000 | 2.00 |" in section
    assert "| trim DAC units | 4.00 |" in section
    # top level sqrt(0.25 + 1 + 2.25 + 4), transconductor sqrt(1 + 4 + 9 + 16)
    assert "| top level, root-sum-square of its pairs | 2.74 | mV |" in section
    assert "| transconductor, root-sum-square of its groups | 5.48 | mV |" in section
    assert "| whole cell by hand, both together | 6.12 | mV |" in section
    assert "| whole cell, 39 mismatch samples (sigma, not rerun) | 10.67 | mV |" in section
    assert "`python -m noalay.fdccii.samples --samples 40 --jobs 2 --trim`" in section
    # join the wrapped lines before the sentences are looked for
    words = " ".join(section.split())
    assert "cell_hand does not rerun it" in words and "VX12 = +0.020 mV" in words


def test_document_without_the_offset_fails(tmp_path):
    f = figures_at("tt", 200e-6, 205e-6, 0.1, 1e4, 7e6, 40.0)
    f.blocks, f.hand_blocks = {"reference": 200e-6}, {"reference": 205e-6}
    with pytest.raises(HandError, match="no offset figures"):
        cell_hand.write_doc(tmp_path / "cell_hand.md", [f], [], [], [(TT, [TYPICAL])], "cell_hand", 1.0, False)


# ---------------------------------------------------------------- document

def test_document_of_every_pass(tmp_path, monkeypatch):
    monkeypatch.setattr(cell_hand, "git_commit", lambda: "c0ffee1")
    table = [(TT, [TYPICAL]), (SS_RCLOW, [Point(1.4, 85.0)])]
    figures, extra = [], []
    for corner, points in table:
        for point in points:
            for pass_name, current in (("flat", 200e-6), ("tc", 210e-6), ("combined", 230e-6)):
                f = with_offset(figures_at(corner.name, current, 205e-6, 0.1, 1e4, 7e6, 40.0, pass_name))
                f.vdd, f.temp = point.vdd, point.temp
                f.blocks, f.hand_blocks = {"reference": current}, {"reference": 205e-6}
                (extra if pass_name == "combined" else figures).append(f)
    path = tmp_path / "cell_hand.md"
    cell_hand.write_doc(path, figures, extra, ["ss_rclow 1.4 V 85 C: v(xdut.e) = -0.3 V lies outside the rails"], table,
                        "python -m noalay.fdccii.cell_hand", 1.0, False)
    text = path.read_text()
    for heading in ("## Supply current with the resistor's TC", "## Expected state of the start-up bench",
                    "## Every point, resistor TC restored"):
        assert heading in text
    assert "| ss_rclow | ss | low | low | 1.4 V 85 C |" in text
    assert "tc1 -0.00147/K, tc2 2.7e-06/K^2 about 27 C" in text
    assert "| ss_rclow 1.4 V 85 C | 200.0 | 210.0 | 230.0 |" in text
    assert "greatest at tt 1.5 V 27 C, 230.0 uA. With sky130.lib.spice's TC the same point draws 210.0 uA" in text
    assert "ss_rclow 1.4 V 85 C: v(xdut.e) = -0.3 V lies outside the rails" in text
    assert "leaves them out and the command exits with status 1" in text


@pytest.mark.parametrize("order", [1, -1])
def test_loop_copy_names_the_node_furthest_off(order):
    nodes = dict(list(FOLLOWER.items())[::order])
    op = dict(FOLLOWER, **{"v(x1)": 0.777 + 0.06, "v(xdut.e)": 0.62 - 0.08})
    with pytest.raises(SpuriousPoint, match=r"v\(xdut\.e\) = 0.54 V against 0.62 V"):
        cell_hand.same_state(op, nodes, 1.4, "loop")


# ---------------------------------------------------------------- quiescent current of the class AB stages

MOP1 = cell_hand.Place("xdut", mos("mop1", Size("pfet_01v8_lvt", 2, 0.5, parallel=10), "X1", "ft", "VDD", "VDD",
                                   "output pMOS of X1"))


def test_quiescent_device_is_read_at_every_point():
    assert cell_hand.QUIESCENT_DEVICE in {p.path + "." + p.name for p in cell_hand.places()}


def test_quiescent_current_adds_all_ten_fingers():
    op = point_op(read_blocks(case("quiescent.txt"), "quiescent.txt"), TT, TYPICAL, "flat", "quiescent.txt")
    reading = cell_hand.read_place(op, MOP1)
    # 2.00, 2.01, ... 2.09 uA
    assert reading.id == pytest.approx(20.45e-6, rel=1e-9)
    assert reading.vds == pytest.approx(0.73) and reading.gm == pytest.approx(41e-6)


def test_quiescent_current_with_a_finger_missing_fails():
    op = point_op(read_blocks(case("quiescent_missing.txt"), "quiescent_missing.txt"), TT, TYPICAL, "flat",
                  "quiescent_missing.txt")
    with pytest.raises(HandError, match=r"has no @m\.xdut\.xmop1_10_1\.msky130_fd_pr__pfet_01v8_lvt\[id\]"):
        cell_hand.read_place(op, MOP1)


@pytest.mark.parametrize("ratio, holds", [(2.01, False), (1.99, True), (2.0, True), (0.5, True), (0.501, True),
                                          (0.499, False), (float("nan"), False)])
def test_quiescent_factor_of_two(ratio, holds):
    assert cell_hand.within_factor(ratio) is holds


def quiescent_point(corner, vdd, temp, pass_name, quiescent):
    return Figures(corner, corner, vdd, temp, pass_name, current=200e-6, quiescent=quiescent)


def quiescent_keys(points):
    return [f.key for f in points]


@pytest.mark.parametrize("current, label", [(20.1e-6, "ff 1.6 V -20 C (TC): 2.010 times tt"),
                                            (4.99e-6, "ff 1.6 V -20 C (TC): 0.499 times tt")])
def test_quiescent_just_outside_the_factor_fails(current, label):
    points = [quiescent_point("tt", 1.5, 27.0, "flat", 10e-6), quiescent_point("ff", 1.6, -20.0, "tc", current)]
    _, _, reasons = cell_hand.quiescent_check(points, quiescent_keys(points))
    assert reasons == [label]
    rows, _ = cell_hand.quiescent_summary(points, quiescent_keys(points))
    assert rows[-1][1:] == ("fail", "1 point outside the factor or missing")


@pytest.mark.parametrize("current", [19.9e-6, 5.01e-6])
def test_quiescent_just_inside_the_factor_passes(current):
    points = [quiescent_point("tt", 1.5, 27.0, "flat", 10e-6), quiescent_point("ff", 1.6, -20.0, "tc", current)]
    _, _, reasons = cell_hand.quiescent_check(points, quiescent_keys(points))
    assert reasons == []
    rows, _ = cell_hand.quiescent_summary(points, quiescent_keys(points))
    assert rows[-1][:2] == ("within a factor of 2 of tt at every point", "pass")


@pytest.mark.parametrize("order", [1, -1])
def test_quiescent_greatest_and_least_in_both_orders(order):
    points = [quiescent_point("tt", 1.5, 27.0, "flat", 10e-6), quiescent_point("ss", 1.4, 85.0, "flat", 15e-6),
              quiescent_point("ff", 1.6, -20.0, "tc", 7e-6), quiescent_point("ss", 1.4, 85.0, "tc", 14e-6)][::order]
    (high, high_ratio), (low, low_ratio), reasons = cell_hand.quiescent_check(points, quiescent_keys(points))
    assert (high.label, high_ratio) == ("ss 1.4 V 85 C", pytest.approx(1.5))
    assert (low.label, low_ratio) == ("ff 1.6 V -20 C (TC)", pytest.approx(0.7))
    assert reasons == []
    rows = {row[0]: row for row in cell_hand.quiescent_rows(points)}
    assert rows["ss 1.4 V 85 C"] == ("ss 1.4 V 85 C", "15.00", "1.500", "14.00", "1.400")
    assert rows["tt 1.5 V 27 C"][3:] == ("none", "none")


def test_quiescent_table_keeps_a_point_whose_flat_pass_is_missing():
    points = [quiescent_point("tt", 1.5, 27.0, "flat", 10e-6), quiescent_point("tt", 1.5, -20.0, "tc", 9e-6)]
    assert cell_hand.quiescent_rows(points) == [("tt 1.5 V 27 C", "10.00", "1.000", "none", "none"),
                                                ("tt 1.5 V -20 C", "none", "none", "9.00", "0.900")]


def test_quiescent_at_a_missing_point_fails():
    points = [quiescent_point("tt", 1.5, 27.0, "flat", 10e-6), quiescent_point("ss", 1.4, 85.0, "flat", 12e-6)]
    keys = quiescent_keys(points) + [("ss_rclow", 1.4, -20.0, "tc")]
    _, _, reasons = cell_hand.quiescent_check(points, keys)
    assert reasons == ["ss_rclow 1.4 V -20 C (TC): no operating point"]


@pytest.mark.parametrize("where", ["typical", "other"])
@pytest.mark.parametrize("quiescent", [None, float("nan")])
def test_quiescent_without_a_reading_fails(where, quiescent):
    points = [quiescent_point("tt", 1.5, 27.0, "flat", 10e-6), quiescent_point("ss", 1.4, 85.0, "flat", 12e-6)]
    points[0 if where == "typical" else 1].quiescent = quiescent
    with pytest.raises(HandError, match="no quiescent current of xdut.mop1"):
        cell_hand.quiescent_check(points, quiescent_keys(points))


# ---------------------------------------------------------------- supply current by block

def budget_point(corner, vdd, temp, pass_name, reference, stages):
    f = Figures(corner, corner, vdd, temp, pass_name, current=(reference + stages) * 1e-6, quiescent=20e-6)
    f.blocks = {"reference": reference * 1e-6, "class AB stages": stages * 1e-6}
    return f


def budget_points(hot_reference=18.0, hot_stages=60.0):
    # the reference is greatest at ss and least at tt, the stages greatest at ff (TC) and least at ss
    return [budget_point("tt", 1.5, 27.0, "flat", 16.0, 48.0), budget_point("ss", 1.4, -20.0, "flat", 19.0, 40.0),
            budget_point("ff", 1.6, 85.0, "flat", 17.0, 50.0),
            budget_point("ff", 1.6, 85.0, "tc", hot_reference, hot_stages)]


@pytest.mark.parametrize("order", [1, -1])
def test_budget_by_block_in_both_orders(order):
    rows = {row[0]: row[1:] for row in cell_hand.budget_rows(budget_points()[::order])}
    print(rows)
    assert rows["reference"] == ("16.00", "19.00", "ss 1.4 V -20 C", "16.00", "tt 1.5 V 27 C", f"{19 / 16:.3f}",
                                 "18.00", "+2.00", "+12.5")
    assert rows["class AB stages"] == ("48.00", "60.00", "ff 1.6 V 85 C (TC)", "40.00", "ss 1.4 V -20 C",
                                       f"{60 / 40:.3f}", "60.00", "+12.00", "+25.0")
    assert rows["sum of the blocks"][:5] == ("64.00", "78.00", "ff 1.6 V 85 C (TC)", "59.00", "ss 1.4 V -20 C")
    assert rows["supply current at the meter"][6:] == ("78.00", "+14.00", "+21.9")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("hot_reference, hot_stages, block, added", [(18.0, 60.0, "class AB stages", 12e-6),
                                                                      (30.0, 60.0, "reference", 14e-6)])
def test_block_that_adds_most_in_both_orders(order, hot_reference, hot_stages, block, added):
    found = cell_hand.largest_addition(budget_points(hot_reference, hot_stages)[::order])
    assert found[:2] == (block, pytest.approx(added))
    assert found[2] == pytest.approx(added / (16e-6 if block == "reference" else 48e-6))


def test_budget_without_the_hot_point_names_no_block():
    points = budget_points()[:3]
    with pytest.raises(HandError, match=r"no figure at ff 1.6 V 85 C \(TC\)"):
        cell_hand.largest_addition(points)
    assert cell_hand.budget_text(points).startswith("No block is named: no figure at ff 1.6 V 85 C (TC)")
    assert all(row[-3:] == ("none", "none", "none") for row in cell_hand.budget_rows(points))


def test_budget_with_a_block_missing_at_a_point_fails():
    points = budget_points()
    del points[1].blocks["reference"]
    with pytest.raises(HandError, match="ss 1.4 V -20 C: no current of block reference"):
        cell_hand.budget_rows(points)


def test_budget_without_the_typical_point_fails():
    with pytest.raises(HandError, match="no typical point"):
        cell_hand.budget_rows(budget_points()[1:])


LIMITS = {"flat": (300e-6, 15.0, 1.0), "tc": (301e-6, 16.0, 1.5)}


@pytest.mark.parametrize("current, result", [(299.99, "pass"), (300.01, "fail")])
def test_supply_current_just_inside_and_outside_the_limit(current, result):
    points = budget_points()
    points[2].current = current * 1e-6
    rows = cell_hand.supply_rows(points, [f.key for f in points], LIMITS)
    assert rows[0] == ("as simulated", f"{current:.2f}", "ff 1.6 V 85 C", "300", f"{300 - current:+.2f}", result)
    assert rows[1][-1] == "pass"


def test_supply_current_with_a_point_missing_fails():
    points = budget_points()
    keys = [f.key for f in points] + [("ss", 1.6, 85.0, "tc")]
    rows = cell_hand.supply_rows(points, keys, LIMITS)
    assert rows[0][-1] == "pass" and rows[1][-1] == "fail, 1 point missing"
    rows = cell_hand.supply_rows([f for f in points if f.pass_name == "flat"], keys, LIMITS)
    assert rows[1] == ("TC restored", "none", "", "301", "", "fail: no point")


# ---------------------------------------------------------------- limits of the locked table

def test_limits_of_each_pass():
    assert cell_hand.limits(CASES / "limits.toml") == LIMITS
    assert cell_hand.limits() == {"flat": (300e-6, 15.0, 1.0), "tc": (300e-6, 15.0, 1.0)}


@pytest.mark.parametrize("old, new, message", [
    ('name = "bandwidth_tc"', 'name = "bandwidth_hot"', "0 rows named bandwidth_tc, not one"),
    ('name = "peaking_tc"', 'name = "bandwidth"', "2 rows named bandwidth, not one"),
    ("min = 15\n", 'min = "15"\n', "row bandwidth has no numeric min"),
    ("max = 300\n", "min = 300\n", "row supply_current has no numeric max"),
    ("max = 1.0\n", "max = 1.0x\n", "limits.toml"),
])
def test_garbled_limits_fail(tmp_path, old, new, message):
    text = case("limits.toml")
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(HandError, match=message):
        cell_hand.limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(HandError, match="nokit.limits.toml"):
        cell_hand.limits(tmp_path / "nokit.limits.toml")


@pytest.mark.parametrize("figure, limit, kind, holds", [(15.01, 15, "min", True), (14.99, 15, "min", False),
                                                        (0.99, 1, "max", True), (1.01, 1, "max", False),
                                                        (float("nan"), 15, "min", False)])
def test_figure_against_a_limit(figure, limit, kind, holds):
    margin, found = cell_hand.against(figure, limit, kind)
    assert found is holds
    if holds:
        assert margin >= 0


def test_unknown_kind_of_limit_fails():
    with pytest.raises(HandError, match="no kind of limit 'typ'"):
        cell_hand.against(15.0, 15.0, "typ")


# ---------------------------------------------------------------- bandwidth

def test_bandwidth_corner_of_the_locked_table():
    assert cell_hand.bandwidth_corner() == SS
    assert cell_hand.BANDWIDTH_POINT == Point(1.4, 85.0)


def test_bandwidth_deck_as_the_signoff_composes_it():
    text = cell_hand.bandwidth_deck(SS, Point(1.4, 85.0), "fdccii.spice")
    lines = text.splitlines()
    assert lines[0] == cell_hand.AC_BENCH.read_text().splitlines()[0]
    assert lines[1] == ".param MC_MM_SWITCH=0"
    assert any(line.endswith("parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("res_high__cap_high.spice") for line in lines)
    start = lines.index(".option seed=1")
    assert lines[start:start + 4] == [".option seed=1", ".temp 85", ".param vdd=1.4", ".include fdccii.spice"]
    assert sum(line.replace(" ", "").lower().startswith(".paramvdd=") for line in lines) == 1
    assert "meas ac f3db_hz when rise_db = -3 fall = 1" in text and lines[-1] == ".end"


def test_bandwidth_deck_of_a_missing_bench_fails(tmp_path):
    with pytest.raises(HandError, match="no_ac.sp"):
        cell_hand.bandwidth_deck(SS, Point(1.4, 85.0), "fdccii.spice", tmp_path / "no_ac.sp")


def test_bandwidth_netlist_of_each_pass():
    text = case("conveyor.spice")
    assert cell_hand.bandwidth_netlist(text, "flat", 85.0) == text
    scaled = cell_hand.bandwidth_netlist(text, "tc", 85.0)
    factor = 1 - 1.47e-3 * 58 + 2.7e-6 * 58 ** 2
    print(scaled.splitlines()[0])
    assert scaled.splitlines()[0] == (f"* written by noalay.fdccii.cell_hand: 2 res_xhigh_po lengths times "
                                      f"{factor:.6f} for 85 C")
    assert f"Xrx1 X1 xs VSS sky130_fd_pr__res_xhigh_po_0p35 L={{(35*rscale)*{factor:.12g}}}" in scaled
    with pytest.raises(HandError, match="no bandwidth pass 'combined'"):
        cell_hand.bandwidth_netlist(text, "combined", 85.0)


def test_bandwidth_netlist_without_resistors_fails():
    text = "\n".join(line for line in case("conveyor.spice").splitlines() if "res_xhigh_po" not in line)
    with pytest.raises(HandError, match="no res_xhigh_po instance"):
        cell_hand.bandwidth_netlist(text, "tc", 85.0)


def test_bandwidth_read():
    assert cell_hand.read_bandwidth(case("ac_good.txt"), "ac_good.txt") == {"f3db_mhz": 15.5708, "peak_db": 0.412}


@pytest.mark.parametrize("name, message", [
    ("ac_no_f3db.txt", "ac_no_f3db.txt: f3db_mhz printed 0 times, not once"),
    ("ac_garbled.txt", "ac_garbled.txt: line 8: f3db_mhz = '15.57.08' is not a number"),
    ("ac_twice.txt", "ac_twice.txt: peak_db printed 2 times, not once"),
])
def test_bandwidth_unreadable(name, message):
    with pytest.raises(HandError, match=re.escape(message)):
        cell_hand.read_bandwidth(case(name), name)


@pytest.mark.parametrize("flat, tc, results", [
    ((15.01, 0.99), (15.99, 1.51), ("pass", "pass", "fail", "fail")),
    ((14.99, 1.01), (16.01, 1.49), ("fail", "fail", "pass", "pass")),
])
def test_bandwidth_just_inside_and_outside_its_limits(flat, tc, results):
    found = {"flat": dict(zip(cell_hand.AC_FIGURES, flat)), "tc": dict(zip(cell_hand.AC_FIGURES, tc))}
    rows = cell_hand.bandwidth_rows(found, LIMITS)
    assert [(row[4], row[8]) for row in rows] == [results[:2], results[2:]]
    assert rows[0][:4] == ("as simulated", f"{flat[0]:.2f}", ">= 15", f"{flat[0] - 15:+.2f}")
    assert rows[1][5:8] == (f"{tc[1]:.2f}", "<= 1.5", f"{1.5 - tc[1]:+.2f}")
    lines = cell_hand.bandwidth_lines(found, LIMITS)
    assert lines[0].startswith(f"cell_hand bandwidth ss 1.4 V 85 C, resistor as simulated: f3db_mhz {flat[0]:.2f} "
                               f"(>= 15, margin {flat[0] - 15:+.2f} MHz, {results[0]})")


# ---------------------------------------------------------------- document of the budget

def test_document_of_the_budget_and_the_bandwidth(tmp_path, monkeypatch):
    monkeypatch.setattr(cell_hand, "git_commit", lambda: "c0ffee1")
    points = budget_points() + [budget_point("tt", 1.5, 27.0, "tc", 16.0, 48.0)]
    for f in points:
        f.bias = Bias(vcm=0.77, unit_p=1e-6, unit_n=2e-6, unit_beta=4e-6, vs=0.1, pair=8e-6, k=100e-6, vt=0.5,
                      nb=0.6, nbb=0.58)
        f.hand, f.vcm, f.vcm_hand, f.nb, f.nbb = f.current, 0.77, 0.77, 0.6, 0.58
        f.rows = {"E and F inside their window": Row(0.1, 0.0, f.corner)}
        f.loop = Loop(1e4, 7e6, 40.0)
        with_offset(f)
    points[3].quiescent = 41e-6
    table = [(TT, [TYPICAL]), (SS, [Point(1.4, -20.0)]), (Corner("ff", "ff", "low", "low"), [Point(1.6, 85.0)])]
    found = {"flat": {"f3db_mhz": 15.6, "peak_db": 0.0}, "tc": {"f3db_mhz": 14.9, "peak_db": 0.0}}
    path = tmp_path / "cell_hand.md"
    cell_hand.write_doc(path, points, [], [], table, "python -m noalay.fdccii.cell_hand --bandwidth", 1.0, False,
                        tc=True, bandwidth=found)
    text = path.read_text()
    print(text[text.index("## Supply current by block"):text.index("## Headroom")])
    assert "the block that adds most over tt 1.5 V 27 C is class AB stages, with +12.00 uA (+25.0 %)" in text
    # ss 1.4 V -20 C has no TC figure here, so both requirements over every point fail
    assert "| as simulated | 67.00 | ff 1.6 V 85 C | 300 | +233.00 | pass |" in text
    assert "| TC restored | 78.00 | ff 1.6 V 85 C (TC) | 300 | +222.00 | fail, 1 point missing |" in text
    assert "| greatest ratio to tt | 2.050 | ff 1.6 V 85 C (TC) |" in text
    assert "within a factor of 2 of tt at every point: fail" in text
    assert "- ff 1.6 V 85 C (TC): 2.050 times tt" in text and "- ss 1.4 V -20 C (TC): no operating point" in text
    assert "| as simulated | 15.60 | >= 15 | +0.60 | pass | 0.00 | <= 1 | +1.00 | pass |" in text
    assert "| TC restored | 14.90 | >= 15 | -0.10 | fail |" in text


def test_quiescent_current_against_the_replica(simulated):
    # each output pMOS carries one replica unit per finger
    units = cell_hand.FIRST_CONVEYOR.output_p.parallel * simulated.bias.unit_n
    print(f"mop1 {simulated.quiescent * 1e6:.2f} uA, {units * 1e6:.2f} uA by hand")
    assert abs(simulated.quiescent / units - 1) <= 0.10


# ---------------------------------------------------------------- reruns

def test_a_rerun_ngspice_cannot_solve_refuses_the_point(tmp_path, monkeypatch):
    tried = []

    def run(deck, folder, name):
        tried.append((deck, name))
        raise ngspice.SimError("Error: Transient op failed, timestep too small")

    def accept(op):
        raise SpuriousPoint("ss_rclow 1.4 V -20 C (TC): v(x1) = -0.78 V lies outside the rails")

    monkeypatch.setattr(cell_hand.ngspice, "run", run)
    with pytest.raises(SpuriousPoint, match=r"ss_rclow 1.4 V -20 C \(TC\) \(loop session\): ngspice gave no operating point "
                                            r"with itl1=2000 gminsteps=100 \(log .*retry_loop_1.4_-20_tc_2.log\)"):
        cell_hand.retried(accept, {}, lambda options: options, SS_RCLOW, Point(1.4, -20.0), "tc", tmp_path, "loop")
    assert tried == [(options, f"retry_loop_1.4_-20_tc_{n}") for n, options in enumerate(cell_hand.CONVERGENCE[1:], 1)]


def test_a_rerun_after_a_failed_one_can_still_give_the_point(tmp_path, monkeypatch):
    good = case("rails_in.txt")

    def run(deck, folder, name):
        if name.endswith("_1"):
            raise ngspice.SimError("Error: Transient op failed, timestep too small")
        return good

    def accept(op):
        if not op:
            raise SpuriousPoint("tt 1.5 V 27 C: spurious")
        return op["v(vcm)"]

    monkeypatch.setattr(cell_hand.ngspice, "run", run)
    assert cell_hand.retried(accept, {}, lambda options: options, TT, TYPICAL, "flat", tmp_path, "op") == 0.767


# ---------------------------------------------------------------- closed-loop step

FOLLOWER_NODES = {"v(vdd_cell)": 1.5, "v(vcm)": 0.767, "v(x1)": 0.7675, "v(x2)": 0.7655, "v(xdut.xs)": 0.7664,
                  "v(xdut.e)": 0.623}


def step_of(overshoot, decay, settle):
    return cmloop.Step(final_mv=10.0, overshoot_pct=overshoot, decay=decay, period_ns=80.0, settle_ns=settle,
                       step_mv=10.0)


def stepped(corner, pass_name, step, temp=27.0):
    f = figures_at(corner, 200e-6, 200e-6, 0.1, 1e4, 7e6, 30.0, pass_name)
    f.temp, f.step = temp, step
    return f


def stepped_points():
    # overshoot greatest at ss, decay at tt, settling at ff (TC)
    return [stepped("tt", "flat", step_of(40.0, 0.30, 200.0)), stepped("ss", "flat", step_of(60.0, 0.10, 150.0)),
            stepped("ff", "tc", step_of(20.0, 0.05, 300.0), 85.0), stepped("tt", "tc", step_of(10.0, 0.01, 50.0))]


@pytest.mark.parametrize("order", [1, -1])
def test_step_table_picks_the_greatest_in_both_orders(order):
    points = stepped_points()[::order]
    found = {name: (value, where) for name, value, where in cell_hand.step_summary_rows(points)}
    print(found)
    assert found == {"X common-mode step overshoot (greatest)": ("60.0 %", "ss 1.5 V 27 C"),
                     "X common-mode step decay per period (greatest)": ("0.300", "tt 1.5 V 27 C"),
                     "X common-mode step settling to 2 % (longest)": ("300 ns", "ff 1.5 V 85 C (TC)")}
    rows = {name: cells for name, *cells in summary_rows(points)}
    assert rows["X common-mode step overshoot (greatest)"] == ["40.0", "60.0", "ss 1.5 V 27 C", "%"]
    assert rows["X common-mode step decay per period (greatest)"] == ["0.300", "0.300", "tt 1.5 V 27 C", ""]
    assert rows["X common-mode step settling to 2 % (longest)"] == ["200", "300", "ff 1.5 V 85 C (TC)", "ns"]


def test_step_table_lists_every_point_and_refuses_the_missing():
    points = stepped_points()
    points[1].step, points[1].step_refused = None, "ss 1.5 V 27 C (step): still ringing"
    points[0].loop = None
    keys = [f.key for f in points] + [("ss", 1.4, -20.0, "flat")]
    rows = cell_hand.step_rows(points, keys)
    print(rows)
    assert rows[0] == ("tt 1.5 V 27 C", "10.000", "40.0", "0.300", "80.0", "200", "refused")
    assert rows[1] == ("ss 1.5 V 27 C", *("refused",) * 5, "30.0")
    assert rows[2][0] == "ff 1.5 V 85 C (TC)" and rows[2][-1] == "30.0"
    # a point without an operating point has no step either
    assert rows[4] == ("ss 1.4 V -20 C", *("refused",) * 6)
    # the greatest figures leave the refused point out
    assert dict((r[0], r[1]) for r in cell_hand.step_summary_rows(points))[
        "X common-mode step overshoot (greatest)"] == "40.0 %"


def test_step_summary_without_any_step():
    points = [stepped("tt", "flat", None)]
    assert all(row[1:] == ("none", "no point") for row in cell_hand.step_summary_rows(points))
    rows = {name: cells for name, *cells in summary_rows(points)}
    assert rows["X common-mode step overshoot (greatest)"] == ["none", "none", "no point", "%"]


def step_trace(path, zeta=0.3, tail=0.0, nodes=FOLLOWER_NODES, shift=0.0):
    """A second-order response of the X common mode to the 10 mV step, in the step deck's wrdata columns."""
    t = numpy.round(numpy.arange(0, 4e-6 + 0.5e-9, 1e-9), 15)
    tau = numpy.maximum(t - 1.0005e-6, 0.0)
    wd = 2 * math.pi / 100e-9
    sigma = zeta * wd / math.sqrt(1 - zeta ** 2)
    response = 1 - numpy.exp(-sigma * tau) * (numpy.cos(wd * tau) + sigma / wd * numpy.sin(wd * tau))
    response += tail * numpy.sin(wd * tau)
    vcm = nodes["v(vcm)"]
    xcm = 0.5 * (nodes["v(x1)"] + nodes["v(x2)"]) + shift + 0.010 * response
    vref = vcm + 0.010 * numpy.clip((t - 1e-6) / 1e-9, 0, 1)
    rows = ["time xcm vcm vref"] + [f"{a:.10e} {b:.10e} {vcm:.10e} {c:.10e}" for a, b, c in zip(t, xcm, vref)]
    Path(path).write_text("\n".join(rows) + "\n")


def op_output(nodes):
    return "== point closed\n" + "".join(f"{name} = {volts:.6g}\n" for name, volts in nodes.items()) + "== end\n"


def fake_runs(monkeypatch, answers):
    """ngspice runs that answer each deck in turn with (node voltages, trace writer or None)."""
    tried = []

    def run(deck, folder, name):
        nodes, write_trace = answers[len(tried)]
        tried.append(name)
        Path(folder, f"{name}.sp").write_text(deck)
        if isinstance(nodes, Exception):
            raise nodes
        if write_trace:
            write_trace(Path(folder) / cmloop.STEP_FILE)
        return op_output(nodes)

    monkeypatch.setattr(cell_hand.ngspice, "run", run)
    return tried


def follower(pass_name="flat"):
    f = Figures("tt", "tt", 1.5, 27.0, pass_name)
    f.nodes = dict(FOLLOWER_NODES)
    return f


def test_step_of_a_point(tmp_path, monkeypatch):
    tried = fake_runs(monkeypatch, [(FOLLOWER_NODES, step_trace)])
    step, reason = cell_hand.point_step(follower(), TT, tmp_path)
    print(step)
    assert reason is None and tried == ["step_1"]
    assert step.overshoot_pct == pytest.approx(100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09)), rel=1e-3)
    assert step.period_ns == pytest.approx(100.0, abs=0.1)
    deck = (tmp_path / "tt" / "step" / "1.5_27_flat" / "step_1.sp").read_text()
    assert "v(xdut.x1)" not in deck and "v(x1)=0.7675" in deck and "tran 1e-09 4e-06 0 2e-09" in deck
    assert "ac dec" not in deck


def test_step_that_still_rings_is_refused_at_once(tmp_path, monkeypatch):
    tried = fake_runs(monkeypatch, [(FOLLOWER_NODES, lambda path: step_trace(path, tail=0.03))] * 3)
    step, reason = cell_hand.point_step(follower("tc"), TT, tmp_path)
    print(reason)
    assert step is None and tried == ["step_1"]
    assert reason.startswith("tt 1.5 V 27 C (TC) (step): ") and "still ringing" in reason


def test_step_without_its_trace_is_refused(tmp_path, monkeypatch):
    fake_runs(monkeypatch, [(FOLLOWER_NODES, None)])
    step, reason = cell_hand.point_step(follower(), TT, tmp_path)
    assert step is None and "step.txt: No such file" in reason


def test_step_with_a_garbled_trace_is_refused(tmp_path, monkeypatch):
    def garbled(path):
        step_trace(path)
        lines = path.read_text().splitlines()
        lines[1500] = "1.499e-06 0.77x 0.767 0.777"
        path.write_text("\n".join(lines) + "\n")
    fake_runs(monkeypatch, [(FOLLOWER_NODES, garbled)])
    step, reason = cell_hand.point_step(follower(), TT, tmp_path)
    assert step is None and "line 1501" in reason


def test_step_in_another_state_runs_again_with_the_next_options(tmp_path, monkeypatch):
    latched = dict(FOLLOWER_NODES, **{"v(xdut.e)": 0.623 + 0.051})
    tried = fake_runs(monkeypatch, [(latched, step_trace), (FOLLOWER_NODES, lambda p: step_trace(p, shift=0.051)),
                                    (FOLLOWER_NODES, step_trace)])
    step, reason = cell_hand.point_step(follower(), TT, tmp_path)
    assert reason is None and step is not None and tried == ["step_1", "step_2", "step_3"]


@pytest.mark.parametrize("shift", [0.049, -0.049])
def test_step_starting_just_inside_the_state_match_is_read(tmp_path, monkeypatch, shift):
    fake_runs(monkeypatch, [(FOLLOWER_NODES, lambda p: step_trace(p, shift=shift))])
    step, reason = cell_hand.point_step(follower(), TT, tmp_path)
    assert reason is None and step is not None


def test_step_with_no_run_in_the_followers_state_is_refused(tmp_path, monkeypatch):
    outside = dict(FOLLOWER_NODES, **{"v(xdut.e)": 1.6})
    fake_runs(monkeypatch, [(ngspice.SimError("Error: timestep too small"), None), (outside, step_trace),
                            (FOLLOWER_NODES, lambda p: step_trace(p, shift=-0.051))])
    step, reason = cell_hand.point_step(follower(), TT, tmp_path)
    print(reason)
    assert step is None
    assert reason.startswith("tt 1.5 V 27 C (step): no run in the follower's state with any set of options")
    assert "timestep too small" in reason and "outside the rails" in reason and "transient starts" in reason


def test_steps_of_every_point_list_the_refused(tmp_path, monkeypatch):
    points = [follower(), follower("tc"), follower("combined")]

    def point_step(f, corner, work, vcm):
        if f.pass_name == "tc":
            return None, f"{f.label} (step): the loop did not follow"
        return step_of(30.0, 0.1, 100.0), None

    monkeypatch.setattr(cell_hand, "point_step", point_step)
    refused = cell_hand.run_steps(tmp_path, points, [(TT, [TYPICAL])], jobs=2)
    assert refused == ["tt 1.5 V 27 C (TC) (step): the loop did not follow"]
    assert points[0].step.overshoot_pct == 30.0 and points[1].step is None and points[1].step_refused
    # the sensitivity pass has no step
    assert points[2].step is None and points[2].step_refused is None


def typical_figures():
    f = figures_at("tt", 200e-6, 205e-6, 0.1, 1e4, 7e6, 30.0)
    f.blocks, f.hand_blocks = {"reference": 200e-6}, {"reference": 205e-6}
    f.step_refused = "tt 1.5 V 27 C (step): still ringing, 0.3 mV either side"
    return with_offset(f)


def test_refused_step_is_listed_and_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cell_hand, "git_commit", lambda: "c0ffee1")
    f = typical_figures()
    monkeypatch.setattr(cell_hand, "run_all", lambda work, table, jobs, tc: ([f], [], [f.step_refused], []))
    reading = cmloop.Reading(Loop(3e4, 1.1e7, 26.0), 180.0)
    monkeypatch.setattr(cell_hand, "run_injection", lambda work: ({"injection": reading, "break": reading}, []))
    doc = tmp_path / "cell_hand.md"
    with pytest.raises(SystemExit) as done:
        cell_hand.main(["--work", str(tmp_path), "--doc", str(doc), "--corner", "tt", "--no-tc"])
    out = capsys.readouterr().out
    print(out)
    assert done.value.code not in (None, 0) and "1 refused" in str(done.value.code)
    assert "cell_hand: refused: tt 1.5 V 27 C (step): still ringing" in out
    text = doc.read_text()
    section = text[text.index("## X common-mode loop"):text.index("## Refused points")]
    assert "| tt 1.5 V 27 C | refused | refused | refused | refused | refused | 30.0 |" in section
    assert "| tt 1.4 V -20 C | refused |" in section
    assert "which is no margin for this loop." in section
    assert "| double injection | 89.5 | 11.00 | 26.0 | 180.0 |" in section
    refusals = text[text.index("## Refused points"):text.index("## Every point")]
    assert "- tt 1.5 V 27 C (step): still ringing, 0.3 mV either side" in refusals


def test_failed_double_injection_fails_the_command(tmp_path, monkeypatch, capsys):
    f = typical_figures()
    f.step, f.step_refused = step_of(30.0, 0.1, 100.0), None
    monkeypatch.setattr(cell_hand, "run_all", lambda work, table, jobs, tc: ([f], [], [], []))
    monkeypatch.setattr(cmloop, "measure",
                        lambda setting, work, vcm: ({}, ["double injection: no header frequency loop_re loop_im"]))
    with pytest.raises(SystemExit) as done:
        cell_hand.main(["--work", str(tmp_path), "--corner", "tt", "--no-tc"])
    out = capsys.readouterr().out
    assert done.value.code not in (None, 0)
    assert ("cell_hand: refused: double injection at tt 1.5 V 27 C: double injection: no header frequency "
            "loop_re loop_im") in out
    assert "cell_hand double injection at tt 1.5 V 27 C: gain none dB" in out


def test_double_injection_without_figures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cmloop, "measure", lambda setting, work, vcm: ({"break": None}, []))
    figures, failures = cell_hand.run_injection(tmp_path)
    assert failures == ["double injection at tt 1.5 V 27 C: no injection figures"]
