"""Hand analysis of the conveyor"""
import csv
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from noalay.fdccii import cell_hand
from noalay.fdccii.cell_hand import (EXPECTED_COLUMNS, Bias, Figures, Loop, MissingBlock, Row, check_rails,
                                     corner_headroom_rows, expected_lines, hand_blocks, headroom_rows,
                                     loop_figures, loop_netlist, passes, point_op, read_blocks, read_loop,
                                     spread, summary_rows, table_points, write_expected)
from noalay.fdccii.hand import Corner, HandError, Point, SpuriousPoint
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
    bias = Bias(vcm=0.8, unit_p=u, unit_n=n, unit_beta=b, vs=0.1, pair=pair, k=100e-6, vt=0.5, nb=0.6, nbb=0.58)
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

def figures_at(corner, current, hand, margin, gain, unity, phase, pass_name="flat", nb=0.6):
    f = Figures(corner, corner, 1.5, 27.0, pass_name, current=current, hand=hand, vcm=0.77, vcm_hand=0.77,
                xcm=0.77, zcm=0.77, nb=nb, nbb=0.58)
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
    assert rows["X common-mode loop gain at 10 Hz (least)"][1:] == ("80.0", "tt 1.5 V 27 C")
    assert rows["X common-mode loop unity-gain frequency (least)"][1:] == ("5.00", "ss 1.5 V 27 C")
    assert rows["X common-mode loop phase margin (least)"][1:] == ("40.0", "tt 1.5 V 27 C")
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


# ---------------------------------------------------------------- document

def test_document_of_every_pass(tmp_path, monkeypatch):
    monkeypatch.setattr(cell_hand, "git_commit", lambda: "c0ffee1")
    table = [(TT, [TYPICAL]), (SS_RCLOW, [Point(1.4, 85.0)])]
    figures, extra = [], []
    for corner, points in table:
        for point in points:
            for pass_name, current in (("flat", 200e-6), ("tc", 210e-6), ("combined", 230e-6)):
                f = figures_at(corner.name, current, 205e-6, 0.1, 1e4, 7e6, 40.0, pass_name)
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
